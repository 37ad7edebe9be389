// Real-number model of the fold_adc analog part, from the input to the comparator latches.
`timescale 1ns / 1ps

module fold_adc_analog #(
    parameter PARAMETERS = "",      // name-index-value lines from the block benches
    parameter real   STEP_NS    = 0.25,    // integration step
    parameter int    SEED       = 1
) (
    input  logic        clk,               // high holds
    input  real         vin,               // VINP - VINN, V
    output logic [15:0] fine,
    output logic [5:0]  coarse,
    output int          reference_code     // code the model's transitions give the held input
);

  localparam real LSB       = 0.015625;     // V differential
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI        = 3.141592653589793;

  // PARAMETERS
  // Defaults are the nominal design; the block benches overwrite them at each corner.
  real hold_gain_error_pct = 0.0;
  real hold_tau_ps         = 0.0;
  real hold_cap_pf         = 0.75;
  real temp_c              = 27.0;
  real chain_f3db_mhz      = 0.0;          // 0: no lag
  real chain_noise_lsb     = 0.0;          // rms, input referred, from .noise
  real fold_range_lsb      = 4.0;          // folder input for a tanh argument of 1
  real fine_slope_mv       = 50.0;         // fine-signal slope at a crossing, mV/LSB
  real preamp_gain[17];
  real preamp_swing_v[17];                 // differential output in saturation
  real ladder_error_lsb[17];               // tap difference of preamp k less 4k, LSB
  real preamp_offset_lsb[17];              // input offset of preamp k, LSB
  real crossing_error_lsb[16][4];          // signal i, crossing at x = i + 16m
  real comparator_offset_v[16];            // threshold at the comparator input
  real noise_enable        = 0.0;
  real switch_open_ps      = 0.0;          // rising CLK edge to the switches opening
  real switch_close_ps     = 600.0;        // falling CLK edge to the switches closing

  initial begin
    for (int k = 0; k < 17; k++) begin
      preamp_gain[k]      = 4.2;
      preamp_swing_v[k]   = 0.72;
      ladder_error_lsb[k] = 0.0;
      preamp_offset_lsb[k] = 0.0;
    end
    for (int i = 0; i < 16; i++) begin
      comparator_offset_v[i] = 0.0;
      for (int m = 0; m < 4; m++) crossing_error_lsb[i][m] = 0.0;
    end
    if (PARAMETERS != "") read_parameters(PARAMETERS);
    fit_fine_signals();
  end

  task automatic read_parameters(input string path);
    int    fd, fields, index;
    string name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fold_adc_analog: cannot open %s", path);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (fields != 3) $fatal(1, "fold_adc_analog: unreadable line in %s", path);
      if (name == "hold_gain_error_pct") hold_gain_error_pct = value;
      else if (name == "hold_tau_ps") hold_tau_ps = value;
      else if (name == "hold_cap_pf") hold_cap_pf = value;
      else if (name == "temp_c") temp_c = value;
      else if (name == "chain_f3db_mhz") chain_f3db_mhz = value;
      else if (name == "chain_noise_lsb") chain_noise_lsb = value;
      else if (name == "fold_range_lsb") fold_range_lsb = value;
      else if (name == "fine_slope_mv") fine_slope_mv = value;
      else if (name == "noise_enable") noise_enable = value;
      else if (name == "switch_open_ps") switch_open_ps = value;
      else if (name == "switch_close_ps") switch_close_ps = value;
      else if (name == "preamp_gain") preamp_gain[index] = value;
      else if (name == "preamp_swing_v") preamp_swing_v[index] = value;
      else if (name == "ladder_error_lsb") ladder_error_lsb[index] = value;
      else if (name == "preamp_offset_lsb") preamp_offset_lsb[index] = value;
      else if (name == "crossing_error_lsb") crossing_error_lsb[index % 16][index / 16] = value;
      else if (name == "comparator_offset_v") comparator_offset_v[index] = value;
      else $fatal(1, "fold_adc_analog: unknown parameter %s", name);
    end
    $fclose(fd);
  endtask

  // STATIC CHAIN
  // Preamp k compares the input with its ladder taps and crosses zero at x = 4k. Folder j
  // sums the pairs on the preamps at x = 4j + 16m with alternating sign; F0 has five
  // pairs, and the fixed pair of F1 to F3 adds the constant -1, so every folder swings
  // +-1. The ring interpolates by 4 between neighbouring folders, F3 to the inverted F0.
  real preamp_out[17];
  real folder_out[4];
  real ring_out[16];

  function automatic void evaluate(input real x);
    real drive, fold_v, next;
    int  j, q;
    for (int k = 0; k < 17; k++) begin
      drive         = preamp_gain[k] * LSB * (x - 4.0 * k - ladder_error_lsb[k] - preamp_offset_lsb[k]);
      preamp_out[k] = preamp_swing_v[k] * $tanh(drive / preamp_swing_v[k]);
    end
    fold_v = preamp_gain[8] * LSB * fold_range_lsb;
    for (j = 0; j < 4; j++) begin
      folder_out[j] = j == 0 ? 0.0 : -1.0;
      for (int m = 0; m < (j == 0 ? 5 : 4); m++)
        folder_out[j] += (m % 2 == 0 ? 1.0 : -1.0) * $tanh(preamp_out[j + 4 * m] / fold_v);
    end
    for (int i = 0; i < 16; i++) begin
      j           = i / 4;
      q           = i % 4;
      next        = j == 3 ? -folder_out[0] : folder_out[j + 1];
      ring_out[i] = ((4 - q) * folder_out[j] + q * next) / 4.0;
    end
  endfunction

  function automatic real ring(input int i, input real x);
    evaluate(x);
    return ring_out[i];
  endfunction

  // FINE SIGNALS
  // The ring's own crossings are moved onto the measured ones by an offset near each
  // crossing: the ring's slope there times the distance. The offset of the crossing
  // nearest x applies; x = 0 and 64 keep the ring's own.
  real crossing_offset[16][5];
  real fine_scale;

  function automatic real ring_crossing(input int i, input real ideal);
    real low, high, middle;
    bit  rising;
    low    = ideal - 2.0;
    high   = ideal + 2.0;
    rising = ring(i, high) > ring(i, low);
    repeat (40) begin
      middle = (low + high) / 2.0;
      if ((ring(i, middle) > 0.0) == rising) high = middle;
      else low = middle;
    end
    return (low + high) / 2.0;
  endfunction

  task automatic fit_fine_signals();
    real own, slope;
    slope      = (ring(8, 8.25) - ring(8, 7.75)) / 0.5;
    fine_scale = 1e-3 * fine_slope_mv / slope;
    for (int i = 0; i < 16; i++)
      for (int m = 0; m < 5; m++) begin
        crossing_offset[i][m] = 0.0;
        if (i + 16 * m > 0 && i + 16 * m < 64) begin
          own   = ring_crossing(i, i + 16.0 * m);
          slope = (ring(i, own + 0.05) - ring(i, own - 0.05)) / 0.1;
          crossing_offset[i][m] = slope * (i + 16 * m + crossing_error_lsb[i][m] - own);
        end
      end
  endtask

  function automatic real fine_signal(input int i, input real x);
    int m;
    m = int'($floor((x - i) / 16.0 + 0.5));
    m = m < 0 ? 0 : m > 4 ? 4 : m;
    return fine_scale * (ring_out[i] - crossing_offset[i][m]);
  endfunction

  // TRANSITIONS
  // Transition k lies at the crossing of fine signal k mod 16 moved by its comparator's
  // offset through the fine-signal slope.
  function automatic real transition(input int k);
    int  i, m;
    real rising;
    i      = k % 16;
    m      = k / 16;
    rising = m % 2 == 0 ? 1.0 : -1.0;
    return k + crossing_error_lsb[i][m] + rising * comparator_offset_v[i] / (1e-3 * fine_slope_mv);
  endfunction

  // Coarse comparator c sits on the preamp at x = 0, 8, 24, 40, 56 or 64.
  function automatic int coarse_preamp(input int c);
    return c == 0 ? 0 : c == 5 ? 16 : 4 * c - 2;
  endfunction

  // TRACK-AND-HOLD
  // First-order tracking while the switches are closed. They open a switch delay after
  // the rising edge, and the held value takes the hold gain error, kT/C of both hold
  // capacitors and the chain's noise, which is an estimate. They close again after the
  // comparators have decided.
  real  tracked = 0.0;
  real  held_lsb;
  real  x_now;
  logic tracking = 1'b1;
  int   seed = SEED;

  real tracked_at = 0.0;

  function automatic void track_for(input real picoseconds);
    if (hold_tau_ps > 0.0) tracked += (vin - tracked) * (1.0 - $exp(-picoseconds / hold_tau_ps));
    else tracked = vin;
    tracked_at = $realtime;
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  always @(posedge clk) begin
    real ktc_v;
    #(switch_open_ps * 1e-3);
    tracking = 1'b0;
    track_for(($realtime - tracked_at) * 1e3);
    ktc_v    = $sqrt(2.0 * BOLTZMANN * (temp_c + 273.15) / (hold_cap_pf * 1e-12));
    held_lsb = (tracked * (1.0 + hold_gain_error_pct / 100.0) + 0.5) / LSB;
    if (noise_enable != 0.0)
      held_lsb += gaussian() * $sqrt((ktc_v / LSB) ** 2 + chain_noise_lsb ** 2);
    x_now = held_lsb;
    reference_code = 0;
    for (int k = 1; k < 64; k++)
      if (held_lsb >= transition(k)) reference_code++;
  end

  always @(negedge clk) begin
    #(switch_close_ps * 1e-3);
    if (!clk) tracking = 1'b1;
  end

  // CHAIN
  // Preamps, folders and ring settle as one first-order lag on the chain's bandwidth.
  real settled_fine[16];
  real settled_coarse[6];
  real target_fine[16];
  real target_coarse[6];
  real x_evaluated = -1.0e9;

  always #(STEP_NS) begin
    real share;
    if (tracking) begin
      track_for(STEP_NS * 1e3);
      x_now = (tracked + 0.5) / LSB;
    end
    if (x_now != x_evaluated) begin
      evaluate(x_now);
      for (int i = 0; i < 16; i++) target_fine[i] = fine_signal(i, x_now);
      for (int c = 0; c < 6; c++) target_coarse[c] = preamp_out[coarse_preamp(c)];
      x_evaluated = x_now;
    end
    share = chain_f3db_mhz > 0.0 ? 1.0 - $exp(-2.0 * PI * chain_f3db_mhz * 1e-3 * STEP_NS) : 1.0;
    for (int i = 0; i < 16; i++) settled_fine[i] += (target_fine[i] - settled_fine[i]) * share;
    for (int c = 0; c < 6; c++) settled_coarse[c] += (target_coarse[c] - settled_coarse[c]) * share;
  end

  // COMPARATORS
  // Decide on the falling edge, at the end of hold; the SR latches keep the decision.
  always @(negedge clk) begin
    for (int i = 0; i < 16; i++) fine[i] <= settled_fine[i] > comparator_offset_v[i];
    for (int c = 0; c < 6; c++) coarse[c] <= settled_coarse[c] > 0.0;
  end

endmodule
