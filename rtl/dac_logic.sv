// Thermometer decoder and retiming register of withstanddac.
// rst_n is asserted asynchronously and released in step with clk by a two-register
// synchroniser, so that the release of the output registers is a timed path.
module dac_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] d,
  output logic [6:0] t,
  output logic [4:0] b
);

  logic [1:0] reset_sync;
  logic       rst_n_sync;
  logic [6:0] thermometer;

  // both stages clear at once on rst_n low; a one walks through them after its release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rst_n_sync = reset_sync[1];

  // line k is on for every code whose top three bits exceed k
  always_comb begin
    for (int k = 0; k < 7; k++) begin
      thermometer[k] = d[7:5] > 3'(k);
    end
  end

  // every switch moves on one rising edge; reset forces code 0
  always_ff @(posedge clk or negedge rst_n_sync) begin
    if (!rst_n_sync) begin
      t <= '0;
      b <= '0;
    end else begin
      t <= thermometer;
      b <= d[4:0];
    end
  end

endmodule
