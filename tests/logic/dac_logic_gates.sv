module dac_logic_gates (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [6:0] t,
  output logic [4:0] b
);

  dac_logic gates (
    .clk(clk),
    .rst_n(rst_n),
    .d(d),
    .t(t),
    .b(b)
  );

endmodule
