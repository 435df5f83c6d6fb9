.subckt ladder_driver in outp outn vdda vssa
* about 100 ps faster than thermo_driver, which is the delay of the out bus and its cascode, so the
* ladder and thermometer currents reach the load together

* phase split, an inverter and a pass gate of equal delay
XMn1 xb in vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp1 xb in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 x vdda in vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 x vssa in vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* full-swing output inverters for the 6 um triode switch gates. The rising gate passes the falling
* one near 0.8 of vdda, so one switch of the pair always conducts and the arm current changes bus
* when the gates cross, in either direction. A crossing at mid-supply left both switches off for a
* moment at ss_cold, which made the out current arrive 77 ps later than it left
XMn3 outp xb vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak pull-down, late fall
XMp3 outp xb vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up, early rise
XMn4 outn x vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as xmn3
XMp4 outn x vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xmp3
.ends ladder_driver
