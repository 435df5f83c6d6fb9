.subckt ladder_driver in outp outn vdda vssa
* inverting and passing first stages, matched in delay so both phases leave together
XMn1 xb in vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 xb in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 x vdda in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x vssa in vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two more small inverters in each phase bring the delay up to the thermometer driver's, within 50 ps
XMn5 yb xb vssa vssa sky130_fd_pr__nfet_01v8 L=0.2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp5 yb xb vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn6 zb yb vssa vssa sky130_fd_pr__nfet_01v8 L=0.2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp6 zb yb vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn7 y x vssa vssa sky130_fd_pr__nfet_01v8 L=0.2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp7 y x vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMn8 z y vssa vssa sky130_fd_pr__nfet_01v8 L=0.2 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp8 z y vdda vdda sky130_fd_pr__pfet_01v8 L=0.2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* full-swing output inverters for the 6 um triode switch gates
XMn3 outp zb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp3 outp zb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMn4 outn z vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp4 outn z vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ladder_driver
