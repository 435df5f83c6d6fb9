.subckt boost_amp inp inn out ibias vdda vssa

* bias from ibias
XMB ibias ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 20 uA diode
XMSP nsr ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 20 uA into the nmos reference
XMSN nsr nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=3.48 as=3.48 pd=16.87 ps=16.87 $ nmos reference
XMNP ncg ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 5 uA into the cascode gate stack
XMNY ncg ncg ncz vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ cascode replica at the cascode current density
XMNZ ncz ncz vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=20 nf=4 ad=4.35 as=4.35 pd=31.7 ps=31.7 $ wide diode, sets the fold nodes near 0.6 V
XMPN pcg nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 5 uA out of the pmos cascode gate
XMPY pcg pcg vdda vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.435 as=0.435 pd=3.87 ps=3.87 $ narrow diode, leaves the top sources 0.05 to 0.1 V over their vdsat
XMQN ptg nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ 4.5 uA into the top source diode
XMQD ptg ptg vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ one ninth of a top source

* input pair
XMT tail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=128 nf=16 ad=20.88 as=20.88 pd=149.2 ps=149.2 $ 80 uA tail
XM1 foldl inp tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ small for speed, the servo below sets the offset
XM2 foldr inn tail tail sky130_fd_pr__pfet_01v8_lvt L=1 W=100 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ as XM1, both in their own well tied to tail

* fold mirror, cascodes and top sources
XMFL foldl dl vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ 93 uA, small so the mirror pole stays well above the crossover; the servo takes out its mismatch
XMFR foldr dl vssa vssa sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.74 as=1.74 pd=12.87 ps=12.87 $ as XMFL
XMCL dl ncg foldl vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 40 uA cascode near weak inversion
XMCR first ncg foldr vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as XMCL
XMPL dl pcg tl vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=12 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ wide, near weak inversion: 0.12 to 0.13 V of vdsat at fs, 1.62 V, 85 C, so it and its top source stay saturated with first 0.53 V under the supply
XMPR first pcg tr vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=96 nf=12 ad=16.24 as=16.24 pd=116.06 ps=116.06 $ as XMPL
XMTL tl ptg vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=144 nf=16 ad=23.49 as=23.49 pd=167.22 ps=167.22 $ 40 uA at low density for 0.11 V of vdsat, hence its own diode
XMTR tr ptg vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=144 nf=16 ad=23.49 as=23.49 pd=167.22 ps=167.22 $ as XMTL

* compensation
XRZ first ccz vssa sky130_fd_pr__res_high_po W=1 L=2 $ about 1 kohm, its zero buys back the follower phase
XCC ccz inp sky130_fd_pr__cap_mim_m3_1 W=13.5 L=13.5 $ 0.37 pF, so that the loop rings less after a carry with the drawn block's wiring on first and ccz; returned to the dump bus so the gate follows that bus when a step moves it

* follower, lifts the first stage to the cascode gate so that neither needs the last 0.1 V of supply
XMFN fsg nsr vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=3.48 as=3.48 pd=24.87 ps=24.87 $ 20 uA, so the kick that a step couples into fsg decays in about 1 ns
XMFD fsg fsg vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=48 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ diode near weak inversion
XMFS out fsg vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=180 nf=18 ad=29 as=29 pd=205.8 ps=205.8 $ 75 uA, wide so it stays saturated 0.1 V under the supply
XMF vssa first out out sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ in its own well

* offset servo: a slow, large pair integrates the bus difference on XCT and trims the fold currents
XRA1 inp ga1 vssa sky130_fd_pr__res_high_po W=0.35 L=5 $ 5 kohm keeps the servo gates off the buses at the loop crossover
XRA2 inn ga2 vssa sky130_fd_pr__res_high_po W=0.35 L=5 $ as XRA1
XMAT atail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=12.8 nf=2 ad=3.712 as=3.712 pd=26.76 ps=26.76 $ 8 uA
XA1 adl ga1 atail atail sky130_fd_pr__pfet_01v8_lvt L=8 W=100 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ 800 um2 for 0.54 mV of offset sigma
XA2 trim ga2 atail atail sky130_fd_pr__pfet_01v8_lvt L=8 W=100 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ as XA1, both in their own well tied to atail so the bus common mode moves no charge
XAL adl adl vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ long for matching, wide so adl stays 0.3 V under atail at ff_hot
XAR trim adl vssa vssa sky130_fd_pr__nfet_01v8 L=8 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ as XAL
XCT trim vssa sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF integrator, the servo's dominant pole
XMTT ttail ibias vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=25.6 nf=4 ad=5.568 as=5.568 pd=40.14 ps=40.14 $ 16 uA trims 10 mV of main offset
XTL foldr adl ttail ttail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ pmos trim pair, works with its gates anywhere from 0.3 to 0.7 V; crossed so the servo adds to the main gain
XTR foldl trim ttail ttail sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ as XTL, both in their own well tied to ttail

* servo start-up: until adl comes up, kick pulls atail, adl and trim up and ties trim to adl, so the servo starts balanced
XKP kick ibias vdda vdda sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.1 uA pull-up
XKN kick adl vssa vssa sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls kick down once adl passes about 0.4 V
XKA vdda kick atail vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ charges the servo pair wells
XKB vdda kick adl vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the servo load gates until kick falls
XKC vdda kick trim vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges XCT alongside
XKS trim kick adl vssa sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in operation
.ends
