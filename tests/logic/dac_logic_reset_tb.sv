`timescale 1ns / 1ps
`ifndef DUT
`define DUT dac_logic
`endif

module dac_logic_reset_tb;

  localparam int SETTLE_NS = 4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] d = 'x;
  logic [6:0] t;
  logic [4:0] b;

  `DUT dut (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

  always #10 clk = ~clk;

  int samples;
  int unknown_outputs;
  int unknown_before_reset;

  function automatic int unknown_bits(logic [11:0] value);
    int count = 0;
    for (int k = 0; k < 12; k++) if (value[k] !== 1'b0 && value[k] !== 1'b1) count++;
    return count;
  endfunction

  task automatic sample(string moment);
    samples++;
    unknown_outputs += unknown_bits({t, b});
    $display("sample at %0t (%s): t = %b b = %b", $time, moment, t, b);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // two edges with an unknown code leave every register unknown
    repeat (2) @(posedge clk);
    #SETTLE_NS unknown_before_reset = unknown_bits({t, b});

    // asserted between edges, held over four edges with the code still unknown
    #9 rst_n = 1'b0;
    #SETTLE_NS sample("after assertion");
    repeat (4) begin
      @(posedge clk);
      #SETTLE_NS sample("reset held");
    end

    // released between edges with a known code
    d = 8'b1010_0101;
    #3 rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk);
      #SETTLE_NS sample("after release");
    end

    $display("end of dac_logic_reset_tb: samples = %0d, unknown before reset = %0d, unknown outputs = %0d",
             samples, unknown_before_reset, unknown_outputs);
    $finish(0);
  end

endmodule
