* withstanddac step: codes 0 and 255, each held three periods
.include clocked.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 50u

* every bit moves together, on the falling clock edge
vrst rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
vcode code_source 0 pwl(0 0 80n 0 80.1n {vdd} 140n {vdd} 140.1n 0 200n 0 200.1n {vdd} 260n {vdd} 260.1n 0)
rd7 code_source d7_source 1
rd6 code_source d6_source 1
rd5 code_source d5_source 1
rd4 code_source d4_source 1
rd3 code_source d3_source 1
rd2 code_source d2_source 1
rd1 code_source d1_source 1
rd0 code_source d0_source 1

.control
* a larger step moves the ringing after each edge toward the 0.5 LSB band
tran 10p 332n 0 20p
.include record.spice
wrdata step.txt iload clk rst_n code
.endc
.end
