module dac_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [6:0] t,
  output logic [4:0] b
);

  logic [6:0] thermometer;

  always_comb begin
    for (int k = 0; k < 7; k++) begin
      thermometer[k] = d[7:5] > 3'(k);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      t <= '0;
      b <= '0;
    end else begin
      t <= thermometer;
      b <= d[4:0];
    end
  end

endmodule
