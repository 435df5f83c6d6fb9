module dac_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [6:0] t,
  output logic [4:0] b
);

  assign t = '0;
  assign b = d[4:0];

  initial #100 $finish;

endmodule
