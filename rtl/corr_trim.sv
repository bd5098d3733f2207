`timescale 1ns / 1ps

module corr_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] fuse,
    input  logic       use_fuse,
    output logic [5:0] code,
    output logic       half,
    output logic       done,
    output logic [5:0] code_out
);

  logic [5:0] search_code;
  logic       search_half;

  corr_trim_sar search (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .cmp(cmp),
      .code(search_code),
      .half(search_half),
      .done(done)
  );

  // blown fuses drive the dac with the half cell off, as after a search
  assign code     = use_fuse ? fuse : search_code;
  assign half     = use_fuse ? 1'b0 : search_half;
  assign code_out = search_code;

endmodule
