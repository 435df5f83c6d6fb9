.subckt thermo_driver in outp outn vsw vdda vssa

* input inverters. The stacks xm11 and xm15 already hold the crossing above 0.87 of vsw, so the
* turn-off paths (xm2, xm3 with xm8) are not starved: at ss_cold they set the driver's delay
XM1 inverted_p in vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ fast fall, prompt turn-on of outp
XM2 inverted_p in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ late turn-off of outp, no later than the stack needs
XM3 inverted_n in vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ late turn-off of outn, as xm2
XM4 inverted_n in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise, prompt turn-on of outn

* gate drive
XM5 drive_p vdda inverted_p vssa sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate sized to match the xm7 inverter delay
XM6 drive_p vssa inverted_p vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate, with xm5
XM7 drive_n inverted_n vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ prompt fall turns outn on
XM8 drive_n inverted_n vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the turn-off delay with xm3

* the pull-up wells sit on vsw, so the pull-ups keep their full gate drive at ss_cold.
* each dummy takes the opposite drive, so its channel forms while the pull-up beside it
* turns off and takes up the charge that would otherwise lift the output above vsw.

* outp stage
XM9 outp drive_p vsw vsw sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ rise time, 175 ps at ss_cold
XM10 outp drive_p stack_p vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak pull-down holds the crossing near 0.93 of vsw
XM11 stack_p outn vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ outp cannot fall before outn is up
XM12 outp drive_n outp vsw sky130_fd_pr__pfet_01v8 L=0.15 W=5.25 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ dummy, width set for the smallest overshoot

* outn stage
XM13 outn drive_n vsw vsw sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as xm9
XM14 outn drive_n stack_n vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as xm10
XM15 stack_n outp vssa vssa sky130_fd_pr__nfet_01v8 L=0.15 W=1.25 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ as xm11
XM16 outn drive_p outn vsw sky130_fd_pr__pfet_01v8 L=0.15 W=5.25 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ as xm12

.ends
