.subckt ladder_switch gp gn arm obus dbus vssa
* triode pair, about 200 ohm each at tt; kept narrow for the 20 fC charge budget
XMout obus gp arm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMdump dbus gn arm vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ladder_switch
