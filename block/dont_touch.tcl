# The resizer removes or resizes a delay cell as if it were a buffer, even at positive slack, so every project cell
# without a clock pin is dont_touch. Flip-flops and domino gates stay free, because the clock tree reconnects their
# clock pins.
proc upd_project_instances {} {
  set found {}
  foreach cell [get_cells *] {
    set lib_cell [get_lib_cells -of_objects $cell]
    if { ![string match upd_* [get_name $lib_cell]] } {
      continue
    }
    if { [llength [get_lib_pins -quiet -of_objects $lib_cell -filter "is_clock==1"]] > 0 } {
      continue
    }
    lappend found $cell
  }
  return $found
}

proc upd_set_dont_touch { value } {
  set count 0
  foreach cell [upd_project_instances] {
    if { $value } {
      set_dont_touch $cell
    } else {
      unset_dont_touch $cell
    }
    incr count
  }
  puts "upd: dont_touch $value on $count project instances"
}
