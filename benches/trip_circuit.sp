* Circuit body of bench trip: the verify-range read of one column, for tools/tripsearch.tcl.
* Column fixture (column.inc): read 1 reads an unprogrammed cell (row 1, 1 GOhm) in the normal
* range, read 2 the cell under test (row 0, oxide {rcell}) in verify, right after the range
* change; the other 14 cells are unprogrammed.
* The decision is DOUT after read 2's output latch has closed (E6 = 180 ns): high for a
* low-resistance cell. The search alters rcell and restarts from the operating point, so every
* step is the same two reads on the same mismatch sample.
*@ measure meas tran dout_v FIND v(dout) AT=185n
*@ threshold 0.5*vdd
*@ one above
*@ tran tran 0.5n 190n
*@ save v(dout)
.param r1=1G runs=1G vrs1=0 vrs=1
.include column.inc
ROX0 af0 0 {rcell}
* The output latch starts in a defined state (DOUT low), as after a reset (schematic names).
.ic v(xs.xsa.y1)={vdd} v(xs.xsa.y2)=0
