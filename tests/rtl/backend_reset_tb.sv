// Power-up run of the back end that counts output bits left unknown once reset has been applied.
`timescale 1ns / 1ps

module backend_reset_tb;

  localparam real PERIOD_NS      = 10.0;
  localparam int  STOPPED_CHECKS = 4;
  localparam int  RESET_CYCLES   = 4;
  localparam int  NORMAL_CYCLES  = 6;
  localparam int  SCAN_CYCLES    = 24;
  localparam int  PHASES         = 8;
  localparam int  LOW_CYCLES     = 2;
  localparam int  OUTPUT_BITS    = 11;

  logic        clk = 1'b0;
  logic        running = 1'b0;
  logic        rst_n = 1'b0;
  logic        en;                                 // unknown until driven, like a pin at power-up
  logic [15:0] fine = 16'hffe0;                    // x = 20.5
  logic [5:0]  coarse = 6'b000011;
  logic        test_mode = 1'b0;
  logic        strobe = 1'b0;
  logic [5:0]  code;
  logic        over, under, valid, boost, scan_out;

  int unknown = 0;
  int checked = 0;
  int edge_count = 0;

  backend dut (.*);

  always #(PERIOD_NS / 2.0) if (running) clk = ~clk;

  always @(posedge clk) edge_count++;

  // CHECK
  // Normally each output bit is read in the middle of the low phase, after every edge
  // from the first one in reset. With the clock stopped, and just after EN moves, it is
  // read at once.
  task automatic check_now();
    logic [OUTPUT_BITS-1:0] outputs;
    outputs = {code, over, under, valid, boost, scan_out};
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      checked++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    end
    if ($isunknown(outputs))
      $display("reset: unknown output after edge %0d at %0.3f ns: code %b over %b under %b valid %b boost %b scan_out %b",
               edge_count, $realtime, code, over, under, valid, boost, scan_out);
  endtask

  task automatic check_outputs();
    @(negedge clk);
    check_now();
  endtask

  // Comparator states of x = 36.5 and 20.5 in turn, one a cycle.
  task automatic convert(input int cycles);
    for (int i = 0; i < cycles; i++) begin
      check_outputs();
      fine = ~fine;
      coarse = coarse == 6'b000011 ? 6'b000111 : 6'b000011;
    end
  endtask

  initial begin
    // EN LOW, CLOCK STOPPED
    #1 en = 1'b0;
    repeat (STOPPED_CHECKS) #(PERIOD_NS) check_now();
    en = 1'b1;
    #0.01 check_now();

    // RESET
    running = 1'b1;
    repeat (RESET_CYCLES) check_outputs();
    rst_n = 1'b1;

    // WAKE-UP AND NORMAL MODE
    convert(dut.WAKE_CYCLES + 3 + NORMAL_CYCLES);

    // TEST MODE
    // One strobe, then shifts until the word has left.
    test_mode = 1'b1;
    strobe = 1'b1;
    check_outputs();
    strobe = 1'b0;
    repeat (SCAN_CYCLES) check_outputs();
    test_mode = 1'b0;

    // EN RISING AT EVERY PHASE
    // EN falls in the low phase and rises at eight points of the period, the first on the
    // rising edge itself. The synchronizer may go metastable there in silicon, but every
    // output must stay known in either case.
    for (int phase = 0; phase < PHASES; phase++) begin
      @(negedge clk);
      #1 en = 1'b0;
      #0.01 check_now();
      convert(LOW_CYCLES);
      @(posedge clk);
      #(phase * PERIOD_NS / PHASES) en = 1'b1;
      #0.01 check_now();
      convert(dut.WAKE_CYCLES + 4);
    end

    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", checked);
    $finish(0);
  end

endmodule
