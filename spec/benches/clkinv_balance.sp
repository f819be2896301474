* oc_clkinv_1 rise and fall delay at 4 fF and 50 ps input slew
* ----------------------------------------------------------------------
*  clkinv_balance.sp       Edge balance of the clock inverter
* ----------------------------------------------------------------------

Xdut A Y VDD VSS oc_clkinv_1
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vin A 0 PWL(0 0 100p 0 183.33p {vdd} 2n {vdd} 2.08333n 0)
Cload Y 0 4f
.tran 0.1p 4n 0 1p
.meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran tphl_ps param='tphl * 1e12'
.meas tran tplh_ps param='tplh * 1e12'
.meas tran skew_pct param='abs(tplh - tphl) / min(tplh, tphl) * 100'
.end
