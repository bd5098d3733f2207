`timescale 1ns / 1ps

module tb_corr_trim_reset;
  logic clk = 0, rst_n = 1, start = 0, cmp = 0, use_fuse = 0;
  logic [5:0] fuse = 6'b010110;
  logic [5:0] code, code_out;
  logic half, done;
  integer unknowns = 0, checks = 0;
  integer seed = 7;

  corr_trim dut (.*);

  typedef enum {POWER_UP, SEARCH_UNKNOWN_CMP, MID_SEARCH, DONE, FUSE_OVERRIDE} state_t;

  function automatic integer unknown_bits(input logic [13:0] outputs);
    integer count = 0;
    for (integer i = 0; i < 14; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic inspect(input string where);
    integer found;
    found = unknown_bits({code, half, done, code_out});
    checks++;
    if (found != 0) begin
      unknowns += found;
      $display("UNKNOWN %s: code %b half %b done %b code_out %b", where, code, half, done, code_out);
    end
  endtask

  task automatic tick;
    #5 clk = 1;
    #5 clk = 0;
  endtask

  // levels of clk, start, cmp, fuse[5:0] and use_fuse, in that order
  task automatic drive(input logic [9:0] levels);
    {clk, start, cmp, fuse, use_fuse} = levels;
  endtask

  function automatic logic [9:0] mixed_levels;
    logic [9:0] levels;
    logic choices[4];
    choices = '{1'b0, 1'b1, 1'bx, 1'bz};
    for (integer i = 0; i < 10; i++) levels[i] = choices[$unsigned($random(seed)) % 4];
    return levels;
  endfunction

  task automatic quiet_inputs;
    clk = 0;
    start = 0;
    cmp = 0;
    fuse = 6'b010110;
    use_fuse = 0;
  endtask

  task automatic begin_search(input integer trials, input logic decision);
    start = 1;
    tick();
    start = 0;
    for (integer n = 0; n < trials; n++) begin
      cmp = decision;
      tick();
    end
  endtask

  task automatic reach(input state_t state);
    quiet_inputs();
    case (state)
      // the registers start unknown, as at power-up, before every reset from this state
      POWER_UP: begin
        dut.search.code = 'x;
        dut.search.trial = 'x;
        dut.search.half = 'x;
        dut.search.done = 'x;
      end
      SEARCH_UNKNOWN_CMP: begin_search(3, 1'bx);
      MID_SEARCH: begin_search(2, 1'b1);
      DONE: begin_search(6, 1'b0);
      FUSE_OVERRIDE: begin
        begin_search(6, 1'b1);
        fuse = 6'b101001;
        use_fuse = 1;
        tick();
      end
    endcase
  endtask

  // one reset from a given state, with every input but rst_n at one level before the reset and
  // at another during it; the fuse inputs are driven to known levels whenever the outputs are
  // read, since the mux passes an unknown override straight through
  task automatic reset_from(input state_t state, input logic [9:0] prior, input logic prior_rst_n, input logic [9:0] held);
    string where;
    where = $sformatf("%s, inputs %b and rst_n %b before reset, inputs %b during it", state.name(), prior, prior_rst_n, held);

    reach(state);
    drive(prior);
    rst_n = prior_rst_n;
    #5;

    rst_n = 0;
    drive(held);
    fuse = 6'b010110;
    use_fuse = 0;
    #1 inspect({where, ", reset before any clock"});

    drive(held);
    #5 clk = 1;
    #5 clk = 0;
    #5 clk = held[9];
    #5;
    fuse = 6'b010110;
    use_fuse = 0;
    #1 inspect({where, ", held in reset"});
    use_fuse = 1;
    #1 inspect({where, ", held in reset, fuse override"});

    quiet_inputs();
    #5 rst_n = 1;
    #1 inspect({where, ", released"});
    cmp = 1;
    tick();
    tick();
    inspect({where, ", two idle clocks"});
    use_fuse = 1;
    #1 inspect({where, ", fuse override after reset"});
    use_fuse = 0;
    begin_search(6, 1'b1);
    inspect({where, ", search after reset"});
  endtask

  initial begin
    logic levels[4];
    levels = '{1'b0, 1'b1, 1'bx, 1'bz};

    foreach (levels[b])
      foreach (levels[d])
        for (integer s = POWER_UP; s <= FUSE_OVERRIDE; s++)
          reset_from(state_t'(s), {10{levels[b]}}, levels[b], {10{levels[d]}});

    // every input at its own level
    repeat (32)
      for (integer s = POWER_UP; s <= FUSE_OVERRIDE; s++)
        reset_from(state_t'(s), mixed_levels(), levels[$unsigned($random(seed)) % 4], mixed_levels());

    $display("reset checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
