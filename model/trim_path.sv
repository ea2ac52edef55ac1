`timescale 1ns / 1ps

module trim_path (
    input  logic [4:0] code,
    input  logic       trim_mode,
    input  logic       check_high,
    input  logic       strobe,
    output logic       decision
);

  localparam int Connected = 0;
  localparam int Open = 1;
  localparam int Shorted = 2;

  // part
  real unit_current;
  real range_gain;
  real fixed_units;
  real bit_weight[0:4];
  real spare_weight;

  // tester
  real tester_resistance;
  real tester_capacitance;
  real test_ref;
  real supply;
  int  pin;

  // comparator
  real offset;
  real decide_delay;

  // test_sense, first order from the level at the last change of its current
  real sense_start;
  real sense_since;
  real sense_current_now;

  initial begin
    unit_current       = 2.0e-6 / 42.0;
    range_gain         = 1.0;
    fixed_units        = 30.0;
    bit_weight[0]      = 1.0;
    bit_weight[1]      = 2.0;
    bit_weight[2]      = 4.0;
    bit_weight[3]      = 8.0;
    bit_weight[4]      = 16.0;
    spare_weight       = 1.0;
    tester_resistance  = 250.0e3;
    tester_capacitance = 5.0e-12;
    test_ref           = 0.5;
    supply             = 3.3;
    pin                = Connected;
    offset             = 0.0;
    decide_delay       = 10.0;
    sense_start        = 0.0;
    sense_since        = 0.0;
    sense_current_now  = 0.0;
    decision           = 1'b0;
  end

  // I = G Iu (30 + code), each binary unit with its own weight, the spare unit under check_high.
  // At range 01 the vbias diode has the sink's four fingers, so G is 1.
  function automatic real sink_current(input logic [4:0] trial, input logic high);
    real units;
    units = fixed_units;
    for (int k = 0; k < 5; k++) if (trial[k]) units = units + bit_weight[k];
    if (high) units = units + spare_weight;
    return range_gain * unit_current * units;
  endfunction

  // the trim path copies the sink current less half a nominal unit
  function automatic real sense_current(input logic [4:0] trial, input logic high, input logic on);
    if (!on) return 0.0;
    return sink_current(trial, high) - unit_current / 2.0;
  endfunction

  function automatic real tau();
    return tester_resistance * tester_capacitance;
  endfunction

  // v(t) = I R + (v0 - I R) exp(-t / R C), clipped at the supply
  function automatic real sense_at(input real now);
    real elapsed;
    real settled;
    real level;
    elapsed = (now - sense_since) * 1.0e-9;
    case (pin)
      Shorted: level = 0.0;
      Open:    level = sense_start + sense_current_now * elapsed / tester_capacitance;
      default: begin
        settled = sense_current_now * tester_resistance;
        level   = settled + (sense_start - settled) * $exp(-elapsed / tau());
      end
    endcase
    if (level > supply) level = supply;
    if (level < 0.0) level = 0.0;
    return level;
  endfunction

  // power-up of the tester's pin and the comparator's latch
  task automatic start(input logic latch_state);
    sense_start       = 0.0;
    sense_since       = $realtime;
    sense_current_now = sense_current(code, check_high, trim_mode);
    decision          = latch_state;
  endtask

  always @(code or trim_mode or check_high) begin
    sense_start       = sense_at($realtime);
    sense_since       = $realtime;
    sense_current_now = sense_current(code, check_high, trim_mode);
  end

  // The StrongARM resolves a set time after the strobe rises. It resets if the strobe falls
  // first, and the latch then keeps the old decision.
  always @(posedge strobe) begin
    #(decide_delay);
    if (strobe === 1'b1) decision = sense_at($realtime) > test_ref + offset;
  end

endmodule
