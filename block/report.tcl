# runs under `make -f $FLOW_HOME/Makefile run RUN_SCRIPT=...`, which sets the flow's variables
source $::env(SCRIPTS_DIR)/load.tcl

set out_dir $::env(UPD_OUT)
set stages {1_synth 2_1_floorplan 2_2_floorplan_macro 2_3_floorplan_tapcell 2_4_floorplan_pdn 3_1_place_gp_skip_io
  3_2_place_iop 3_3_place_gp 3_4_place_resized 3_5_place_dp 4_1_cts 5_1_grt 5_2_route 5_3_fillcell 6_final}

# instances of every stage
set handle [open [file join $out_dir instances.txt] w]
foreach stage $stages {
  set db [odb::dbDatabase_create]
  odb::read_db $db [file join $::env(RESULTS_DIR) $stage.odb]
  set block [[$db getChip] getBlock]
  set units [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $units / $units}]
    puts $handle "stage $stage [$inst getName] [$master getName] [$master getType] [format %.4f $area]"
  }
  odb::dbDatabase_destroy $db
}
close $handle

load_design 6_final.odb 6_final.sdc
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]
set_propagated_clock [all_clocks]

# every select code, or one pass for a block without selects
set selects $::env(UPD_SELECTS)
set codes {}
for {set code 0} {$code < (1 << [llength $selects])} {incr code} {
  lappend codes $code
}
if { [llength $selects] == 0 } {
  set codes {none}
}
set probe $::env(UPD_PROBE)

set handle [open [file join $out_dir timing.txt] w]
foreach corner $::env(CORNERS) {
  puts $handle "corner $corner $::env([string toupper $corner]_LIB_FILES)"
}
if { $probe ne "" } {
  puts $handle "probe $probe [get_name [get_lib_cells -of_objects [get_cells $probe]]]"
}
foreach code $codes {
  if { $code ne "none" } {
    set bit 0
    foreach port $selects {
      set_case_analysis [expr {($code >> $bit) & 1}] [get_ports $port]
      incr bit
    }
  }
  foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $handle "slack $code $corner setup [sta::worst_slack_scene $scene max]"
    puts $handle "slack $code $corner hold [sta::worst_slack_scene $scene min]"
    if { $probe ne "" } {
      foreach edge {rise fall} {
        set name "arc_${code}_${corner}_${edge}.json"
        report_checks -through $probe/A -${edge}_through $probe/X -scenes $corner -path_delay max \
          -format json > [file join $out_dir $name]
        puts $handle "arc $code $corner $edge $name"
      }
    }
  }
}
close $handle
