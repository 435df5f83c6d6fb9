* out_stage as a drawn block comes back from extraction: fingers named X0, X1 ..., some with drain and
* source swapped, and the ports in the schematic's order
.subckt out_stage iout dump obus dbus vgo vgd vbn vbc vdda vssa
X0 iout vgo obus vssa sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=10.3 as=0.8 ps=10.3 w=5 l=0.15
X1 obus vgo iout vssa sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=10.3 as=0.8 ps=10.3 w=5 l=0.15
X2 dump vgd dbus vssa sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=10.3 as=0.8 ps=10.3 w=5 l=0.15
X3 iout vgo obus vssa sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=10.3 as=0.8 ps=10.3 w=5 l=0.15
X4 sinko vbn vssa vssa sky130_fd_pr__nfet_01v8 ad=1.5 pd=20.6 as=1.5 ps=20.6 w=10 l=2
X5 obus vbc sinko vssa sky130_fd_pr__nfet_01v8 ad=1.5 pd=20.6 as=1.5 ps=20.6 w=10 l=0.5
.ends
