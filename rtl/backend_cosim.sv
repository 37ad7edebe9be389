// Vector wrapper of the back end for ngspice's d_cosim, which wants one input and one output vector.
`timescale 1ns / 1ps

module backend_cosim (
    input  logic [26:0] inputs,   // clk, rst_n, en, test_mode, strobe, coarse[5:0], fine[15:0] from bit 26 down
    output logic [10:0] outputs   // boost, valid, scan_out, under, over, code[5:0] from bit 10 down
);

  backend core (
      .clk      (inputs[26]),
      .rst_n    (inputs[25]),
      .en       (inputs[24]),
      .test_mode(inputs[23]),
      .strobe   (inputs[22]),
      .coarse   (inputs[21:16]),
      .fine     (inputs[15:0]),
      .code     (outputs[5:0]),
      .over     (outputs[6]),
      .under    (outputs[7]),
      .scan_out (outputs[8]),
      .valid    (outputs[9]),
      .boost    (outputs[10])
  );

endmodule
