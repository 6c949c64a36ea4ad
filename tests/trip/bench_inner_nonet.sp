* Bench test body: a placeholder whose net is not in the netlist (must fail).
*@ measure meas tran dec FIND v({@tap}) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ tran tran 0.1n 50n
*@ save v({@tap})
*@ instance XL ladderi
*@ net tap XH/NOSUCH
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top 0 ladderi
