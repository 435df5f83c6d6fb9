.include ../cells/withstanddac.spice

* the transient runs factor the matrix with KLU, which gave the same figures as Sparse 1.3 in 30 to 40 %
* less CPU (Design notes, Sparse solver of the transient benches); .dc stays on Sparse, where KLU lost
* the continued sweep, and .noise, which KLU breaks, is in no deck that includes this file
.option klu

* reference, 50 uA from the deck with 10 Mohm here
rref iref 0 10meg

* load, 200 ohm and 0.5 pF to the supply
vload vdda load_top 0
rload load_top iout 200
cload vdda iout 0.5p

* the pin current through a sense source, so the glitch bench can split it into its segments
vpin iout iout_pin 0
xdut vdda 0 vddd 0 iref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iout_pin withstanddac

* 50 MHz clock, rising at 10 ns and every 20 ns after; codes and reset enter through kit buffers
vclk clk_source 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xclk clk_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4
xrst rst_source 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
xd7 d7_source 0 0 vddd vddd d7 sky130_fd_sc_hd__buf_2
xd6 d6_source 0 0 vddd vddd d6 sky130_fd_sc_hd__buf_2
xd5 d5_source 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
xd4 d4_source 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
xd3 d3_source 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
xd2 d2_source 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
xd1 d1_source 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
xd0 d0_source 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2

.save i(vload) v(clk) v(rst_n) v(vddd) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
