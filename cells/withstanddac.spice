.include ../build/logic/dac_logic.spice
.include dac_analog.spice

.subckt withstanddac vdda vssa vddd vssd iref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 iout
xlogic clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 vddd vssd dac_logic
xanalog t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 iref iout boost boost vdda vssa dac_analog

* estimated wire loads until the blocks are drawn
cwire_t6 t6 vssd 20f
cwire_t5 t5 vssd 20f
cwire_t4 t4 vssd 20f
cwire_t3 t3 vssd 20f
cwire_t2 t2 vssd 20f
cwire_t1 t1 vssd 20f
cwire_t0 t0 vssd 20f
cwire_b4 b4 vssd 20f
cwire_b3 b3 vssd 20f
cwire_b2 b2 vssd 20f
cwire_b1 b1 vssd 20f
cwire_b0 b0 vssd 20f
cwire_boost boost vssa 20f
.ends withstanddac
