.subckt out_stage iout dump obus dbus vgo vgd vbs vdda vssa
* cascodes near weak inversion, 250 to 500 uA; wide for gm so each bus pole sits above 1 GHz
XMocas iout vgo obus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9
XMdcas dump vgd dbus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=7.25 as=7.25 pd=52.9 ps=52.9

* standing sinks, 250 uA each, five times the 50 uA bias diode
XMsinko obus vbs vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74
XMsinkd dbus vbs vssa vssa sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 ad=8.7 as=8.7 pd=61.74 ps=61.74

* dummy load, 200 ohm to match the output load
XRload vdda dump vssa sky130_fd_pr__res_high_po W=10 L=4.86
.ends out_stage
