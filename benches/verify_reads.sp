verify_reads: the verify range's two limits read as they must, one column, nominal
* Column fixture (benches/column.inc), both reads in the verify range: read 1 reads a cell of
* 60 kOhm (row 1), the specification's lowest verify trip, which must read 1; read 2 a cell of
* 160 kOhm (row 0), its highest, which must read 0. The other 14 cells are unprogrammed. A short
* check of the whole verify path (reference, mirror, sense amplifier, output latch) at each
* corner; the trip itself, with mismatch, is bench trip's.
* Printed: DOUT after each read's output latch has closed (E6 + 5 ns).
.param r1=60k runs=1G vrs1=1 vrs=1
.include $ROOT/benches/column.inc
ROX0 af0 0 160k
.control
set num_threads=1
save v(dout)
tran 0.5n 190n 0 2n
meas tran dout_60k_v FIND v(dout) AT=85n
meas tran dout_160k_v FIND v(dout) AT=185n
.endc
.end
