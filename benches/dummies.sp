* withstanddac ladder dummies: codes 0 to 32 and 255 as operating points
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 32 1
let iout = i(vload)
wrdata dummies.txt iout
alter vcode dc = 255
op
let iout = i(vload)
wrdata dummies_full.txt iout
.endc
.end
