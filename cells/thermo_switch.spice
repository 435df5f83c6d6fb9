.subckt thermo_switch gp gn src out dump vssa
* saturated lvt pair, so a gate high near 1.3 V still leaves the common source about 0.5 V up
XMout out gp src vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
XMdump dump gn src vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=4 ad=2.61 as=2.61 pd=19.74 ps=19.74
.ends thermo_switch
