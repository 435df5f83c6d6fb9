.subckt boost_amp inp inn out ibias vdda vssa

* bias from ibias
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 20 uA diode, 8 um fingers set the pmos mirror unit
XMSP nsr ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ 20 uA into the nmos reference, so the 3 pF of sink gates charge in about 120 ns at power-up
XMSN nsr nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=3.48 as=3.48 pd=16.87 ps=16.87 $ nmos reference, long so the sinks run at low gm
XMNP ncg ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=3.48 as=3.48 pd=24.9 ps=24.9 $ 5 uA into the cascode gate stack
XMNY ncg ncg ncz vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ cascode replica at the cascode current density
XMNZ ncz ncz vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7 $ wide diode, sets the fold nodes near 0.58 V
XMPN pcg nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 5 uA out of the left cascode gate
XMPY pcg pcg vdda vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=1.1 nf=1 ad=0.479 as=0.479 pd=4.17 ps=4.17 $ narrow diode, puts about 0.3 V across the left load
XMQN pld nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 40 uA for the load reference, so the 3.5 pF of load gates settle in about 100 ns at power-up
XMQ pld pld vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=128 nf=16 ad=20.88 as=20.88 pd=149.22 ps=149.22 $ load reference at the loads' current density

* input pair
XMT tail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=128 nf=16 ad=20.9 as=20.9 pd=149 ps=149 $ 80 uA tail, 16 units
XM1 foldl inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=17.4 as=17.4 pd=123 ps=123 $ 100 um2 for about 2 mV of bus offset sigma; at L=2 the loop fell to 34 degrees at ff_hot
XM2 foldr inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=17.4 as=17.4 pd=123 ps=123 $ as XM1, both in their own well tied to tail

* folding sinks, mirror and cascodes
XMFL foldl nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=20 nf=10 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ 50 uA fixed sink, long and low gm so it adds little offset
XMFR foldr nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=20 nf=10 ad=3.48 as=3.48 pd=27.5 ps=27.5 $ as XMFL
XMML foldl dl vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.652 as=0.652 pd=5.37 ps=5.37 $ 22 uA mirror, small to keep its pole well above the crossover
XMMR foldr dl vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=1 ad=0.652 as=0.652 pd=5.37 ps=5.37 $ as XMML
XMCL dl ncg foldl vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ 32 uA cascode near weak inversion for a fast fold node
XMCR out ncg foldr vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ as XMCL

* load
XMLL tl pld vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=104 nf=13 ad=17.4 as=17.4 pd=124 ps=124 $ 32 uA at low density, vdsat about 0.13 V
XMLR out pld vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=104 nf=13 ad=17.4 as=17.4 pd=124 ps=124 $ as XMLL, no cascode so the output reaches 1.45 V at ss_cold
XMPL dl pcg tl vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=3.48 as=3.48 pd=24.9 ps=24.9 $ left side only, matches the left load's vds to the output's

* compensation
XRZ out ccz vssa sky130_fd_pr__res_high_po W=1 L=2 $ about 1 kohm, its zero buys the phase lost to the mirror and fold poles
XCC ccz vssa sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.29 pF sets the crossover near 210 MHz
.ends
