* upd_hold1_1 and sg13g2_dlygate4sd1_1 from their schematic netlists at tt, 1.2 V, 27 C, at the comparison point
.lib cornerMOSlv.lib mos_tt
.include cells/upd_hold1_1/upd_hold1_1.spice
.include sg13g2_stdcell.spice
.temp 27
.options num_threads=1

* comparison point: 0.0966 ns from 20% to 80%, so a 0.161 ns full ramp, into 0.0234 pF
.param ramp=0.161n
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 1n 0 '1n+ramp' 1.2 6n 1.2 '6n+ramp' 0)

xupd xu a vdd vss upd_hold1_1
cu xu 0 23.4f
xkit xk a vdd vss sg13g2_dlygate4sd1_1
ck xk 0 23.4f

.control
save v(a) v(xu) v(xk)
tran 1p 11n
meas tran upd_rise_s trig v(a) val=0.6 rise=1 targ v(xu) val=0.6 rise=1
meas tran upd_fall_s trig v(a) val=0.6 fall=1 targ v(xu) val=0.6 fall=1
meas tran kit_rise_s trig v(a) val=0.6 rise=1 targ v(xk) val=0.6 rise=1
meas tran kit_fall_s trig v(a) val=0.6 fall=1 targ v(xk) val=0.6 fall=1
let upd_rise = upd_rise_s * 1e12
let upd_fall = upd_fall_s * 1e12
let kit_rise = kit_rise_s * 1e12
let kit_fall = kit_fall_s * 1e12
echo "cell rise_ps fall_ps"
echo "upd_hold1_1 $&upd_rise $&upd_fall"
echo "sg13g2_dlygate4sd1_1 $&kit_rise $&kit_fall"
.endc
.end
