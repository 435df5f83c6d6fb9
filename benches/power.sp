* withstanddac power: code 255 with the clock running
.include clocked.spice
.param vdd=1.8

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref 0 iref 50u

vrst rst_source 0 pwl(0 0 25n 0 25.1n {vdd})
vcode code_source 0 {vdd}
rd7 code_source d7_source 1
rd6 code_source d6_source 1
rd5 code_source d5_source 1
rd4 code_source d4_source 1
rd3 code_source d3_source 1
rd2 code_source d2_source 1
rd1 code_source d1_source 1
rd0 code_source d0_source 1

* the logic current comes in spikes at the clock edges, which a 1 ns maximum step with the
* default trtol read 1.3 % low. trtol=0.3 keeps it within 0.5 % of the 10 ps step.
.option trtol=0.3

.save i(vdda) i(vddd) v(vdda)
.control
tran 10p 310n 0 1n
* ten periods after settling, the reference counted as drawn from the supply
meas tran analog_current avg i(vdda) from = 110n to = 310n
meas tran logic_current avg i(vddd) from = 110n to = 310n
meas tran supply avg v(vdda) from = 110n to = 310n
let power_mw = -supply * (analog_current + logic_current - 50u) * 1e3
print power_mw
.endc
.end
