* withstanddac glitch: 127 to 128 and back, each held three periods
.include clocked.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 50u

* the msb against the six bits below it, on the falling clock edge
vrst rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
vmsb msb_source 0 pwl(0 0 80n 0 80.1n {vdd} 140n {vdd} 140.1n 0 200n 0 200.1n {vdd} 260n {vdd} 260.1n 0)
vlow low_source 0 pwl(0 {vdd} 80n {vdd} 80.1n 0 140n 0 140.1n {vdd} 200n {vdd} 200.1n 0 260n 0 260.1n {vdd})
rd7 msb_source d7_source 1
rd6 low_source d6_source 1
rd5 low_source d5_source 1
rd4 low_source d4_source 1
rd3 low_source d3_source 1
rd2 low_source d2_source 1
rd1 low_source d1_source 1
rd0 low_source d0_source 1

* the ladder's share of the pin current passes the out cascode and the thermometer share is the
* rest; the drawn core's own devices have no schematic names once it is extracted
.save v(xdut.t3) v(xdut.xanalog.obus) v(xdut.xanalog.dbus) i(vpin)
.save v.xdut.xanalog.vocas#branch
.control
* a 20 ps maximum step: at ff_hot its glitch areas and bus difference lie within 0.3 % of a 5 ps run's, as
* the 10 ps default's do, and its skews within 1.7 ps, where any two steps differ by a few ps (Design notes,
* Maximum time step of the clocked benches)
tran 20p 332n
.include record.spice
let t3 = v(xdut.t3)
let bus_diff = v(xdut.xanalog.obus) - v(xdut.xanalog.dbus)
let iladder = i(v.xdut.xanalog.vocas)
let ithermo = i(vpin) - iladder
wrdata glitch.txt iload clk rst_n code t3 bus_diff ithermo iladder
.endc
.end
