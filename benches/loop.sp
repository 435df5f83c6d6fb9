* withstanddac boost loop: gain broken at the amplifier output, codes 0 and 255
.include ../cells/dac_analog.spice
.param vdd=1.8

vdda vdda 0 {vdd}
iref 0 iref 50u
rref iref 0 10meg
rload vdda iout 200
cload vdda iout 0.5p

* driver inputs held static, all twelve at one level for codes 0 and 255
.param level=0
vbits bits 0 {level*vdd}
rbits bits driver_in 100
xdut driver_in driver_in driver_in driver_in driver_in driver_in driver_in driver_in driver_in driver_in driver_in driver_in
+ iref iout ampout cgate vdda 0 dac_analog

* double injection at the break: cgate follows ampout plus vinj, iinj enters ampout
vinj cgate ampout dc 0 ac 1
iinj 0 ampout dc 0 ac 0

.control
* code 0, then code 255; each takes a voltage and a current injection (plots ac1 to ac4)
ac dec 40 100k 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100k 10g
let tv = -ac1.ampout / ac1.cgate
let ti = (1 + vinj#branch) / (-vinj#branch)
let gain_db = db((tv * ti - 1) / (tv + ti + 2))
let gain_phase = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
meas ac ugf_code0 when gain_db = 0 fall = 1
meas ac phase_code0 find gain_phase at = ugf_code0
let gain_code0_db = gain_db[0]

alterparam level = 1
reset
alter vinj ac = 1
alter iinj ac = 0
ac dec 40 100k 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 100k 10g
let tv = -ac3.ampout / ac3.cgate
let ti = (1 + vinj#branch) / (-vinj#branch)
let gain_db = db((tv * ti - 1) / (tv + ti + 2))
let gain_phase = 180 / pi * cph((tv * ti - 1) / (tv + ti + 2))
meas ac ugf_code255 when gain_db = 0 fall = 1
meas ac phase_code255 find gain_phase at = ugf_code255
let gain_code255_db = gain_db[0]

let margin_code0_deg = 180 + ac2.phase_code0
let margin_code255_deg = 180 + phase_code255
let phase_margin_deg = (margin_code0_deg lt margin_code255_deg) * margin_code0_deg + (margin_code0_deg ge margin_code255_deg) * margin_code255_deg
let gain_code0_db = ac2.gain_code0_db
let loop_gain_db = (gain_code0_db lt gain_code255_db) * gain_code0_db + (gain_code0_db ge gain_code255_db) * gain_code255_db
let ugf_code0_mhz = ac2.ugf_code0 / 1e6
let ugf_code255_mhz = ugf_code255 / 1e6
print phase_margin_deg margin_code0_deg margin_code255_deg ugf_code0_mhz ugf_code255_mhz
print loop_gain_db gain_code0_db gain_code255_db
.endc
.end
