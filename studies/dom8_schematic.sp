* the domino OR8 generator case from its schematic netlist at tt, 1.2 V, 27 C: CLK to X with A rising at the CLK edge
.lib cornerMOSlv.lib mos_tt
.include build/cases/cells/upd_dom8_1/upd_dom8_1.spice
.temp 27
.options num_threads=1

* comparison point: 0.0966 ns from 20% to 80%, so a 0.161 ns full ramp, into 0.0234 pF
* CLK rises at 2 ns with A, and falls at 6 ns with A, so that each input keeps the footless-domino rule
.param ramp=0.161n
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 0 2n 0 '2n+ramp' 1.2 6n 1.2 '6n+ramp' 0)
va a 0 pwl(0 0 2n 0 '2n+ramp' 1.2 6n 1.2 '6n+ramp' 0)
vlow low 0 0

xdom x clk a low low low low low low low vdd vss upd_dom8_1
cx x 0 23.4f

.control
save v(clk) v(a) v(x)
tran 1p 10n
meas tran rise_s trig v(clk) val=0.6 rise=1 targ v(x) val=0.6 rise=1
meas tran fall_s trig v(clk) val=0.6 fall=1 targ v(x) val=0.6 fall=1
let rise = rise_s * 1e12
let fall = fall_s * 1e12
echo "cell clk_rise_to_x_ps clk_fall_to_x_ps"
echo "upd_dom8_1 $&rise $&fall"
.endc
.end
