* netcap test: known sums, worked by hand in tests/netcap/run.tcl (fF):
*   A 1 + 0.5 + 0.75 = 2.25; B 0.5 + 2 + 0.25 = 2.75; P 0.25 + 2 = 2.25; Q 2 (m=2) + 8 = 10;
*   R 10 (C8 has both ends on R and loads nothing); S 10.305; T 2.4;
*   VSS 1 + 2 + 0.75 + 2 + 2 + 10 + 10.305 + 8 + 2.4 = 38.455; between A and B 0.5, B and P 0.25.
.subckt top A B P Q R S T VSS
C1 A VSS 1f
C2 A B 0.5f
C3 B VSS 2f
C4 B P 0.25f
* a comment line inside a continued element does not end it
C5 A
* between
+ VSS 0.75f
C6 P VSS 2f ; an inline comment
C7 Q VSS 1f m=2
C8 R R 5f
C9 R VSS 10f $ another inline comment
C10 S VSS 10.305f
C11 Q VSS 8f ic=0
C12 T VSS 2.4f
M1 A B VSS VSS nfet w=1 l=1
R1 A B 1k
.ends top
