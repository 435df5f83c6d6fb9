.subckt r2r_ladder in a4 a3 a2 a1 a0 dbus vbn vdda vssa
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

* series arms, R plus an always-on dummy of half the branch on-resistance, two branch-size fingers;
* each dummy's gate sits under vdda by its node's drop below the buses, so it keeps the branch
* switches' overdrive at every corner; each R is two 2R strings in parallel with their middles joined,
* so every segment is alike
XRs4a in m4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4b m4 s4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4c in m4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs4d m4 s4 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd4 n3 g4 s4 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XRs3a n3 m3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3b m3 s3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3c n3 m3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs3d m3 s3 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd3 n2 g3 s3 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XRs2a n2 m2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2b m2 s2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2c n2 m2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs2d m2 s2 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd2 n1 g2 s2 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XRs1a n1 m1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1b m1 s1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1c n1 m1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRs1d m1 s1 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMd1 n0 g1 s1 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* terminating 2R arm to the dump bus through one branch-size always-on switch
XRta n0 rt vssa sky130_fd_pr__res_high_po W=8 L=6.09
XRtb rt t0 vssa sky130_fd_pr__res_high_po W=8 L=6.09
XMdt dbus vdda t0 vssa sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* dummy gate taps, binary like the ladder's node drops: about 5, 11, 22 and 43 mV under vdda at tt.
* the same poly and a current mirrored from the units, so the taps follow the drops over corners
XRg1 vdda g1 vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg2 g1 g2 vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg3a g2 h3 vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg3b h3 g3 vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg4a g3 h4a vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg4b h4a h4b vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg4c h4b h4c vssa sky130_fd_pr__res_high_po W=1 L=2.4
XRg4d h4c g4 vssa sky130_fd_pr__res_high_po W=1 L=2.4
XMg g4 vbn vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=3.35 nf=1 ad=0.97 as=0.97 pd=7.28 ps=7.28 $ 4.7 uA, a unit's density
.ends r2r_ladder
