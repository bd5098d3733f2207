`timescale 1ns / 1ps

// one burst for each line of the +cases file (echo_mvpp replica_mvpp delay_ns trim half), timed
// as measure/pulses.py times them
module corr_model_burst;

  localparam real DUMP_NS = 20.0;
  localparam real FIRST_PULSE_NS = 30.0;
  localparam real PERIOD_NS = 25.0;
  localparam int PULSES = 64;
  localparam real WINDOW_NS = 2.0;
  localparam real STROBE_DELAY_NS = 5.0;
  localparam real BURST_NS = 1650.0;

  logic pulse = 0;
  logic win = 0;
  logic dump = 1;
  logic [5:0] trim = 6'd32;
  logic half = 0;
  real echo_mvpp = 0.0;
  real replica_mvpp = 0.0;
  real delay_ns = 0.0;
  real out_mv;

  corr_model model (.*);

  task automatic burst();
    real start;
    start = $realtime;
    dump = 1;
    #(DUMP_NS) dump = 0;
    #(FIRST_PULSE_NS - DUMP_NS - WINDOW_NS / 2);
    for (int k = 0; k < PULSES; k++) begin
      win = 1;
      #(WINDOW_NS / 2) pulse = 1;
      #(WINDOW_NS / 2) win = 0;
      pulse = 0;
      if (k < PULSES - 1) #(PERIOD_NS - WINDOW_NS);
    end
    #(STROBE_DELAY_NS);
    $display("out_mv = %.6f", out_mv);
    #(BURST_NS - ($realtime - start));
  endtask

  initial begin
    string path;
    string line;
    string word;
    int file;
    int code;
    int half_bit;
    int cases;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "corr_model_burst: no +cases=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "corr_model_burst: cannot open %s", path);
    cases = 0;
    #1;
    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", word) != 1) continue;
      if ($sscanf(line, "%f %f %f %d %d %s", echo_mvpp, replica_mvpp, delay_ns, code, half_bit, word) != 5)
        $fatal(1, "corr_model_burst: %s has a line that is not a case: %s", path, line);
      trim = code[5:0];
      half = half_bit[0];
      burst();
      cases++;
    end
    $fclose(file);
    if (cases == 0) $fatal(1, "corr_model_burst: %s holds no case", path);
    $finish;
  end

endmodule
