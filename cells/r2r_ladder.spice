.subckt r2r_ladder in a4 a3 a2 a1 a0 dbus vdda vssa
* unit resistor about 300 ohm, 49 um2 for 0.3 % sigma; high enough that a bus offset moves the ladder little
* arm k: 2R from node nk to the switch pair at ak
XR4a in r4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR4b r4 a4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR3a n3 r3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR3b r3 a3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR2a n2 r2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR2b r2 a2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR1a n1 r1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR1b r1 a1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR0a n0 r0 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XR0b r0 a0 vssa sky130_fd_pr__res_high_po W=8 L=6.09

* series arms, R plus an always-on dummy of half the branch on-resistance;
* each dummy is narrowed for its own node potential, which sits below the buses;
* each R is two 2R strings in parallel with their middles joined, so every segment is alike
XRs4a in m4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4b m4 s4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4c in m4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4d m4 s4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd4 n3 vdda s4 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.22 nf=2 ad=3.254 as=3.254 pd=23.6 ps=23.6
XRs3a n3 m3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3b m3 s3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3c n3 m3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3d m3 s3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd3 n2 vdda s3 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.59 nf=2 ad=3.361 as=3.361 pd=24.34 ps=24.34
XRs2a n2 m2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2b m2 s2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2c n2 m2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2d m2 s2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd2 n1 vdda s2 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.79 nf=2 ad=3.419 as=3.419 pd=24.74 ps=24.74
XRs1a n1 m1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1b m1 s1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1c n1 m1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1d m1 s1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd1 n0 vdda s1 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.89 nf=2 ad=3.448 as=3.448 pd=24.94 ps=24.94

* terminating 2R arm to the dump bus through one branch-size always-on switch
XRta n0 rt vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRtb rt t0 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMdt dbus vdda t0 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends r2r_ladder
