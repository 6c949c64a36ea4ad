* Bench test body: the 47 kOhm ladder whose tap is an inner net, named by a placeholder that
* benches/trip.tcl resolves in the netlist (xl.xh.mid in a hierarchy, xl.xh_mid flat).
*@ measure meas tran dec FIND v({@tap}) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ tran tran 0.1n 50n
*@ save v({@tap})
*@ instance XL ladderi
*@ net tap XH/MID
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top 0 ladderi
