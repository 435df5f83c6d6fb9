* withstanddac linearity: all 256 codes as operating points
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

.control
dc vcode 0 255 1
let iout = i(vload)
* unit 8 headroom, Vds - Vdsat of its source and cascode
let source_margin = v(xdut.xcore.xunit7.mid) - @m.xdut.xcore.xunit7.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = v(xdut.xcore.ladder_in) - v(xdut.xcore.xunit7.mid) - @m.xdut.xcore.xunit7.xmcascode.msky130_fd_pr__nfet_01v8[vdsat]
let bus_offset = v(xdut.obus) - v(xdut.dbus)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iout source_margin cascode_margin bus_offset
.endc
.end
