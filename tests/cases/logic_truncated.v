module dac_logic(clk, rst_n, d, t, b);
  input clk;
  input rst_n;
  input [7:0] d;
  output [6:0] t;
  output [4:0] b;
  wire \upper[3] ;
  wire tie_high;
  wire tie_low;

  sky130_fd_sc_hd__and2_0 _0_ (
    .A(d[6]),
    .B(d[7]),
    .X(\upper[3] )
  );

  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(\upper[3] ),
