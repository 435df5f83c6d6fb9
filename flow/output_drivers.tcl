proc output_drivers {} {
  set drivers {}
  foreach port [[ord::get_db_block] getBTerms] {
    if {[$port getIoType] ne "OUTPUT"} {
      continue
    }
    set name [$port getName]
    set found {}
    foreach pin [[$port getNet] getITerms] {
      if {[$pin isOutputSignal]} {
        lappend found [$pin getInst]
      }
    }
    if {[llength $found] != 1} {
      error "$name has [llength $found] drivers"
    }
    set master [[[lindex $found 0] getMaster] getName]
    if {$master ne "sky130_fd_sc_hd__buf_8"} {
      error "$name is driven by $master, not sky130_fd_sc_hd__buf_8"
    }
    lappend drivers [lindex $found 0]
  }
  if {[llength $drivers] != 12} {
    error "found [llength $drivers] output drivers, expected 12"
  }
  return $drivers
}
