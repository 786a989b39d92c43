# runs under `make -f $FLOW_HOME/Makefile run RUN_SCRIPT=...`, which sets the flow's variables; report_buffers
# needs a linked design, so a one-buffer netlist stands in
source $::env(SCRIPTS_DIR)/util.tcl

read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
foreach lef $::env(ADDITIONAL_LEFS) {
  read_lef $lef
}
source $::env(SCRIPTS_DIR)/read_liberty.tcl

set netlist [file join $::env(UPD_OUT) buffers_probe.v]
set handle [open $netlist w]
puts $handle "module buffers_probe (a, y);\n  input a;\n  output y;\n  sg13g2_buf_1 u_buf (.A(a), .X(y));\nendmodule"
close $handle
read_verilog $netlist
link_design buffers_probe

set_dont_use $::env(DONT_USE_CELLS)
tee -quiet -file [file join $::env(UPD_OUT) buffers.txt] {report_buffers -filtered}
