.subckt bias_gen iref vbc vgd vsw ibamp vdda vssa
* reference input, a cascoded diode at one fifth of a unit cell so its Vds matches the unit sources'
XMin vref iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=36 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
XMinc iref vbc vref vssa sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* start-up: until vbc is up the cascode leaves the pin open. A diode of unit size then holds the pin
* at one unit Vgs while a pmos adds about 300 uA, so the 30 pF of unit gates charge in tens of ns
* and no unit runs above its current. The weak inverter turns both off once vbc passes about 0.5 V,
* and then draws about 1 uA
XMsdiode iref iref sdrain vssa sky130_fd_pr__nfet_01v8 L=2 W=252 nf=28 ad=39.15 as=39.15 pd=284.36 ps=284.36
XMsswitch sdrain startup vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMsboost iref startup_b vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsup startup vbc vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsdown startup vbc vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsbp startup_b startup vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsbn startup_b startup vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror from a 50 uA copy of iref
XMpn pref iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=36 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
XMpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascode gate, a unit-density cascode replica on a triode device that stands in for the source Vds.
* 300 uA keeps the replica's impedance low, so a kick on the cascode gates dies within a few ns;
* at 100 uA the kick of a full-scale step left an 8 ns tail on every unit current at ss_cold
XMcp vbc pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=120 nf=12 ad=20.3 as=20.3 pd=144.06 ps=144.06
XMcb vbc vbc ycas vssa sky130_fd_pr__nfet_01v8 L=0.5 W=72 nf=12 ad=12.18 as=12.18 pd=88.06 ps=88.06
XMcy ycas vbc vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=33 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16
* 3 pF holds the cascode gates still when the unit drains move
XMccap vssa vbc vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=200 nf=10 ad=34.8 as=34.8 pd=243.48 ps=243.48

* dump cascode gate, a cascode replica on a diode that sets the bus near 0.6 V
XMgp vgd pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMgr vgd vgd zbus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XMgb zbus zbus vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCgd vgd vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* low-swing rail, a thermo switch replica at unit density on a diode that sets the common source.
* the rail has a pmos reference of its own: when the drivers pull vsw down at a full-scale step its
* source's drain kicks the gate, and on the shared pref that kick raised vbc for about 10 ns
XMwn wref iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=36 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
XMwref wref wref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMwp vsw wref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMwr vsw vsw wsrc vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4.8 nf=2 ad=1.392 as=1.392 pd=10.76 ps=10.76
XMwb wsrc wsrc vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.25 W=80 nf=8 ad=14.5 as=14.5 pd=102.9 ps=102.9
* 10 pF of gate holds the rail within about 30 mV when all seven drivers switch; short L keeps it fast
XMwcap vssa vsw vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=600 nf=30 ad=92.8 as=92.8 pd=649.28 ps=649.28

* boost amplifier bias, 20 uA
XMamp ibamp iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=14.4 nf=2 ad=4.176 as=4.176 pd=29.96 ps=29.96
.ends bias_gen
