// Power-up run of the back end that counts output bits left unknown once reset has been applied.
`timescale 1ns / 1ps

module backend_reset_tb;

  localparam int RESET_CYCLES  = 4;
  localparam int NORMAL_CYCLES = 6;
  localparam int SCAN_CYCLES   = 24;
  localparam int OUTPUT_BITS   = 9;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] fine = 16'hffe0;                    // x = 20.5
  logic [5:0]  coarse = 6'b000011;
  logic        test_mode = 1'b0;
  logic        strobe = 1'b0;
  logic [5:0]  code;
  logic        over, under, scan_out;

  int unknown = 0;
  int checked = 0;
  int edge_count = 0;

  backend dut (.*);

  always #5 clk = ~clk;

  always @(posedge clk) edge_count++;

  // CHECK
  // Each output bit is read in the middle of the low phase, after every edge from the
  // first one in reset.
  task automatic check_outputs();
    logic [OUTPUT_BITS-1:0] outputs;
    @(negedge clk);
    outputs = {code, over, under, scan_out};
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      checked++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    end
    if ($isunknown(outputs))
      $display("reset: unknown output after edge %0d: code %b over %b under %b scan_out %b",
               edge_count, code, over, under, scan_out);
  endtask

  initial begin
    // RESET
    repeat (RESET_CYCLES) check_outputs();
    rst_n = 1'b1;

    // NORMAL MODE
    for (int i = 0; i < NORMAL_CYCLES; i++) begin
      check_outputs();
      fine = ~fine;                                // x = 36.5 and 20.5 in turn
      coarse = i % 2 ? 6'b000011 : 6'b000111;
    end

    // TEST MODE
    // One strobe, then shifts until the word has left.
    test_mode = 1'b1;
    strobe = 1'b1;
    check_outputs();
    strobe = 1'b0;
    repeat (SCAN_CYCLES) check_outputs();

    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", checked);
    $finish(0);
  end

endmodule
