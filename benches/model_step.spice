.include ../cells/dac_analog.spice

* a transient alone: factored with KLU, as the clocked benches are (Design notes, Sparse solver of the
* transient benches)
.option klu

* reference, 50 uA with 10 Mohm
iref 0 iref_source 50u
rref iref_source 0 10meg
vref_sense iref_source iref 0

* load, 200 ohm to the supply, with a sense source at the pin
vdda vdda 0 {vdd}
vload vdda load_top 0
rload load_top iout 200
cload vdda iout 0.5p
vpin iout pin 0

* 127 to 128 at 1 ns and back at 8 ns, 100 ps edges through 100 ohm
vrise rise 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
vfall fall 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 8n 0 8.1n {vdd})
vhigh high 0 {vdd}
rt6 0 t6 100
rt5 0 t5 100
rt4 0 t4 100
rt3 rise t3 100
rt2 high t2 100
rt1 high t1 100
rt0 high t0 100
rb4 fall b4 100
rb3 fall b3 100
rb2 fall b2 100
rb1 fall b1 100
rb0 fall b0 100

xdut t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 iref pin cgate cgate vdda 0 dac_analog
.save i(vpin) i(vload) v(xdut.obus) v(xdut.dbus) v.xdut.vocas#branch
