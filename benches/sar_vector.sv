`timescale 1ns / 1ps

// the trim logic with its ports packed into one input and one output vector, in the order that
// the trim bench lists them, since the verilated library may reorder separate ports
module sar_vector (
    input  logic [10:0] inputs,
    output logic [13:0] outputs
);

  corr_trim trim (
      .clk(inputs[10]),
      .rst_n(inputs[9]),
      .start(inputs[8]),
      .cmp(inputs[7]),
      .fuse(inputs[6:1]),
      .use_fuse(inputs[0]),
      .code(outputs[13:8]),
      .half(outputs[7]),
      .done(outputs[6]),
      .code_out(outputs[5:0])
  );

endmodule
