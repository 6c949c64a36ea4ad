* netcap test: one value with each SPICE scale suffix, each on a net of its own (fF, by hand):
*   t 2, g 3, meg 4, k 5, mil 2.54, m 7, u 8, n 9, p 10, f 11, a 12, none 13, fF 14, F 15, .016p 16
.subckt units VSS NT NG NMEG NK NMIL NM NU NN NP NF NA NPLAIN NFF NBIGF NDOT
CT NT VSS 2e-27t
CG NG VSS 3e-24G
CMEG NMEG VSS 4e-21MEG
CK NK VSS 5e-18k
CMIL NMIL VSS 1e-10mil
CM NM VSS 7e-12m
CU NU VSS 8e-9u
CN NN VSS 9e-6n
CP NP VSS 0.01p
CF NF VSS 11f
CA NA VSS 12000a
CPLAIN NPLAIN VSS 13e-15
CFF NFF VSS 14fF
CBIGF NBIGF VSS 15F
CDOT NDOT VSS .016p
.ends units
