.subckt unit_cell drain vbn vbc vssa
* 390 um2 class source for 0.2 % current sigma at about 0.17 V overdrive
XMsource mid vbn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=180 nf=16 ad=29.36 as=29.36 pd=207.72 ps=207.72
* short cascode, 0.15 V overdrive keeps the stack under 0.45 V
XMcascode drain vbc mid vssa sky130_fd_pr__nfet_01v8 L=0.5 W=60 nf=8 ad=10.88 as=10.88 pd=77.9 ps=77.9
.ends unit_cell
