.include ../cells/dac_analog.spice

* reference, 50 uA with 10 Mohm, through a sense source for the tempco ratio
iref 0 iref_source 50u
rref iref_source 0 10meg
vref_sense iref_source iref 0

* load, 200 ohm to the supply
vload vdda load_top 0
rload load_top iout 200
cload vdda iout 0.5p

* driver inputs held static, decoded from the code on vcode
vcode code 0 0
bt6 t6_source 0 v = v(code) > 223.5 ? v(vdda) : 0
bt5 t5_source 0 v = v(code) > 191.5 ? v(vdda) : 0
bt4 t4_source 0 v = v(code) > 159.5 ? v(vdda) : 0
bt3 t3_source 0 v = v(code) > 127.5 ? v(vdda) : 0
bt2 t2_source 0 v = v(code) > 95.5 ? v(vdda) : 0
bt1 t1_source 0 v = v(code) > 63.5 ? v(vdda) : 0
bt0 t0_source 0 v = v(code) > 31.5 ? v(vdda) : 0
bb4 b4_source 0 v = (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32)) * v(vdda)
bb3 b3_source 0 v = (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16)) * v(vdda)
bb2 b2_source 0 v = (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8)) * v(vdda)
bb1 b1_source 0 v = (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4)) * v(vdda)
bb0 b0_source 0 v = (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2)) * v(vdda)
rt6 t6_source t6 100
rt5 t5_source t5 100
rt4 t4_source t4 100
rt3 t3_source t3 100
rt2 t2_source t2 100
rt1 t1_source t1 100
rt0 t0_source t0 100
rb4 b4_source b4 100
rb3 b3_source b3 100
rb2 b2_source b2 100
rb1 b1_source b1 100
rb0 b0_source b0 100

xdut t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 iref iout cgate cgate vdda 0 dac_analog

* under signoff's ngbehavior=hsa every operating point is solved from scratch by gmin stepping, whose
* steps share the itl2 limit; skipping the plain first attempt and taking finer gmin steps at the default
* reltol halves the iterations, with every code's current within 1e-10 A of the settings before
.option itl2=15 noopiter gminfactor=1.5 reltol=1e-3
