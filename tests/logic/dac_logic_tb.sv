`timescale 1ns / 1ps
`ifndef DUT
`define DUT dac_logic
`endif

module dac_logic_tb;

  localparam int SEED = 20251;
  localparam int SETTLE_NS = 4;

  typedef enum {NONE, ASSERT, RELEASE, PULSE} reset_event_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [7:0] d = 8'd0;
  logic [6:0] t;
  logic [4:0] b;

  `DUT dut (.clk(clk), .rst_n(rst_n), .d(d), .t(t), .b(b));

  always #10 clk = ~clk;

  // reference model
  bit         model_in_reset;
  int         model_edges_since_release;
  logic [7:0] model_code;

  // pass of the code on d, and the codes captured in each pass
  int pass_of_d;
  bit captured[2][256];

  int checks;
  int failures;

  function automatic void model_assert();
    model_in_reset = 1'b1;
    model_edges_since_release = 0;
    model_code = 8'd0;
  endfunction

  function automatic void model_release();
    model_in_reset = 1'b0;
  endfunction

  // the output register stays cleared until the third rising edge after the release
  function automatic void model_edge(logic [7:0] code, int pass);
    if (model_in_reset) return;
    if (model_edges_since_release < 2) begin
      model_edges_since_release++;
      return;
    end
    model_code = code;
    if (pass >= 0) captured[pass][code] = 1'b1;
  endfunction

  function automatic logic [6:0] expected_lines(logic [7:0] code);
    logic [6:0] lines = '0;
    for (int line = 0; line < code / 32; line++) lines[line] = 1'b1;
    return lines;
  endfunction

  task automatic compare(string moment);
    logic [6:0] want_t = expected_lines(model_code);
    logic [4:0] want_b = model_code % 32;
    checks++;
    if (t !== want_t || b !== want_b) begin
      failures++;
      $display("failure at %0t (%s, model code %0d): t = %b b = %b, expected t = %b b = %b",
               $time, moment, model_code, t, b, want_t, want_b);
    end
  endtask

  // one clock period, compared after the rising edge, with the next code presented at the falling edge
  task automatic cycle(logic [7:0] code, int pass, reset_event_t happening = NONE);
    @(posedge clk);
    model_edge(d, pass_of_d);
    #SETTLE_NS compare("edge");

    if (happening == RELEASE) begin
      #3 rst_n = 1'b1;
      model_release();
    end

    @(negedge clk);
    d = code;
    pass_of_d = pass;

    if (happening == ASSERT || happening == PULSE) begin
      #3 rst_n = 1'b0;
      model_assert();
      #SETTLE_NS compare("assertion");
    end

    if (happening == PULSE) begin
      #1 rst_n = 1'b1;
      model_release();
    end
  endtask

  logic [7:0] order[256];
  logic [7:0] swap;
  logic [7:0] code;
  int         seed = SEED;
  int         j;

  initial begin
    $timeformat(-9, 0, " ns", 0);
    pass_of_d = -1;

    // first reset, asserted and released between edges
    #3 rst_n = 1'b0;
    model_assert();
    #SETTLE_NS compare("assertion");
    cycle(8'd0, -1);
    cycle(8'd0, -1);
    cycle(8'd0, -1, RELEASE);
    cycle(8'd0, -1);

    // every code in order
    for (int i = 0; i < 256; i++) cycle(8'(i), 0);

    // every code again, in a seeded random order
    for (int i = 0; i < 256; i++) order[i] = 8'(i);
    for (int i = 255; i > 0; i--) begin
      j = $unsigned($random(seed)) % (i + 1);
      swap = order[i];
      order[i] = order[j];
      order[j] = swap;
    end
    for (int i = 0; i < 256; i++) cycle(order[i], 1);

    // reset in the middle of a random stream
    // at 43 the reset is asserted again one edge before the register would have left code 0
    for (int i = 0; i < 64; i++) begin
      code = 8'($random(seed));
      case (i)
        8, 40, 43: cycle(code, -1, ASSERT);
        12, 41, 47: cycle(code, -1, RELEASE);
        26:         cycle(code, -1, PULSE);
        default:    cycle(code, -1);
      endcase
    end
    cycle(8'd0, -1);

    for (int pass = 0; pass < 2; pass++)
      for (int i = 0; i < 256; i++)
        if (!captured[pass][i]) begin
          failures++;
          $display("failure: code %0d was never captured in the %s pass", i,
                   pass == 0 ? "in-order" : "random");
        end

    $display("end of dac_logic_tb: checks = %0d, failures = %0d", checks, failures);
    $finish(0);
  end

endmodule
