* withstanddac tempco: codes 0 and 255 from -40 to 85 C
.include static.spice
.param vdd=1.8
vdda vdda 0 {vdd}

.control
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
