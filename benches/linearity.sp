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
* unit 8's saturation voltages at every code, not only at the sweep's last
save all @m.xladder_copy.xmsource.msky130_fd_pr__nfet_01v8[vdsat] @m.xladder_copy.xmcascode.msky130_fd_pr__nfet_01v8[vdsat]
* from code 255 down: a continued point that fails falls back to gmin stepping from scratch, and downward
* that happened at fewer codes at tt, ss_cold and ss_hot, though at more at ff_hot, for 18 % fewer Newton
* iterations over two mismatch samples a corner (Design notes, Direction of the static sweep)
dc vcode 255 0 -1
set sweep = $curplot
let iout_down = i(vload)
* unit 8 headroom, Vds - Vdsat of its source and cascode
let source_down = v(xladder_copy.mid) - @m.xladder_copy.xmsource.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_down = v(ladder_copy) - v(xladder_copy.mid) - @m.xladder_copy.xmcascode.msky130_fd_pr__nfet_01v8[vdsat]
let offset_down = v(xdut.obus) - v(xdut.dbus)
* the record runs from code 0 up, in a plot of its own whose scale is the code
setplot new
let code = vector(256)
setscale code
let iout = {$sweep}.iout_down[255,0]
let source_margin = {$sweep}.source_down[255,0]
let cascode_margin = {$sweep}.cascode_down[255,0]
let bus_offset = {$sweep}.offset_down[255,0]
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iout source_margin cascode_margin bus_offset
.endc
.end
