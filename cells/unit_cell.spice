.subckt unit_cell drain vbn vbc vssa
* 390 um2 class source for 0.2 % current sigma at about 0.17 V overdrive
XMsource mid vbn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=180 nf=18 ad=29.0 as=29.0 pd=205.8 ps=205.8
* short cascode, 0.15 V overdrive keeps the stack under 0.45 V
XMcascode drain vbc mid vssa sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=6 ad=11.6 as=11.6 pd=82.32 ps=82.32
.ends unit_cell
