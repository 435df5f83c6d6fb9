* withstanddac supply: code 255, supply from 1.62 to 1.98 V
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

.control
* continue each .dc from the point before: under ngbehavior=hsa, which the kit needs while it is read, .dc
* solves every point from scratch by gmin stepping; the flag is read again whenever ngspice reads a file,
* so it is unset and a one-line command file is read, and the tolerances that a continued sweep stops at
* are tightened (Design notes, Continued static sweeps)
unset ngbehavior
echo "*ng_script" > continue.ngs
source continue.ngs
option reltol=1e-6 abstol=1e-14 vntol=1e-9
alter vcode dc = 255
dc vdda 1.62 1.98 0.09
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata supply.txt iout
.endc
.end
