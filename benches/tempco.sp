* withstanddac tempco: codes 0 and 255 from -40 to 85 C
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
set wr_singlescale
set wr_vecnames
dc temp -40 85 5
let iout = i(vload)
let iref = i(vref_sense)
wrdata tempco0.txt iout iref
alter vcode dc = 255
dc temp -40 85 5
let iout = i(vload)
let iref = i(vref_sense)
wrdata tempco255.txt iout iref
.endc
.end
