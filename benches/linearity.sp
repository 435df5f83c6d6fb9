* withstanddac linearity: all 256 codes as operating points
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

* a nominal copy of unit 8's stack held at its drain voltage; the drawn core's own devices
* have no schematic names once it is extracted, so the headroom is read here
eladder_copy ladder_copy 0 xdut.xcore.ladder_in 0 1
xladder_copy ladder_copy iref xdut.vbc 0 unit_cell

.control
* continue each .dc from the point before: under ngbehavior=hsa, which the kit needs while it is read, .dc
* solves every point from scratch by gmin stepping; the flag is read again whenever ngspice reads a file,
* so it is unset and a one-line command file is read, and the tolerances that a continued sweep stops at
* are tightened (Design notes, Continued static sweeps)
unset ngbehavior
echo "*ng_script" > continue.ngs
source continue.ngs
option reltol=1e-6 abstol=1e-14 vntol=1e-9
dc vcode 0 255 1
let iout = i(vload)
* unit 8 headroom, Vds - Vdsat of its source and cascode
let source_margin = v(xladder_copy.mid) - @m.xladder_copy.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = v(ladder_copy) - v(xladder_copy.mid) - @m.xladder_copy.xmcascode.msky130_fd_pr__nfet_01v8[vdsat]
let bus_offset = v(xdut.obus) - v(xdut.dbus)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iout source_margin cascode_margin bus_offset
.endc
.end
