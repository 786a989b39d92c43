* select code steps and output transitions of upd_pdly4_1 at the comparison point, read by python3 -m upd.check.steps
vdd vdd 0 {vdd}
vss vss 0 0
* one rising and one falling edge of 0.0966 ns from 20% to 80%, a straight ramp of 0.161 ns
va a 0 pulse(0 {vdd} 0.1n 0.161n 0.161n 10n 40.844n)

* one instance for each code on S1 S0, with 0.0234 pF on each output
xcode0 x0 a vss vss vdd vss upd_pdly4_1
xcode1 x1 a vdd vss vdd vss upd_pdly4_1
xcode2 x2 a vss vdd vdd vss upd_pdly4_1
xcode3 x3 a vdd vdd vdd vss upd_pdly4_1
c0 x0 0 0.0234p
c1 x1 0 0.0234p
c2 x2 0 0.0234p
c3 x3 0 0.0234p

.tran 5p 20.522n
* d<code>_upd_pdly4_1_<input edge>: the delay from 50% of A to 50% of X
.meas tran d0_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x0) val={vdd*0.5} rise=1
.meas tran d0_upd_pdly4_1_fall trig v(a) val={vdd*0.5} fall=1 targ v(x0) val={vdd*0.5} fall=1
.meas tran d1_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x1) val={vdd*0.5} rise=1
.meas tran d1_upd_pdly4_1_fall trig v(a) val={vdd*0.5} fall=1 targ v(x1) val={vdd*0.5} fall=1
.meas tran d2_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x2) val={vdd*0.5} rise=1
.meas tran d2_upd_pdly4_1_fall trig v(a) val={vdd*0.5} fall=1 targ v(x2) val={vdd*0.5} fall=1
.meas tran d3_upd_pdly4_1_rise trig v(a) val={vdd*0.5} rise=1 targ v(x3) val={vdd*0.5} rise=1
.meas tran d3_upd_pdly4_1_fall trig v(a) val={vdd*0.5} fall=1 targ v(x3) val={vdd*0.5} fall=1
* s<code>_upd_pdly4_1_<input edge>: the 20% to 80% transition of X on that edge
.meas tran s0_upd_pdly4_1_rise trig v(x0) val={vdd*0.2} rise=1 targ v(x0) val={vdd*0.8} rise=1
.meas tran s0_upd_pdly4_1_fall trig v(x0) val={vdd*0.8} fall=1 targ v(x0) val={vdd*0.2} fall=1
.meas tran s1_upd_pdly4_1_rise trig v(x1) val={vdd*0.2} rise=1 targ v(x1) val={vdd*0.8} rise=1
.meas tran s1_upd_pdly4_1_fall trig v(x1) val={vdd*0.8} fall=1 targ v(x1) val={vdd*0.2} fall=1
.meas tran s2_upd_pdly4_1_rise trig v(x2) val={vdd*0.2} rise=1 targ v(x2) val={vdd*0.8} rise=1
.meas tran s2_upd_pdly4_1_fall trig v(x2) val={vdd*0.8} fall=1 targ v(x2) val={vdd*0.2} fall=1
.meas tran s3_upd_pdly4_1_rise trig v(x3) val={vdd*0.2} rise=1 targ v(x3) val={vdd*0.8} rise=1
.meas tran s3_upd_pdly4_1_fall trig v(x3) val={vdd*0.8} fall=1 targ v(x3) val={vdd*0.2} fall=1
.end
