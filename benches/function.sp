* withstanddac function: power-up, reset and a clocked code sequence
.include clocked.spice
.param vdd=1.8

vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})
* the reference comes up with the supply that feeds it
iref 0 iref pwl(0 0 100n 50u)

* codes 0 255 127 128 31 32 15 16, each three periods, changed on the falling clock edge
vrst rst_source 0 pwl(0 0 785n 0 785.1n {vdd})
vd7 d7_source 0 pwl(0 0 840n 0 840.1n {vdd} 900n {vdd} 900.1n 0 960n 0 960.1n {vdd} 1020n {vdd} 1020.1n 0)
vd6 d6_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0)
vd5 d5_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1080n 0 1080.1n {vdd} 1140n {vdd} 1140.1n 0)
vd4 d4_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0 1200n 0 1200.1n {vdd})
vd3 d3_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0 1140n 0 1140.1n {vdd} 1200n {vdd} 1200.1n 0)
vd2 d2_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0 1140n 0 1140.1n {vdd} 1200n {vdd} 1200.1n 0)
vd1 d1_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0 1140n 0 1140.1n {vdd} 1200n {vdd} 1200.1n 0)
vd0 d0_source 0 pwl(0 0 840n 0 840.1n {vdd} 960n {vdd} 960.1n 0 1020n 0 1020.1n {vdd} 1080n {vdd} 1080.1n 0 1140n 0 1140.1n {vdd} 1200n {vdd} 1200.1n 0)

.control
tran 20p 1272n
.include record.spice
wrdata function.txt iload clk rst_n code
.endc
.end
