source [file join [file dirname [info script]] dont_touch.tcl]
upd_set_dont_touch 1
