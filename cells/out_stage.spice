.subckt out_stage iout dump obus dbus vgo vgd vbn vbc vdda vssa
* cascodes near weak inversion at 750 to 1000 uA; wide for gm so each bus pole sits above 1 GHz
XMocas iout vgo obus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22
XMdcas dump vgd dbus vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=16 ad=13.05 as=13.05 pd=95.22 ps=95.22

* standing sinks, 750 uA each, three unit cells' worth on the unit biases so the zero-scale current
* holds over supply and temperature like the units do. At 750 uA the 242 uA that the ladder moves
* at each carry changes a cascode's current by a third, not by half, which keeps the buses still
XMsinko sinko vbn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=540 nf=54 ad=81.2 as=81.2 pd=576.24 ps=576.24
XMsinkoc obus vbc sinko vssa sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=18 ad=29.0 as=29.0 pd=205.8 ps=205.8
XMsinkd sinkd vbn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=540 nf=54 ad=81.2 as=81.2 pd=576.24 ps=576.24
XMsinkdc dbus vbc sinkd vssa sky130_fd_pr__nfet_01v8 L=0.5 W=180 nf=18 ad=29.0 as=29.0 pd=205.8 ps=205.8

* dummy load, 200 ohm to match the output load
XRload vdda dump vssa sky130_fd_pr__res_high_po W=10 L=4.86
.ends out_stage
