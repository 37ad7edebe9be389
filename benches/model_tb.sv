// Clocked run of the fold_adc model on a code-centre ramp or a sine, one line a sampling edge.
`timescale 1ns / 1ps

module model_tb #(
    parameter PARAMETERS = "",
    parameter OUTPUT = "model_codes.txt",
    parameter INPUT = "sine",        // sine, ramp or step
    parameter int    SAMPLES    = 4096,
    parameter real   PERIOD_NS  = 10.0,
    parameter real   SINE_HZ    = 4.8095703125e6,
    parameter real   PEAK_V     = 0.4719,        // -0.5 dBFS of 0.5 V
    parameter real   RAMP_START = 0.5,           // LSB
    parameter real   RAMP_STEP  = 1.0,           // LSB
    parameter real   STEP_NS    = 0.25,
    parameter int    SEED       = 1
);

  localparam real LSB = 0.015625;
  localparam real PI  = 3.141592653589793;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en;
  real        vin = 0.0;
  logic [5:0] code;
  logic       over, under, valid, boost, scan_out;
  int         reference_code;

  fold_adc_model #(.PARAMETERS(PARAMETERS), .STEP_NS(STEP_NS), .SEED(SEED)) adc (
      .clk(clk), .rst_n(rst_n), .en(en), .vin(vin), .test_mode(1'b0), .strobe(1'b0),
      .code(code), .over(over), .under(under), .valid(valid), .boost(boost), .scan_out(scan_out),
      .reference_code(reference_code)
  );

  // CLOCK
  // Rising edges at PERIOD/2 + n PERIOD, as in the transistor benches.
  initial begin
    #(PERIOD_NS / 2.0);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
      #(PERIOD_NS / 2.0);
    end
  end

  // INPUT
  // Sample n is taken at edge n + 1. A staircase level changes 1 ns after edge n, while
  // the sample before is held.
  function automatic real level(input int n);
    if (INPUT == "ramp") return (RAMP_START + n * RAMP_STEP) * LSB - 0.5;
    return (n % 2 == 0 ? 0.5 : 63.5) * LSB - 0.5;
  endfunction

  initial begin
    if (INPUT == "sine") begin
      forever begin
        vin = PEAK_V * $sin(2.0 * PI * SINE_HZ * $realtime * 1e-9);
        #0.125;
      end
    end else begin
      vin = level(0);
      #(1.5 * PERIOD_NS + 1.0);
      for (int n = 1; n < SAMPLES; n++) begin
        vin = level(n);
        #(PERIOD_NS);
      end
    end
  end

  initial #(PERIOD_NS) rst_n = 1'b1;

  // EN
  // A low pulse in the first nanosecond clears the back end, which a level present
  // from time 0 would not, and EN is high from then on, before the first edge.
  initial begin
    #0.5 en = 1'b0;
    #0.5 en = 1'b1;
  end

  // RECORD
  // Each edge's input and reference code, and the registered code just before the next
  // edge. Edges count from 0; the code of edge n appears two lines further down.
  int  fd;
  int  edges = 0;
  real vin_at_edge;
  int  reference_at_edge;

  initial begin
    fd = $fopen(OUTPUT, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", OUTPUT);
    $fdisplay(fd, "edge vin reference code over under");
  end

  always @(posedge clk) begin
    vin_at_edge = vin;
    #0.01 reference_at_edge = reference_code;
    #(0.9 * PERIOD_NS - 0.01);
    $fdisplay(fd, "%0d %.9f %0d %0d %0d %0d", edges, vin_at_edge, reference_at_edge, code, over, under);
    if (edges == SAMPLES + 3) begin
      $fclose(fd);
      $finish;
    end
    edges++;
  end

endmodule
