.subckt bias_gen iref vbn vbc vgd vbs vsw ibamp vdda vssa
* reference input, a plain diode at one fifth of a unit cell. A cascoded diode would leave the pin
* open until vbc is up, which comes from this same current
XMin iref iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=36 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
* the unit gates are reached through a poly filter, so switching kickback stays off the pin
XRvbn iref vbn vssa sky130_fd_pr__res_high_po W=1 L=1.2

* pmos mirror from a 50 uA copy of iref
XMpn pref iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=36 nf=4 ad=7.83 as=7.83 pd=55.74 ps=55.74
XMpref pref pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascode gate, a unit-density cascode replica on a triode device that stands in for the source Vds
XMcp vbc pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMcb vbc vbc ycas vssa sky130_fd_pr__nfet_01v8 L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMcy ycas vbc vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dump cascode gate, a cascode replica on a diode that sets the bus near 0.58 V
XMgp vgd pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMgr vgd vgd zbus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
XMgb zbus zbus vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XCgd vgd vssa sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* standing sink gate, one fifth of a sink
XMsp vbs pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMsd vbs vbs vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-swing rail, a thermo switch replica at unit density on a diode that sets the common source
XMwp vsw pref vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMwr vsw vsw wsrc vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMwb wsrc wsrc vssa vssa sky130_fd_pr__nfet_01v8_lvt L=0.25 W=40 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XCsw vsw vssa sky130_fd_pr__cap_mim_m3_1 W=30 L=30

* boost amplifier bias, 20 uA
XMamp ibamp iref vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=14.4 nf=2 ad=4.176 as=4.176 pd=29.96 ps=29.96
.ends bias_gen
