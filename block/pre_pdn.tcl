# global_connect skips dont_touch instances (ODB-0383), which would leave their VDD and VSS open
source [file join [file dirname [info script]] dont_touch.tcl]
upd_set_dont_touch 0
