// Real-number model of fold_adc: the analog part's equations and the back end's own RTL.
`timescale 1ns / 1ps

module fold_adc_model #(
    parameter PARAMETERS = "",
    parameter real   STEP_NS    = 0.25,
    parameter int    SEED       = 1,
    parameter int    WAKE_CYCLES = 1           // the analog equations start settled
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  real        vin,          // VINP - VINN, V
    input  logic       test_mode,
    input  logic       strobe,
    output logic [5:0] code,
    output logic       over,
    output logic       under,
    output logic       valid,
    output logic       boost,
    output logic       scan_out,
    output int         reference_code
);

  logic [15:0] fine;
  logic [5:0]  coarse;

  fold_adc_analog #(.PARAMETERS(PARAMETERS), .STEP_NS(STEP_NS), .SEED(SEED)) analog (
      .clk           (clk),
      .vin           (vin),
      .fine          (fine),
      .coarse        (coarse),
      .reference_code(reference_code)
  );

  backend #(.WAKE_CYCLES(WAKE_CYCLES)) back_end (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .fine     (fine),
      .coarse   (coarse),
      .test_mode(test_mode),
      .strobe   (strobe),
      .code     (code),
      .over     (over),
      .under    (under),
      .valid    (valid),
      .boost    (boost),
      .scan_out (scan_out)
  );

endmodule
