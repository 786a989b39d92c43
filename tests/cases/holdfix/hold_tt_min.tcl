set early upd_tt_1p20V_27C.lib
set late upd_ss_1p08V_125C.lib
source [file join [file dirname [file normalize [info script]]] hold_check.tcl]
