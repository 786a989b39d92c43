set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# early libraries time the hold check, late ones the setup check
read_liberty -min [file join $kit sg13g2_stdcell_typ_1p20V_25C.lib]
read_liberty -max [file join $kit sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -min [file join $root liberty $early]
read_liberty -max [file join $root liberty $late]

read_verilog [file join $here hold_path.v]
link_design hold_path
read_sdc [file join $here hold_path.sdc]

puts "project early library: $early"
puts "project late library: $late"
report_checks -path_delay min -fields {slew capacitance} -digits 4
report_worst_slack -min -digits 4
