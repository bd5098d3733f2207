`timescale 1ns / 1ps

module sar_model;
  logic clk = 0, rst_n = 1, start = 0, cmp = 0, use_fuse = 0;
  logic [5:0] fuse = 6'b000000;
  logic [5:0] code, code_out;
  logic half, done;

  logic pulse = 0, win = 0, dump = 1;
  real echo_mvpp = 0.0, replica_mvpp = 650.0, delay_ns = 0.0;
  real out_mv;

  // the sweep drives the model's trim inputs directly, the logic drives them otherwise
  logic sweeping = 0, sweep_half = 0;
  logic [5:0] sweep_code = 6'b000000;
  logic [5:0] trim_code;
  logic trim_half;
  assign trim_code = sweeping ? sweep_code : code;
  assign trim_half = sweeping ? sweep_half : half;

  corr_trim logic_top (.*);

  corr_model model (
      .pulse(pulse),
      .echo_mvpp(echo_mvpp),
      .replica_mvpp(replica_mvpp),
      .delay_ns(delay_ns),
      .win(win),
      .dump(dump),
      .trim(trim_code),
      .half(trim_half),
      .out_mv(out_mv)
  );

  // comparator
  integer seed;
  real offset_mv, noise_mv;

  function automatic real draw_mv(input real sigma_mv);
    return $dist_normal(seed, 0, $rtoi(sigma_mv * 1000.0)) / 1000.0;
  endfunction

  task automatic check(input bit ok, input string what);
    $display("check %s %s", ok ? "pass" : "fail", what);
  endtask

  function automatic bit known;
    return (^{code, half, done, code_out}) !== 1'bx;
  endfunction

  task automatic tick;
    #5 clk = 1;
    #5 clk = 0;
  endtask

  // dump, 64 windows of 2 ns centred on the pulses at 25 ns spacing, and the strobe 5 ns after
  // the last window
  task automatic burst(output real result_mv);
    dump = 1;
    #20 dump = 0;
    for (integer k = 0; k < 64; k++) begin
      #11.5 win = 1;
      #1 pulse = 1;
      #1 win = 0;
      #5 pulse = 0;
      if (k < 63) #6.5;
    end
    result_mv = out_mv;
  endtask

  task automatic decide;
    real result_mv;
    burst(result_mv);
    cmp = result_mv - offset_mv + draw_mv(noise_mv) > 0.0;
    tick();
  endtask

  task automatic search(output integer decisions);
    start = 1;
    tick();
    start = 0;
    decisions = 0;
    while (done !== 1'b1 && decisions < 8) begin
      decide();
      decisions++;
    end
  endtask

  task automatic finish_search(input string what);
    integer decisions;
    search(decisions);
    check(decisions == 6 && done === 1'b1, $sformatf("%s: done after six decisions (took %0d)", what, decisions));
    check(half === 1'b0, {what, ": half cell off when done"});
    check(code_out === code, {what, ": code_out follows the search"});
    check(known(), {what, ": no unknown output"});
  endtask

  task automatic sweep;
    real result_mv;
    sweeping = 1;
    for (integer c = 0; c < 64; c++)
      for (integer h = 0; h < 2; h++) begin
        sweep_code = c;
        sweep_half = h;
        burst(result_mv);
        $display("sweep %0d %0d %.6f", c, h, result_mv);
      end
    sweeping = 0;
  endtask

  initial begin
    string kind;
    integer pattern, first_code, decisions;
    real result_mv;

    if (!$value$plusargs("kind=%s", kind)) $fatal(1, "no +kind");
    if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
    if (!$value$plusargs("offset_sigma_mv=%f", offset_mv)) $fatal(1, "no +offset_sigma_mv");
    if (!$value$plusargs("noise_mv=%f", noise_mv)) $fatal(1, "no +noise_mv");
    offset_mv = draw_mv(offset_mv);
    $display("comparator offset %.4f mV, noise %.4f mV rms", offset_mv, noise_mv);

    #1 rst_n = 0;
    #10 rst_n = 1;
    check(code === 6'b100000 && half === 1'b0 && done === 1'b0 && code_out === 6'b100000, "mid-scale after power-up reset");

    if (kind == "search") begin
      finish_search("search");
    end else if (kind == "reset") begin
      start = 1;
      tick();
      start = 0;
      repeat (3) decide();
      dump = 1;
      #7 rst_n = 0;
      #1 check(code === 6'b100000 && half === 1'b0 && done === 1'b0 && code_out === 6'b100000,
               "reset mid-search returns to mid-scale");
      #5 rst_n = 1;
      tick();
      check(code === 6'b100000 && half === 1'b0 && done === 1'b0, "idle at mid-scale after the reset");
      finish_search("search after reset");
    end else if (kind == "restart") begin
      finish_search("first search");
      first_code = code;
      start = 1;
      tick();
      start = 0;
      check(code === 6'b100000 && half === 1'b1 && done === 1'b0, "start while done begins a new search");
      decisions = 0;
      while (done !== 1'b1 && decisions < 8) begin
        decide();
        decisions++;
      end
      check(decisions == 6 && done === 1'b1 && half === 1'b0, "second search done with the half cell off");
      $display("first search code %0d", first_code);
    end else if (kind == "fuse") begin
      if (!$value$plusargs("fuse=%d", pattern)) $fatal(1, "no +fuse");
      finish_search("search");
      first_code = code;
      fuse = pattern;
      use_fuse = 1;
      #1 check(code === fuse && half === 1'b0 && code_out === first_code && done === 1'b1,
               "fuse override drives the fuse code with the half cell off");
      burst(result_mv);
      $display("fuse %0d out %.6f", pattern, result_mv);
      use_fuse = 0;
      #1 check(code === first_code && half === 1'b0, "search code back when the override is released");
    end else $fatal(1, "unknown case kind %s", kind);

    $display("search %0d %0d %0d", code, half, done);
    sweep();
    $display("end of case");
    $finish;
  end
endmodule
