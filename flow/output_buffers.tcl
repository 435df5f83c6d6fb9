# a buf_8 drives every output, kept from resizing and removal, because a register's own slow
# edges into the switch drivers made the midscale glitch
buffer_ports -outputs -buffer_cell sky130_fd_sc_hd__buf_8
source [file join [file dirname [info script]] output_drivers.tcl]
foreach buffer [output_drivers] {
  $buffer setDoNotTouch 1
}
