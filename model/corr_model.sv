`timescale 1ns / 1ps

module corr_model (
  input  logic       pulse,
  input  real        echo_mvpp,
  input  real        replica_mvpp,
  input  real        delay_ns,
  input  logic       win,
  input  logic       dump,
  input  logic [5:0] trim,
  input  logic       half,
  output real        out_mv
);

  // multiplier
  real reference_echo_mvpp;
  real reference_replica_mvpp;
  real conversion_mvns;
  real echo_compression_per_vpp2;
  real replica_knee_mvpp;
  real offset_mvns;
  real carrier_ghz;
  real correlation_sigma_ns;
  real product_delay_ns;
  real product_sigma_ns;
  real mult_offset_mv;

  // integrator
  real integrator_gain_per_ns;
  real pulse_gain_drop_per_v;
  real steady_gain_per_ns;
  real edge_loss_per_window;
  real dc_gain_v_per_v;
  real dc_gain_drop_per_v2;
  real leak_per_ns;
  real ota_offset_mv;

  // trim dac
  real dac_mv_per_ua;
  real dac_ua [0:63][0:1];

  localparam int NAMES = 20;
  localparam real PI = 3.141592653589793;

  // products waiting for a window: centre time (ns) and area (mV ns)
  localparam int QUEUE = 8;
  real product_centre [0:QUEUE-1];
  real product_area [0:QUEUE-1];
  int products = 0;

  real window_start = 0.0;
  real settled_at = 0.0;
  bit holding = 0;
  bit ready = 0;

  // parameter file

  // icarus compares strings in a case statement as vectors of unequal width, so an if chain is used
  function automatic bit assign_parameter(string name, real value);
    if (name == "reference_echo_mvpp") reference_echo_mvpp = value;
    else if (name == "reference_replica_mvpp") reference_replica_mvpp = value;
    else if (name == "conversion_mvns") conversion_mvns = value;
    else if (name == "echo_compression_per_vpp2") echo_compression_per_vpp2 = value;
    else if (name == "replica_knee_mvpp") replica_knee_mvpp = value;
    else if (name == "offset_mvns") offset_mvns = value;
    else if (name == "carrier_ghz") carrier_ghz = value;
    else if (name == "correlation_sigma_ns") correlation_sigma_ns = value;
    else if (name == "product_delay_ns") product_delay_ns = value;
    else if (name == "product_sigma_ns") product_sigma_ns = value;
    else if (name == "mult_offset_mv") mult_offset_mv = value;
    else if (name == "integrator_gain_per_ns") integrator_gain_per_ns = value;
    else if (name == "pulse_gain_drop_per_v") pulse_gain_drop_per_v = value;
    else if (name == "steady_gain_per_ns") steady_gain_per_ns = value;
    else if (name == "edge_loss_per_window") edge_loss_per_window = value;
    else if (name == "dc_gain_v_per_v") dc_gain_v_per_v = value;
    else if (name == "dc_gain_drop_per_v2") dc_gain_drop_per_v2 = value;
    else if (name == "leak_per_ns") leak_per_ns = value;
    else if (name == "ota_offset_mv") ota_offset_mv = value;
    else if (name == "dac_mv_per_ua") dac_mv_per_ua = value;
    else return 0;
    return 1;
  endfunction

  task automatic read_parameters(string path);
    int file;
    int line_number = 0;
    int fields;
    int code;
    int half_bit;
    int named = 0;
    int dac_entries = 0;
    bit dac_seen [0:63][0:1];
    string line;
    string name;
    string extra;
    string seen [$];
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "corr_model: cannot open parameter file %s", path);
    foreach (dac_seen[i, j]) dac_seen[i][j] = 0;

    while ($fgets(line, file)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s", name) != 1) continue;

      if (name == "dac_ua") begin
        fields = $sscanf(line, "%s %d %d %f %s", name, code, half_bit, value, extra);
        if (fields != 4 || code < 0 || code > 63 || half_bit < 0 || half_bit > 1)
          $fatal(1, "corr_model: %s line %0d is not 'dac_ua CODE HALF VALUE': %s", path, line_number, line);
        if (dac_seen[code][half_bit])
          $fatal(1, "corr_model: %s line %0d repeats dac_ua %0d %0d", path, line_number, code, half_bit);
        dac_seen[code][half_bit] = 1;
        dac_ua[code][half_bit] = value;
        dac_entries++;
        continue;
      end

      fields = $sscanf(line, "%s %f %s", name, value, extra);
      if (fields != 2)
        $fatal(1, "corr_model: %s line %0d is not 'name value': %s", path, line_number, line);
      foreach (seen[i])
        if (seen[i] == name) $fatal(1, "corr_model: %s line %0d repeats %s", path, line_number, name);
      if (!assign_parameter(name, value))
        $fatal(1, "corr_model: %s line %0d names an unknown parameter %s", path, line_number, name);
      seen.push_back(name);
      named++;
    end
    $fclose(file);

    if (named != NAMES)
      $fatal(1, "corr_model: %s gives %0d of the %0d parameters", path, named, NAMES);
    if (dac_entries != 128)
      $fatal(1, "corr_model: %s gives %0d of the 128 dac_ua entries", path, dac_entries);
    if (product_sigma_ns <= 0.0 || correlation_sigma_ns <= 0.0 || dc_gain_v_per_v <= 0.0)
      $fatal(1, "corr_model: %s has a width or gain that is not positive", path);
  endtask

  initial begin
    string path;
    out_mv = 0.0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "corr_model: no +model_params=PATH");
    read_parameters(path);
    ready = 1;
  end

  // multiplier

  function automatic real echo_share(real mvpp);
    return mvpp / reference_echo_mvpp
      * $sqrt((1.0 + echo_compression_per_vpp2 * (reference_echo_mvpp * 1e-3) ** 2)
            / (1.0 + echo_compression_per_vpp2 * (mvpp * 1e-3) ** 2));
  endfunction

  function automatic real replica_share(real mvpp);
    return $tanh(mvpp / replica_knee_mvpp) / $tanh(reference_replica_mvpp / replica_knee_mvpp);
  endfunction

  function automatic real correlation(real delay);
    return $exp(-(delay ** 2) / (2.0 * correlation_sigma_ns ** 2)) * $cos(2.0 * PI * carrier_ghz * delay);
  endfunction

  function automatic real product_mvns(real echo, real replica, real delay);
    return conversion_mvns * echo_share(echo) * replica_share(replica) * correlation(delay)
      + offset_mvns * (replica / reference_replica_mvpp) ** 2;
  endfunction

  // Abramowitz and Stegun 7.1.26, within 1.5e-7
  function automatic real erf(real x);
    real t;
    real y;
    t = 1.0 / (1.0 + 0.3275911 * (x < 0.0 ? -x : x));
    y = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741 + t * (-1.453152027 + t * 1.061405429))))
      * $exp(-x * x);
    return x < 0.0 ? -y : y;
  endfunction

  function automatic real share_between(real centre, real from, real to);
    real scale;
    scale = 1.0 / ($sqrt(2.0) * product_sigma_ns);
    return 0.5 * (erf((to - centre) * scale) - erf((from - centre) * scale));
  endfunction

  // a product more than six widths behind is gone from the multiplier output
  task automatic drop_old_products();
    int kept;
    kept = 0;
    for (int i = 0; i < products; i++)
      if (product_centre[i] > $realtime - 6.0 * product_sigma_ns) begin
        product_centre[kept] = product_centre[i];
        product_area[kept] = product_area[i];
        kept++;
      end
    products = kept;
  endtask

  always @(posedge pulse) begin
    drop_old_products();
    if (products == QUEUE) $fatal(1, "corr_model: more than %0d pulses without a window", QUEUE);
    product_centre[products] = $realtime + product_delay_ns + delay_ns / 2.0;
    product_area[products] = product_mvns(echo_mvpp, replica_mvpp, delay_ns);
    products++;
  end

  // integrator

  function automatic real dc_input_mv();
    return dac_mv_per_ua * dac_ua[trim][half] + mult_offset_mv;
  endfunction

  // the summing node follows the output through the ota's gain, which moves with the swing
  function automatic real summing_mv(real level);
    return level / dc_gain_v_per_v * (1.0 + dc_gain_drop_per_v2 * (level * 1e-3) ** 2) + ota_offset_mv;
  endfunction

  // droop while the input is steered away. holding is kept by the edges and not read from the
  // pins, because the ticker and an edge can fall in the same time step.
  task automatic settle();
    if (holding) out_mv = out_mv * $exp(-leak_per_ns * ($realtime - settled_at));
    settled_at = $realtime;
  endtask

  function automatic real swing_share(real drop_per_v);
    real share;
    share = 1.0 - drop_per_v * (out_mv < 0.0 ? -out_mv : out_mv) * 1e-3;
    return share > 0.0 ? share : 0.0;
  endfunction

  // the window edges kick the summing nodes' common mode, and each window loses a share of the
  // output beyond what the ota's gain alone takes
  task automatic close_window();
    real pulse_area;
    real steady_area;
    real span;
    int kept;
    span = $realtime - window_start;
    steady_area = (dc_input_mv() - summing_mv(out_mv)) * span;
    pulse_area = 0.0;
    kept = 0;
    for (int i = 0; i < products; i++) begin
      pulse_area += product_area[i] * share_between(product_centre[i], window_start, $realtime);
      if (product_centre[i] > $realtime) begin
        product_centre[kept] = product_centre[i];
        product_area[kept] = product_area[i];
        kept++;
      end
    end
    products = kept;
    out_mv = out_mv * (1.0 - edge_loss_per_window)
      + integrator_gain_per_ns * swing_share(pulse_gain_drop_per_v) * pulse_area
      + steady_gain_per_ns * steady_area;
  endtask

  always @(posedge win) begin
    settle();
    holding = 0;
    drop_old_products();
    window_start = $realtime;
  end

  always @(negedge win) begin
    if (!dump) close_window();
    settled_at = $realtime;
    holding = !dump;
  end

  always @(posedge dump) begin
    out_mv = 0.0;
    holding = 0;
  end

  always @(negedge dump) begin
    out_mv = 0.0;
    window_start = $realtime;
    settled_at = $realtime;
    holding = !win;
  end

  // the output is brought up to date every 0.1 ns between edges
  always #0.1 if (ready) settle();

endmodule
