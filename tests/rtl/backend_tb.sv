// Unit bench of the back end: decode at every code, bubbles, range ends, flags and latency.
`timescale 1ns / 1ps

module backend_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        en;
  logic [15:0] fine = '0;
  logic [5:0]  coarse = '0;
  logic        test_mode = 1'b0;
  logic        strobe = 1'b0;
  logic [5:0]  code;
  logic        over, under, valid, boost, scan_out;

  int passed = 0;
  int failed = 0;
  int cycle = 0;                                   // rising edges since EN rose

  backend dut (.*);

  always #5 clk = ~clk;

  always @(posedge clk) cycle++;

  // IDEAL FOLDING SIGNALS
  // Each folder pair is a clipped ramp 8 LSB wide, so a folder is an exact triangle
  // between its first and last crossing and the ring's taps cross at i + 16m exactly.
  function automatic real pair(input real x, input real at);
    real u = (x - at) / 8.0;
    return u > 1.0 ? 1.0 : u < -1.0 ? -1.0 : u;
  endfunction

  function automatic real folder(input int j, input real x);
    real sum = 0.0;
    for (int m = 0; m < 4; m++)
      sum += ((m % 2) ? -1.0 : 1.0) * pair(x, 4.0 * j + 16.0 * m);
    if (j == 0) sum += pair(x, 64.0);
    else sum += -1.0;                              // fully steered fifth pair
    return sum;
  endfunction

  function automatic logic [15:0] fine_bits(input real x);
    real f[5];
    for (int j = 0; j < 4; j++) f[j] = folder(j, x);
    f[4] = -folder(0, x);                          // ring wraps to the inverted F0
    for (int i = 0; i < 16; i++) begin
      int j = i / 4;
      int l = i % 4;
      fine_bits[i] = ((4 - l) * f[j] + l * f[j+1]) > 0.0;
    end
  endfunction

  function automatic logic [5:0] coarse_bits(input real x);
    real at[6] = '{0.0, 8.0, 24.0, 40.0, 56.0, 64.0};
    for (int i = 0; i < 6; i++) coarse_bits[i] = x > at[i];
  endfunction

  function automatic int ideal_code(input real x);
    int k = $rtoi($floor(x));
    return k < 0 ? 0 : k > 63 ? 63 : k;
  endfunction

  // CHECKS
  task automatic check(input string what, input logic [5:0] want_code,
                       input logic want_under, input logic want_over);
    if (code === want_code && under === want_under && over === want_over)
      passed++;
    else begin
      failed++;
      $display("FAIL %s: code %0d under %b over %b, expected %0d %b %b",
               what, code, under, over, want_code, want_under, want_over);
    end
  endtask

  // One sample: comparator states settle before a rising edge, and the code
  // must stand after exactly two rising edges.
  task automatic convert(input logic [15:0] t, input logic [5:0] c);
    @(negedge clk);
    fine = t;
    coarse = c;
    @(posedge clk);
    @(negedge clk);
    fine = ~t;                                     // next sample differs, so latency is seen
    coarse = ~c;
    @(posedge clk);
    #1;
  endtask

  real x;
  logic [15:0] t;
  logic [5:0] c;
  logic coarse_end;
  int edge_bit, distance;

  initial begin
    // POWER-UP
    // EN low clears every flop, then rises before the first edge.
    #1 en = 1'b0;
    #1 en = 1'b1;

    // RESET
    fine = '1;
    coarse = '1;
    repeat (2) @(posedge clk);
    #1;
    if (^{code, over, under, scan_out} === 1'bx) begin
      failed++;
      $display("FAIL reset: unknown output %b %b %b %b", code, over, under, scan_out);
    end else if (code == 0 && !over && !under && !scan_out) passed++;
    else begin
      failed++;
      $display("FAIL reset: outputs not cleared");
    end
    @(negedge clk);
    rst_n = 1'b1;

    // WAKE-UP
    // VALID rises on cycle WAKE_CYCLES + 3, and BOOST falls on cycle BOOST_CYCLES + 2.
    while (cycle < dut.WAKE_CYCLES + 3) begin
      @(posedge clk);
      #1;
      if (valid === (cycle >= dut.WAKE_CYCLES + 3) && boost === (cycle < dut.BOOST_CYCLES + 2))
        passed++;
      else begin
        failed++;
        $display("FAIL wake-up cycle %0d: valid %b boost %b", cycle, valid, boost);
      end
    end

    // EVERY CODE AT ITS CENTRE
    for (int k = 0; k < 64; k++) begin
      x = k + 0.5;
      convert(fine_bits(x), coarse_bits(x));
      check($sformatf("centre x=%0.2f", x), 6'(k), 1'b0, 1'b0);
    end

    // FINE SWEEP ACROSS AND BEYOND THE RANGE
    for (int n = -400; n < 1040; n++) begin
      x = n * 0.1 + 0.05;
      convert(fine_bits(x), coarse_bits(x));
      check($sformatf("sweep x=%0.2f", x), 6'(ideal_code(x)), x < 0.0, x >= 64.0);
    end

    // FAR OUT OF RANGE
    // The bit between F3 and the inverted F0 sits at zero when both are saturated, so
    // either level is tried.
    for (int side = 0; side < 2; side++) begin
      x = side ? 200.0 : -200.0;
      t = fine_bits(x);
      convert(t, coarse_bits(x));
      check($sformatf("far x=%0.0f", x), side ? 6'd63 : 6'd0, !side, side);
      t[14] = ~t[14];
      t[2] = ~t[2];
      convert(t, coarse_bits(x));
      check($sformatf("far x=%0.0f, ambiguous bits flipped", x), side ? 6'd63 : 6'd0, !side, side);
    end

    // BUBBLES
    // One wrong bit at least two places from the thermometer's edge, the wrap included.
    // Three or more places away it is removed, and two places past the edge it moves
    // the code by one at most.
    for (int k = 0; k < 64; k++) begin
      edge_bit = k % 16;                           // last bit equal to t_0
      x = k + 0.5;
      for (int i = 0; i < 16; i++) begin
        distance = (i - edge_bit + 16) % 16;
        if (distance >= 2 && distance <= 14) begin
          t = fine_bits(x);
          t[i] = ~t[i];
          convert(t, coarse_bits(x));
          if (distance >= 3)
            check($sformatf("bubble x=%0.1f bit %0d", x, i), 6'(k), 1'b0, 1'b0);
          else if (code == k || code == k + 1)     // a stray bit next but one joins the edge
            passed++;
          else begin
            failed++;
            $display("FAIL bubble x=%0.1f bit %0d: code %0d", x, i, code);
          end
        end
      end
    end

    // UNUSED COARSE SET
    // Each half of a fold pair reads one set of three coarse comparators, so the other
    // set may be wrong without moving the code.
    for (int k = 0; k < 64; k++) begin
      x = k + 0.5;
      c = coarse_bits(x);
      c = (k % 32) < 16 ? c ^ 6'b101010 : c ^ 6'b010101;
      convert(fine_bits(x), c);
      check($sformatf("unused coarse set x=%0.1f", x), 6'(k), 1'b0, 1'b0);
    end

    // FLAGS AT THE RANGE ENDS, BOTH ORDERS
    // A coarse comparator a fraction of an LSB off at x = 0.2 or 63.8 must raise no flag.
    for (int order = 0; order < 2; order++) begin
      for (int pass = 0; pass < 2; pass++) begin
        coarse_end = pass ^ order;
        x = 0.2;
        c = coarse_bits(x);
        c[0] = coarse_end;
        convert(fine_bits(x), c);
        check($sformatf("x=0.2 coarse0=%b order %0d", coarse_end, order), 6'd0, 1'b0, 1'b0);
        x = 63.8;
        c = coarse_bits(x);
        c[5] = coarse_end;
        convert(fine_bits(x), c);
        check($sformatf("x=63.8 coarse64=%b order %0d", coarse_end, order), 6'd63, 1'b0, 1'b0);
      end
    end

    // SCAN
    // Strobe one sample, then shift its 22 bits out.
    begin
      logic [21:0] want;
      logic [21:0] got;
      x = 37.5;
      want = {coarse_bits(x), fine_bits(x)};
      @(negedge clk);
      fine = fine_bits(x);
      coarse = coarse_bits(x);
      test_mode = 1'b1;
      @(posedge clk);                              // comparator registers
      @(negedge clk);
      strobe = 1'b1;
      fine = '0;
      coarse = '0;
      @(posedge clk);                              // capture
      @(negedge clk);
      strobe = 1'b0;
      for (int i = 0; i < 22; i++) begin
        got[i] = scan_out;
        @(posedge clk);
        @(negedge clk);
      end
      test_mode = 1'b0;
      if (got === want) passed++;
      else begin
        failed++;
        $display("FAIL scan: %b, expected %b", got, want);
      end
    end

    $display("backend: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
