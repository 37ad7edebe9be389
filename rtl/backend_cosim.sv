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

`ifdef AWAKE
  // The conversion benches start from an operating point with EN high, so the back end
  // starts awake as well: synchronizer, clock gate and wake-up counter are set before
  // the first clock edge and then run freely.
  initial begin
    force core.en_meta = 1'b1;
    force core.en_sync = 1'b1;
    force core.root_gate.enable_latched = 1'b1;
    force core.wake_count = '1;
    force core.boost_done = 1'b1;
    #1;
    release core.en_meta;
    release core.en_sync;
    release core.root_gate.enable_latched;
    release core.wake_count;
    release core.boost_done;
  end
`endif

endmodule
