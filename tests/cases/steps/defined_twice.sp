* one measure defined twice
va a 0 pulse(0 {vdd} 0.1n 0.161n 0.161n 10n 40.844n)
xcode0 x0 a vss vss vdd vss upd_pdly4_1
c0 x0 0 0.0234p
.tran 5p 20.522n
.meas tran d0_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x0) val={vdd*0.5} rise=1
.meas tran d0_upd_pdly4_1_fall trig v(a) val={vdd*0.5} fall=1 targ v(x0) val={vdd*0.5} fall=1
.MEAS tran D0_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x0) val={vdd*0.5} rise=1
.end
