* withstanddac function: power-up at a split code, reset and a clocked code sequence
.include clocked.spice
.param vdd=1.8

vdda vdda 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vdd})
* the reference comes up with the supply that feeds it
iref 0 iref pwl(0 0 100n 50u)

* reset is released at the end of the supply ramp, so the registers take code 128 at 150 ns and hold it
* until 1210 ns, several servo time constants past the start of the loop, for a settled reference;
* make powerup releases it later too
.param release=100n
vrst rst_source 0 pwl(0 0 {release} 0 {release + 0.1n} {vdd})

* then codes 0 255 127 128 31 32 15 16, each three periods, changed on the falling clock edge
vd7 d7_source 0 pwl(0 {vdd} 1200n {vdd} 1200.1n 0 1260n 0 1260.1n {vdd} 1320n {vdd} 1320.1n 0 1380n 0 1380.1n {vdd} 1440n {vdd} 1440.1n 0)
vd6 d6_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0)
vd5 d5_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1500n 0 1500.1n {vdd} 1560n {vdd} 1560.1n 0)
vd4 d4_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1440n 0 1440.1n {vdd} 1500n {vdd} 1500.1n 0 1620n 0 1620.1n {vdd})
vd3 d3_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1440n 0 1440.1n {vdd} 1500n {vdd} 1500.1n 0 1560n 0 1560.1n {vdd} 1620n {vdd} 1620.1n 0)
vd2 d2_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1440n 0 1440.1n {vdd} 1500n {vdd} 1500.1n 0 1560n 0 1560.1n {vdd} 1620n {vdd} 1620.1n 0)
vd1 d1_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1440n 0 1440.1n {vdd} 1500n {vdd} 1500.1n 0 1560n 0 1560.1n {vdd} 1620n {vdd} 1620.1n 0)
vd0 d0_source 0 pwl(0 0 1260n 0 1260.1n {vdd} 1380n {vdd} 1380.1n 0 1440n 0 1440.1n {vdd} 1500n {vdd} 1500.1n 0 1560n 0 1560.1n {vdd} 1620n {vdd} 1620.1n 0)

* a maximum step of 1 ns keeps every figure within 1 % of the default 20 ps step at tt and ss_cold,
* at a quarter of the CPU time
.control
tran 20p 1692n 0 1n
.include record.spice
wrdata function.txt iload clk rst_n code
.endc
.end
