* upd_domor4_1 with A held high through a precharge, read by python3 -m upd.check.evaluation --hold
.param tedge=20p phase=2n hold=10n tfall={1n + 3*phase} tend={tfall + hold}
.csparam half={vdd*0.5} tfall={tfall} tend={tend} tstop={tend + 50p}
vdd vdd 0 {vdd}
vss vss 0 0

* two evaluations with A rising together with CLK; A falls with CLK after the first and stays high after the
* second, through a measured precharge of 10 ns up to the next rising edge of CLK. The precharge is five phases
* long because NFOOT, and with it the fight of MN2 against MP1, keeps rising for several nanoseconds.
vclk clk 0 pwl(0 0 1n 0 {1n + tedge} {vdd} {1n + phase} {vdd} {1n + phase + tedge} 0
+ {1n + 2*phase} 0 {1n + 2*phase + tedge} {vdd} {tfall} {vdd} {tfall + tedge} 0 {tend} 0 {tend + tedge} {vdd})
va a 0 pwl(0 0 1n 0 {1n + tedge} {vdd} {1n + phase} {vdd} {1n + phase + tedge} 0
+ {1n + 2*phase} 0 {1n + 2*phase + tedge} {vdd})
vlow low 0 0
xdut x clk a low low low vdd vss upd_domor4_1
cx x 0 0.0234p

.control
tran 1p $&tstop
meas tran vdd_level find v(vdd) at=$&tend

* the window opens 1 ns after X falls through 50%, once the fall from the evaluation before has settled
meas tran x_fall when v(x)=$&half fall=1 td=$&tfall
let window = x_fall + 1n
meas tran x_peak max v(x) from=$&window to=$&tend
meas tran vdd_current avg i(vdd) from=$&window to=$&tend
.endc
.end
