* Bench test body: a placeholder that no net declaration names (must fail).
*@ measure meas tran dec FIND v({@tap}) AT=40n
*@ threshold 0.25*vdd
*@ one above
*@ tran tran 0.1n 50n
*@ save v({@tap})
*@ instance XL ladderi
*@ net tip XH/MID
V1 vdd 0 PULSE(0 {vdd} 1n 1n 1n 1 2)
Rcell vdd top {rcell}
Xl top 0 ladderi
