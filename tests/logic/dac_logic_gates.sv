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
    .\d[0] (d[0]),
    .\d[1] (d[1]),
    .\d[2] (d[2]),
    .\d[3] (d[3]),
    .\d[4] (d[4]),
    .\d[5] (d[5]),
    .\d[6] (d[6]),
    .\d[7] (d[7]),
    .\t[0] (t[0]),
    .\t[1] (t[1]),
    .\t[2] (t[2]),
    .\t[3] (t[3]),
    .\t[4] (t[4]),
    .\t[5] (t[5]),
    .\t[6] (t[6]),
    .\b[0] (b[0]),
    .\b[1] (b[1]),
    .\b[2] (b[2]),
    .\b[3] (b[3]),
    .\b[4] (b[4])
  );

endmodule
