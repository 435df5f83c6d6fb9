module dac_logic(clk, rst_n, d, t, b);
  input clk;
  input rst_n;
  input [7:0] d;
  output [6:0] t;
  output [4:0] b;
  wire \upper[3] ;
  wire tie_high;
  wire tie_low;

  sky130_fd_sc_hd__and7_1 _0_ (
    .A(d[6]),
    .B(d[7]),
    .X(\upper[3] )
  );

  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(clk),
    .D(\upper[3] ),
    .Q(t[5]),
    .RESET_B(rst_n)
  );

  sky130_fd_sc_hd__conb_1 _2_ (
    .HI(tie_high),
    .LO(tie_low)
  );
endmodule
