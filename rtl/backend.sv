// Back end of fold_adc: cyclic thermometer decode, coarse alignment, registers, scan and power-down.
`timescale 1ns / 1ps

module backend #(
    parameter int WAKE_CYCLES  = 12,  // 1 or more; 10 is the least the wake bench passed with at ss_cold
    parameter int BOOST_CYCLES = 10   // 1 or more; the bias lines land 91 ns after EN at ss_cold
) (
    input  logic        clk,
    input  logic        rst_n,        // synchronous, active low
    input  logic        en,           // asynchronous, active high
    input  logic [15:0] fine,         // t_i = s_i > 0
    input  logic [5:0]  coarse,       // thresholds at x = 0, 8, 24, 40, 56, 64
    input  logic        test_mode,
    input  logic        strobe,
    output logic [5:0]  code,
    output logic        over,
    output logic        under,
    output logic        valid,
    output logic        boost,
    output logic        scan_out
);

  // ENABLE SYNCHRONIZER
  // EN low clears both flops at once. Its rise reaches en_sync on the second CLK edge,
  // and en_sync releases every other flop, so they all leave reset on one edge.
  logic en_meta;
  logic en_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en)
      {en_sync, en_meta} <= 2'b00;
    else
      {en_sync, en_meta} <= {en_meta, 1'b1};
  end

  // CLOCK GATE
  logic gated_clk;

  clock_gate root_gate (.clk(clk), .enable(en_sync), .gated_clk(gated_clk));

  // WAKE-UP COUNTER
  // Cycle n is the n-th rising CLK edge after EN rises. en_sync rises on cycle 2 and the
  // gated clock's first edge is cycle 3, so the counter holds k after cycle k + 2. VALID
  // and the first real code appear together on cycle WAKE_CYCLES + 3 (15 for 12), and
  // that code is the sample taken on cycle WAKE_CYCLES + 1. BOOST is high from the rise
  // of EN until cycle BOOST_CYCLES + 2 (12 for 10).
  localparam int LAST_COUNT = WAKE_CYCLES > BOOST_CYCLES ? WAKE_CYCLES : BOOST_CYCLES;

  logic [$clog2(LAST_COUNT + 1)-1:0] wake_count;
  logic awake;
  logic boost_done;

  always_ff @(posedge gated_clk or negedge en_sync) begin
    if (!en_sync) begin
      wake_count <= '0;
      boost_done <= 1'b0;
    end else begin
      if (wake_count < LAST_COUNT) wake_count <= wake_count + 1'b1;
      if (wake_count >= BOOST_CYCLES - 1) boost_done <= 1'b1;
    end
  end

  assign awake = wake_count >= WAKE_CYCLES;

  // BOOST
  // Taken from the pin so that it rises with EN, before the clock gate opens. boost_done
  // is cleared while EN is low, so BOOST cannot glitch.
  assign boost = en & ~boost_done;

  // COMPARATOR REGISTERS
  // primed marks registers that hold a conversion. The cleared ones decode as an input
  // below the range, so the flags wait for it.
  logic [15:0] fine_q;
  logic [5:0]  coarse_q;
  logic        primed;

  always_ff @(posedge gated_clk or negedge en_sync) begin
    if (!en_sync) begin
      fine_q   <= '0;
      coarse_q <= '0;
      primed   <= 1'b0;
    end else if (!rst_n) begin
      fine_q   <= '0;
      coarse_q <= '0;
      primed   <= 1'b0;
    end else begin
      fine_q   <= fine;
      coarse_q <= coarse;
      primed   <= 1'b1;
    end
  end

  // BUBBLE CORRECTION
  // Majority of three neighbours. The code is cyclic with inversion: the neighbour
  // below t_0 is the inverted t_15, and the one above t_15 is the inverted t_0.
  logic [17:0] ring;
  logic [15:0] therm;

  assign ring = {~fine_q[0], fine_q, ~fine_q[15]};

  always_comb begin
    for (int i = 0; i < 16; i++)
      therm[i] = (ring[i] & ring[i+1]) | (ring[i+1] & ring[i+2]) | (ring[i] & ring[i+2]);
  end

  // FINE POSITION
  logic [4:0] ones;
  logic [4:0] fold;

  always_comb begin
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(therm[i]);
  end

  assign fold = therm[0] ? ones - 5'd1 : 5'd31 - ones;

  // COARSE ALIGNMENT
  // The first half of a fold pair counts the thresholds at 0, 24 and 56, the second
  // half those at 8, 40 and 64, so every threshold but the two end ones has 8 LSB of margin.
  logic [1:0]        count;
  logic signed [7:0] value;

  assign count = fold[4] ? 2'(coarse_q[1]) + 2'(coarse_q[3]) + 2'(coarse_q[5])
                         : 2'(coarse_q[0]) + 2'(coarse_q[2]) + 2'(coarse_q[4]);
  assign value = 8'sd32 * ($signed({6'b0, count}) - 8'sd1) + $signed({3'b0, fold});

  // OUTPUT REGISTERS
  // A flag needs t_0 to agree with it, so a coarse comparator that is a fraction of an
  // LSB off at either end of the range raises no flag. Until the counter has run out the
  // analog part is still settling, so its codes are held at 0. VALID follows primed, so
  // it is also low while rst_n holds the code at 0 and on the edge after.
  always_ff @(posedge gated_clk or negedge en_sync) begin
    if (!en_sync) begin
      code  <= '0;
      over  <= 1'b0;
      under <= 1'b0;
      valid <= 1'b0;
    end else if (!rst_n || !awake) begin
      code  <= '0;
      over  <= 1'b0;
      under <= 1'b0;
      valid <= 1'b0;
    end else begin
      code  <= value < 0 ? 6'd0 : value > 63 ? 6'd63 : value[5:0];
      under <= primed && value < 0 && !therm[0];
      over  <= primed && value > 63 && therm[0];
      valid <= primed;
    end
  end

  // SCAN
  // In test mode a strobe captures the registered comparator states, coarse bits
  // above fine bits, and each later clock shifts them out from bit 0.
  logic [21:0] scan_q;

  always_ff @(posedge gated_clk or negedge en_sync) begin
    if (!en_sync)
      scan_q <= '0;
    else if (!rst_n)
      scan_q <= '0;
    else if (test_mode && strobe)
      scan_q <= {coarse_q, fine_q};
    else if (test_mode)
      scan_q <= {1'b0, scan_q[21:1]};
  end

  assign scan_out = scan_q[0];

endmodule
