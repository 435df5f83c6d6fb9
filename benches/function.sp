* withstanddac function: power-up, reset and a clocked code sequence
.include clocked.spice
.param vdd=1.8

vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})

* codes 0 255 127 128 31 32 15 16, each three periods, changed on the falling clock edge
vrst rst_source 0 pwl(0 0 485n 0 485.1n {vdd})
vd7 d7_source 0 pwl(0 0 540n 0 540.1n {vdd} 600n {vdd} 600.1n 0 660n 0 660.1n {vdd} 720n {vdd} 720.1n 0)
vd6 d6_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0)
vd5 d5_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 780n 0 780.1n {vdd} 840n {vdd} 840.1n 0)
vd4 d4_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0 900n 0 900.1n {vdd})
vd3 d3_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0 840n 0 840.1n {vdd} 900n {vdd} 900.1n 0)
vd2 d2_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0 840n 0 840.1n {vdd} 900n {vdd} 900.1n 0)
vd1 d1_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0 840n 0 840.1n {vdd} 900n {vdd} 900.1n 0)
vd0 d0_source 0 pwl(0 0 540n 0 540.1n {vdd} 660n {vdd} 660.1n 0 720n 0 720.1n {vdd} 780n {vdd} 780.1n 0 840n 0 840.1n {vdd} 900n {vdd} 900.1n 0)

.control
tran 20p 972n
.include record.spice
wrdata function.txt iload clk rst_n code
.endc
.end
