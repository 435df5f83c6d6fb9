* the code that the buffers present, and the columns that every clocked record starts with
let half = v(vddd) / 2
let iload = i(vload)
let clk = v(clk)
let rst_n = v(rst_n)
let code = 128 * (v(d7) gt half) + 64 * (v(d6) gt half) + 32 * (v(d5) gt half) + 16 * (v(d4) gt half) + 8 * (v(d3) gt half) + 4 * (v(d2) gt half) + 2 * (v(d1) gt half) + (v(d0) gt half)
set wr_singlescale
set wr_vecnames
