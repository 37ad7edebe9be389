// Bench harness: the nominal analog model drives the back end, or the test drives raw comparator states.
`timescale 1ns / 1ps

module harness (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        test_mode,
    input  logic        strobe,
    input  logic        raw_select,       // 1: raw_fine and raw_coarse replace the model's states
    input  logic [15:0] raw_fine,
    input  logic [5:0]  raw_coarse,
    output logic [15:0] model_fine,
    output logic [5:0]  model_coarse,
    output int          reference_code,
    output logic [5:0]  code,
    output logic        over,
    output logic        under,
    output logic        valid,
    output logic        boost,
    output logic        scan_out
);

  real vin = 0.0;                         // VINP - VINN, V, written by the test

  fold_adc_analog analog (
      .clk           (clk),
      .vin           (vin),
      .fine          (model_fine),
      .coarse        (model_coarse),
      .reference_code(reference_code)
  );

  backend dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .en       (en),
      .fine     (raw_select ? raw_fine : model_fine),
      .coarse   (raw_select ? raw_coarse : model_coarse),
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
