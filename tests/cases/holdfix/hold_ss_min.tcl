# the project's libraries swapped, so that the hold check uses the late tables
set early upd_ss_1p08V_125C.lib
set late upd_tt_1p20V_27C.lib
source [file join [file dirname [file normalize [info script]]] hold_check.tcl]
