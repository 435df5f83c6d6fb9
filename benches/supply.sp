* withstanddac supply: code 255, supply from 1.62 to 1.98 V
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

.control
alter vcode dc = 255
dc vdda 1.62 1.98 0.09
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata supply.txt iout
.endc
.end
