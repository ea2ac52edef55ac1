`timescale 1ns / 1ps

module column_read (
    input  logic sel,
    input  logic shs,
    input  logic shr,
    input  real  vg,
    output real  line,
    output real  follower,
    output real  sink,
    output real  held_signal,
    output real  held_reset,
    output real  row_energy
);

  localparam int TABLE_SIZE = 512;
  localparam int NEWTON_STEPS = 40;
  localparam int BISECTION_STEPS = 80;

  // follower and select device
  real specific, vt0, slope, resistance, ut;

  // sink device and its gate node
  real sink_specific, sink_vt0, sink_slope, vbias, gate_tau;

  // supply, rest level of the line after the gate pulse, time step
  real vdd, line_start, step_ns;

  // tables against the line level
  localparam int SINK = 0, CAPACITANCE = 1, COUPLING = 2, BOOTSTRAP = 3, SIGNAL = 4, RESET = 5;
  localparam int TABLES = 6;
  real table_level[TABLES][TABLE_SIZE];
  real table_value[TABLES][TABLE_SIZE];
  int  table_count[TABLES];

  real source, gate, settled, capacitance, step, change, supply_charge;
  event stepped;

  function automatic real softplus(input real x);
    if (x > 30.0) return x;
    if (x < -60.0) return $exp(x);
    return $ln(1.0 + $exp(x));
  endfunction

  function automatic real logistic(input real x);
    if (x < -60.0) return $exp(x);
    return 1.0 / (1.0 + $exp(-x));
  endfunction

  // EKV forward current of a saturated NMOS, voltages to the bulk
  function automatic real ekv(input real is, input real vt, input real n, input real vgate, input real vs);
    real root;
    root = softplus(((vgate - vt) / n - vs) / (2.0 * ut));
    return is * root * root;
  endfunction

  // the follower's source conductance, -dIf/dvs
  function automatic real follower_gms(input real vgate, input real vs);
    real x;
    x = ((vgate - vt0) / slope - vs) / (2.0 * ut);
    return specific * softplus(x) * logistic(x) / ut;
  endfunction

  // the source behind the select device: vs = v + If(vs) R, by Newton's method
  function automatic real source_level(input real vgate, input real v, input real guess);
    real vs, residual;
    vs = (guess > v) ? guess : v;
    for (int k = 0; k < NEWTON_STEPS; k++) begin
      residual = vs - v - ekv(specific, vt0, slope, vgate, vs) * resistance;
      if (residual < 1e-12 && residual > -1e-12) break;
      vs = vs - residual / (1.0 + resistance * follower_gms(vgate, vs));
    end
    return vs;
  endfunction

  // linear between points of a table on an even grid, held at its ends
  function automatic real lookup(input int curve, input real x);
    int k, count;
    real first, spacing, position;
    count = table_count[curve];
    first = table_level[curve][0];
    spacing = (table_level[curve][count-1] - first) / (count - 1);
    position = (x - first) / spacing;
    if (position <= 0.0) return table_value[curve][0];
    if (position >= count - 1) return table_value[curve][count-1];
    k = $rtoi(position);
    return table_value[curve][k] + (table_value[curve][k+1] - table_value[curve][k]) * (position - k);
  endfunction

  // sink current at the line level with its gate moved by delta from vbias
  function automatic real sink_current(input real v, input real delta);
    return lookup(SINK, v) * ekv(sink_specific, sink_vt0, sink_slope, vbias + delta, 0.0)
        / ekv(sink_specific, sink_vt0, sink_slope, vbias, 0.0);
  endfunction

  // settled line: If(Vg, vs(v)) = Ib(v), by bisection
  function automatic real settled_level(input real vgate);
    real low, high, middle, vs;
    low = 0.0;
    high = vgate;
    for (int k = 0; k < BISECTION_STEPS; k++) begin
      middle = 0.5 * (low + high);
      vs = source_level(vgate, middle, middle);
      if (ekv(specific, vt0, slope, vgate, vs) > lookup(SINK, middle)) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  task automatic load(input string path);
    int file, curve;
    string key;
    real first, second;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no model parameters in %s", path);
    for (int k = 0; k < TABLES; k++) table_count[k] = 0;
    while ($fscanf(file, "%s", key) == 1) begin
      if ($fscanf(file, "%f", first) != 1) $fatal(1, "no value for %s in %s", key, path);
      curve = -1;
      if (key == "specific") specific = first;
      else if (key == "vt0") vt0 = first;
      else if (key == "slope") slope = first;
      else if (key == "resistance") resistance = first;
      else if (key == "ut") ut = first;
      else if (key == "sink_specific") sink_specific = first;
      else if (key == "sink_vt0") sink_vt0 = first;
      else if (key == "sink_slope") sink_slope = first;
      else if (key == "vbias") vbias = first;
      else if (key == "gate_tau") gate_tau = first;
      else if (key == "vdd") vdd = first;
      else if (key == "line_start") line_start = first;
      else if (key == "step_ns") step_ns = first;
      else if (key == "sink") curve = SINK;
      else if (key == "capacitance") curve = CAPACITANCE;
      else if (key == "coupling") curve = COUPLING;
      else if (key == "bootstrap") curve = BOOTSTRAP;
      else if (key == "signal") curve = SIGNAL;
      else if (key == "reset") curve = RESET;
      else $fatal(1, "unknown model parameter %s in %s", key, path);
      if (curve >= 0) begin
        if ($fscanf(file, "%f", second) != 1) $fatal(1, "no table value for %s in %s", key, path);
        if (table_count[curve] >= TABLE_SIZE) $fatal(1, "table %s in %s is too long", key, path);
        table_level[curve][table_count[curve]] = first;
        table_value[curve][table_count[curve]] = second;
        table_count[curve]++;
      end
    end
    $fclose(file);
    for (int k = 0; k < TABLES; k++) begin
      if (table_count[k] < 2) $fatal(1, "a table in %s has fewer than two points", path);
      for (int point = 1; point < table_count[k]; point++) begin
        second = table_level[k][point] - table_level[k][0] - point * (table_level[k][1] - table_level[k][0]);
        if (second > 1e-6 || second < -1e-6 || table_level[k][1] <= table_level[k][0])
          $fatal(1, "a table in %s is not on an even rising grid", path);
      end
    end
    if (step_ns <= 0.0 || slope <= 0.0 || specific <= 0.0 || ut <= 0.0 || sink_slope <= 0.0
        || sink_specific <= 0.0 || gate_tau <= 0.0)
      $fatal(1, "a model parameter in %s is out of range", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params=FILE");
    load(path);
    line = line_start;
    source = line_start;
    follower = 0.0;
    sink = 0.0;
    change = 0.0;
    supply_charge = 0.0;
    row_energy = 0.0;
  end

  // The photodiode floats during the read and follows the line through the follower's gate
  // capacitance, so vg is its level once the line has settled and the gate moves by
  // Vgate = vg + B(v) - B(settled), with B the integral of the photodiode's share of a line step.
  always @(vg) settled = settled_level(vg);

  // bit line while the row is selected: C(v) dv/dt = If - Ib(v, vbias + change),
  // and the sink gate, coupled to the line, relaxes: d(change) = k(v) dv - change dt / tau
  always @(posedge sel) begin
    supply_charge = 0.0;
    change = 0.0;
    settled = settled_level(vg);
    while (sel) begin
      gate = vg + lookup(BOOTSTRAP, line) - lookup(BOOTSTRAP, settled);
      source = source_level(gate, line, source);
      follower = ekv(specific, vt0, slope, gate, source);
      sink = sink_current(line, change);
      capacitance = lookup(CAPACITANCE, line);
      -> stepped;
      #(step_ns);
      step = step_ns * 1e-9;
      line = line + step * (follower - sink) / capacitance;
      change = change + lookup(COUPLING, line) * step * (follower - sink) / capacitance
          - step * change / gate_tau;
      supply_charge = supply_charge + step * follower;
    end
  end

  // The energy of a row is vdd times the charge that the follower draws while sel is high: the
  // line's charge and the sink current. The bias, the buffers and the gate pulse are not counted.
  // The gate pulse after sel falls returns the line to its rest level before the next read.
  always @(negedge sel) begin
    row_energy = vdd * supply_charge;
    follower = 0.0;
    line = line_start;
    source = line_start;
    change = 0.0;
  end

  // held outputs through the sampler's followers
  always @(negedge shs) held_signal = lookup(SIGNAL, line);
  always @(negedge shr) held_reset = lookup(RESET, line);

endmodule
