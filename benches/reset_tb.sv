// Reset test of the sequencer, for its RTL or its gate netlist.
`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_PERIOD_NS = 250.0;
  localparam int  EDGES          = 20;

  logic clk   = 1'b0;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic tm    = 1'bx;
  logic hi    = 1'bx;
  logic lo    = 1'bx;
  wire  int_en, int_rst, loop, cmp_en, strobe, flag, busy;
  int   samples = 0;

  keihold_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .tm      (tm),
    .hi      (hi),
    .lo      (lo),
    .int_en  (int_en),
    .int_rst (int_rst),
    .loop    (loop),
    .cmp_en  (cmp_en),
    .strobe  (strobe),
    .flag    (flag),
    .busy    (busy)
  );

  always #(HALF_PERIOD_NS) clk = ~clk;

  task automatic sample(input string phase);
    $display("sample %s %b", phase, {int_en, int_rst, loop, cmp_en, strobe, flag, busy});
    samples++;
  endtask

  initial begin
    // RESET WITH UNKNOWN INPUTS
    // rst_n starts unknown and falls at 1 ns, so the flops see an edge and no clock is needed to clear them.
    #1 rst_n = 1'b0;
    #99 sample("reset_no_clock");
    repeat (2) @(posedge clk);
    #(HALF_PERIOD_NS / 2) sample("reset_inputs_x");

    // INPUTS KNOWN, THEN RELEASE
    // A gate netlist can hold an X for good if its data inputs are unknown at the release, so they are set first.
    @(negedge clk);
    start = 1'b0;
    tm    = 1'b0;
    hi    = 1'b0;
    lo    = 1'b0;
    #(HALF_PERIOD_NS / 2) sample("reset_inputs_known");
    @(negedge clk);
    #(HALF_PERIOD_NS / 2) rst_n = 1'b1;
    #1 sample("release");

    // FIRST EDGES, WITH A TEST-MODE START
    for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
      @(posedge clk);
      #(HALF_PERIOD_NS / 2) sample($sformatf("edge%0d", edge_count));
      if (edge_count == 2) begin
        start = 1'b1;
        tm    = 1'b1;
      end else if (edge_count == 6)
        start = 1'b0;
    end

    $display("done %0d", samples);
    $finish;
  end

endmodule
