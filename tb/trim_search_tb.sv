`timescale 1ns / 1ps

module trim_search_tb;

  // tester's sequence (ns)
  localparam real Period = 25000.0;
  localparam real ResetRelease = 15000.0;
  localparam real StartRise = 20000.0;
  localparam real FirstClock = 25000.0;
  localparam real CaptureAfterFall = 2500.0;

  localparam real Target = 2.0e-6;
  localparam real TypicalUnit = 2.0e-6 / 42.0;
  localparam int NominalCode = 12;

  // DAC units match to 3% sigma each, and the cases sit at four sigma
  localparam real UnitSigma = 0.03;
  localparam real Sigmas = 4.0;

  localparam int Connected = 0;
  localparam int Open = 1;
  localparam int Shorted = 2;

  logic       trim_clk;
  logic       reset_n;
  logic       trim_start;
  logic       code_select;
  logic [4:0] code_in;
  logic       decision;
  logic [4:0] code;
  logic       trim_mode;
  logic       strobe;
  logic       check_high;
  logic       trim_error;

  trim_search dut (
      .trim_clk   (trim_clk),
      .reset_n    (reset_n),
      .trim_start (trim_start),
      .decision   (decision),
      .code_select(code_select),
      .code_in    (code_in),
      .code       (code),
      .trim_mode  (trim_mode),
      .strobe     (strobe),
      .check_high (check_high),
      .trim_error (trim_error)
  );

  trim_path path (
      .code      (code),
      .trim_mode (trim_mode),
      .check_high(check_high),
      .strobe    (strobe),
      .decision  (decision)
  );

  int failures = 0;
  int cases = 0;
  string problems;
  string remarks;

  // strobes and trim path turn-ons of one search
  int strobes = 0;
  int turn_ons = 0;
  always @(posedge strobe) strobes++;
  always @(posedge trim_mode) turn_ons++;

  logic [4:0] found_code;
  logic       found_error;
  logic       mode_at_capture;
  logic       high_at_capture;

  // case bookkeeping
  task automatic begin_case();
    problems = "";
    remarks  = "";
    strobes  = 0;
    turn_ons = 0;
  endtask

  task automatic flag(input string problem);
    if (problems.len() > 0) problems = {problems, "; "};
    problems = {problems, problem};
  endtask

  task automatic remark(input string text);
    if (remarks.len() > 0) remarks = {remarks, "; "};
    remarks = {remarks, text};
  endtask

  task automatic end_case(input string name);
    cases++;
    if (remarks.len() > 0) $display("note: %s: %s", name, remarks);
    if (problems.len() > 0) begin
      failures++;
      $display("miss: %s: %s", name, problems);
    end
  endtask

  // part and tester
  task automatic set_part(input real ratio, input int pattern, input real offset_v, input int pin);
    real deviation;
    path.unit_current = ratio * TypicalUnit;
    path.offset       = offset_v;
    path.pin          = pin;
    for (int k = 0; k < 5; k++) begin
      case (pattern)
        // each bit at four sigma of its own units, all one way
        1: deviation = Sigmas * UnitSigma * $sqrt(2.0 ** k);
        2: deviation = -Sigmas * UnitSigma * $sqrt(2.0 ** k);
        // The MSB step at four sigma, split over the bits as the units' variances share it.
        3: deviation = (k == 4 ? -1.0 : 1.0) * Sigmas * UnitSigma * (2.0 ** k) / $sqrt(31.0);
        4: deviation = (k == 4 ? 1.0 : -1.0) * Sigmas * UnitSigma * (2.0 ** k) / $sqrt(31.0);
        default: deviation = 0.0;
      endcase
      path.bit_weight[k] = (2.0 ** k) + deviation;
    end
    case (pattern)
      1, 3:    path.spare_weight = 1.0 + Sigmas * UnitSigma;
      2, 4:    path.spare_weight = 1.0 - Sigmas * UnitSigma;
      default: path.spare_weight = 1.0;
    endcase
  endtask

  function automatic string pattern_name(input int pattern);
    case (pattern)
      1: return "bits high";
      2: return "bits low";
      3: return "msb step low";
      4: return "msb step high";
      default: return "nominal";
    endcase
  endfunction

  // The tester's sequence: reset, trim_start, eight trim_clk periods, capture 15 us after the
  // eighth rising edge. With cut at 0 or more, reset_n falls a quarter period into that half
  // period instead, the outputs are checked 1 ns later, and the sequence stops there.
  task automatic tester_sequence(input int cut);
    reset_n    = 1'b0;
    trim_start = 1'b0;
    trim_clk   = 1'b0;
    #(ResetRelease) reset_n = 1'b1;
    #(StartRise - ResetRelease) trim_start = 1'b1;
    #(FirstClock - StartRise);
    for (int half = 0; half < 16; half++) begin
      trim_clk = (half % 2 == 0);
      if (half == cut) begin
        #(Period / 4.0) reset_n = 1'b0;
        #1;
        check_reset_values($sformatf("reset in half period %0d", half));
        return;
      end
      if (half == 15) begin
        #(CaptureAfterFall);
        found_code      = code;
        found_error     = trim_error;
        mode_at_capture = trim_mode;
        high_at_capture = check_high;
        trim_start      = 1'b0;
        #(Period / 2.0 - CaptureAfterFall);
      end else begin
        #(Period / 2.0);
      end
    end
  endtask

  task automatic check_reset_values(input string when);
    if (code !== 5'(NominalCode)) flag($sformatf("%s: code %b, not %0d", when, code, NominalCode));
    if (trim_mode !== 1'b0) flag($sformatf("%s: trim_mode %b", when, trim_mode));
    if (strobe !== 1'b0) flag($sformatf("%s: strobe %b", when, strobe));
    if (check_high !== 1'b0) flag($sformatf("%s: check_high %b", when, check_high));
    if (trim_error !== 1'b0) flag($sformatf("%s: trim_error %b", when, trim_error));
  endtask

  // expected result

  // sink current at codes -1 to 32; the virtual code 32 is code 31 with the spare unit
  function automatic real current_at(input int trial);
    if (trial < 0) return path.sink_current(5'd0, 1'b0) + trial * path.range_gain * path.unit_current;
    if (trial > 31) return path.sink_current(5'd31, 1'b1) + (trial - 32) * path.range_gain * path.unit_current;
    return path.sink_current(5'(trial), 1'b0);
  endfunction

  function automatic int nearest_code();
    int  best;
    real distance;
    best = -1;
    for (int trial = 0; trial <= 32; trial++) begin
      distance = current_at(trial) - Target;
      if (distance < 0.0) distance = -distance;
      if (distance < abs_real(current_at(best) - Target)) best = trial;
    end
    return best;
  endfunction

  function automatic real abs_real(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // The comparator sees the sink current less half a nominal unit against its threshold, so
  // with a monotonic DAC a correct search ends at the highest code that it judges not above
  // target, whatever the DAC's mismatch. A code within the pin's residual settling of the
  // threshold may be judged either way.
  function automatic real threshold();
    return (path.test_ref + path.offset) / path.tester_resistance;
  endfunction

  function automatic real margin();
    return path.supply * $exp(-Period / 2.0e9 / path.tau()) / path.tester_resistance + 1.0e-12;
  endfunction

  function automatic real compared(input int trial);
    return current_at(trial) - path.unit_current / 2.0;
  endfunction

  function automatic logic monotonic();
    for (int trial = 0; trial < 32; trial++) if (compared(trial + 1) <= compared(trial)) return 1'b0;
    return 1'b1;
  endfunction

  // result of a correct search and end check, with the compared current moved by shift
  function automatic int judged_code(input real shift);
    int found;
    found = -1;
    for (int trial = 0; trial <= 31; trial++) if (compared(trial) + shift <= threshold()) found = trial;
    if (found == 31 && compared(32) + shift <= threshold()) return 32;
    return found;
  endfunction

  function automatic int clamp_code(input int trial);
    return trial < 0 ? 0 : (trial > 31 ? 31 : trial);
  endfunction

  function automatic logic beyond(input int trial);
    return trial < 0 || trial > 31;
  endfunction

  function automatic logic agrees_with(input int trial);
    return found_code === 5'(clamp_code(trial)) && found_error === beyond(trial);
  endfunction

  function automatic string outcome(input int trial);
    return $sformatf("code %0d error %0d", clamp_code(trial), beyond(trial));
  endfunction

  // checks after a search with the pin connected
  task automatic check_search();
    int    nearest;
    int    low;
    int    high;
    string expected;
    nearest = nearest_code();
    low     = judged_code(margin());
    high    = judged_code(-margin());
    expected = outcome(low);
    if (high != low) expected = {expected, " or ", outcome(high)};
    if (!monotonic()) flag("the case's DAC is not monotonic, so no search result is defined");
    else if (!agrees_with(low) && !agrees_with(high))
      flag($sformatf("expected %s, got code %0d error %b", expected, found_code, found_error));

    // correct for its comparisons, but further than the next code from the nearest
    if (!beyond(nearest) && (int'(found_code) > nearest + 1 || int'(found_code) + 1 < nearest))
      remark($sformatf("code %0d, nearest %0d, sink %+.2f%% from target", found_code, nearest,
                       100.0 * (current_at(found_code) / Target - 1.0)));
    check_sequence_ends();
  endtask

  // one strobe a trial, one more at an end code, the path on once and off at the end
  task automatic check_sequence_ends();
    int expected_strobes;
    expected_strobes = (found_code === 5'd0 || found_code === 5'd31) ? 6 : 5;
    if (strobes != expected_strobes) flag($sformatf("%0d strobes, not %0d", strobes, expected_strobes));
    if (turn_ons != 1) flag($sformatf("trim path turned on %0d times", turn_ons));
    if (mode_at_capture !== 1'b0) flag("trim_mode still high at capture");
    if (high_at_capture !== 1'b0) flag("check_high still high at capture");
  endtask

  // cases

  task automatic search_case(input string name, input real ratio, input int pattern, input logic latch,
                             input real offset_v);
    begin_case();
    set_part(ratio, pattern, offset_v, Connected);
    path.start(latch);
    tester_sequence(-1);
    check_search();
    end_case($sformatf("%s, unit %.3f of typical, %s, latch %0d, offset %+.0f mV", name, ratio,
                       pattern_name(pattern), latch, offset_v * 1.0e3));
  endtask

  task automatic pin_case(input int pin, input real ratio, input logic latch);
    string name;
    begin_case();
    set_part(ratio, 0, 0.0, pin);
    path.start(latch);
    tester_sequence(-1);
    if (pin == Open && found_code !== 5'd0) flag($sformatf("code %0d, not 0", found_code));
    if (pin == Shorted && found_code !== 5'd31) flag($sformatf("code %0d, not 31", found_code));
    if (found_error !== 1'b1) flag($sformatf("trim_error %b, not 1", found_error));
    check_sequence_ends();
    name = pin == Open ? "open pin" : "shorted pin";
    end_case($sformatf("%s, unit %.3f of typical, latch %0d", name, ratio, latch));
  endtask

  // the nearest code at an end or one step beyond it, the target on a code's own current
  task automatic end_case_at(input int trial, input logic latch);
    real ratio;
    logic want_error;
    begin_case();
    ratio = Target / ((30.0 + trial) * TypicalUnit);
    set_part(ratio, 0, 0.0, Connected);
    path.start(latch);
    tester_sequence(-1);
    want_error = beyond(trial);
    if (found_code !== 5'(clamp_code(trial))) flag($sformatf("code %0d, not %0d", found_code, clamp_code(trial)));
    if (found_error !== want_error) flag($sformatf("trim_error %b, not %b", found_error, want_error));
    check_sequence_ends();
    end_case($sformatf("nearest code %0d, unit %.4f of typical, latch %0d", trial, ratio, latch));
  endtask

  // stored code: code follows code_in, and the clock and trim_start do nothing
  task automatic code_select_case();
    logic [4:0] stored[6];
    stored = '{5'd0, 5'd31, 5'd7, 5'd21, 5'd16, 5'd12};
    begin_case();
    set_part(1.3, 0, 0.0, Connected);
    path.start(1'b0);
    code_select = 1'b1;
    code_in     = stored[0];
    tester_sequence(-1);
    if (found_code !== stored[0]) flag($sformatf("code %0d at capture, not code_in %0d", found_code, stored[0]));
    if (found_error !== 1'b0) flag("trim_error rose");
    trim_start = 1'b1;
    for (int index = 0; index < 12; index++) begin
      trim_clk = (index % 2 == 0);
      code_in  = stored[index % 6];
      #1;
      if (code !== code_in) flag($sformatf("code %0d while code_in is %0d", code, code_in));
      if (trim_mode !== 1'b0 || strobe !== 1'b0 || check_high !== 1'b0)
        flag($sformatf("trim_mode %b strobe %b check_high %b with code_select", trim_mode, strobe, check_high));
      #(Period / 2.0 - 1.0);
    end
    trim_start = 1'b0;
    #(Period / 2.0);
    code_select = 1'b0;
    #1;
    if (code !== 5'(NominalCode)) flag($sformatf("search register left at %0d, not %0d", code, NominalCode));
    if (trim_error !== 1'b0) flag("trim_error high after code_select falls");
    if (strobes != 0) flag($sformatf("%0d strobes with code_select", strobes));
    if (turn_ons != 0) flag($sformatf("trim path turned on %0d times with code_select", turn_ons));
    code_in = 5'd0;
    end_case("code_select with code_in");
  endtask

  // reset_n low during a search, then a whole search at the same part
  task automatic reset_case(input int cut, input real ratio, input int pin);
    begin_case();
    set_part(ratio, 0, 0.0, pin);
    path.start(1'b1);
    tester_sequence(cut);
    set_part(ratio, 0, 0.0, Connected);
    strobes  = 0;
    turn_ons = 0;
    tester_sequence(-1);
    check_search();
    end_case($sformatf("reset_n low in half period %0d, unit %.3f of typical%s", cut, ratio,
                       pin == Open ? ", open pin before it" : ""));
  endtask

  // reset_n low after a search that raised trim_error
  task automatic reset_after_error_case();
    begin_case();
    set_part(1.0, 0, 0.0, Open);
    path.start(1'b0);
    tester_sequence(-1);
    if (found_error !== 1'b1) flag("open pin did not raise trim_error");
    reset_n = 1'b0;
    #1;
    check_reset_values("reset after an error");
    set_part(1.0, 0, 0.0, Connected);
    strobes  = 0;
    turn_ons = 0;
    tester_sequence(-1);
    check_search();
    end_case("reset_n low after an open-pin search, then a search at typical");
  endtask

  real ratio;
  real offsets[5] = '{-6.0e-3, -2.0e-3, 0.0, 2.0e-3, 6.0e-3};

  initial begin
    code_select = 1'b0;
    code_in     = 5'd0;
    reset_n     = 1'b0;
    trim_start  = 1'b0;
    trim_clk    = 1'b0;

    // untrimmed unit current at each corner, from the dac bench at code 12
    search_case("typical", 2.010 / 2.0, 0, 1'b0, 0.0);
    search_case("slow_cold", 1.555 / 2.0, 0, 1'b0, 0.0);
    search_case("slow_hot", 2.008 / 2.0, 0, 1'b0, 0.0);
    search_case("fast_hot", 2.555 / 2.0, 0, 1'b0, 0.0);
    search_case("slow_cold mismatch low", 1.462 / 2.0, 0, 1'b1, 0.0);
    search_case("fast_hot mismatch high", 2.617 / 2.0, 0, 1'b1, 0.0);

    // unit current from below the slowest to above the fastest reachable
    for (int pattern = 0; pattern < 5; pattern++)
      for (int point = 0; point <= 160; point++)
        for (int latch = 0; latch < 2; latch++)
          for (int index = 0; index < 5; index++) begin
            ratio = 0.66 + 0.005 * point;
            search_case("sweep", ratio, pattern, 1'(latch), offsets[index]);
          end

    for (int latch = 0; latch < 2; latch++) begin
      pin_case(Open, 1.0, 1'(latch));
      pin_case(Open, 0.71, 1'(latch));
      pin_case(Shorted, 1.0, 1'(latch));
      pin_case(Shorted, 1.30, 1'(latch));
      end_case_at(0, 1'(latch));
      end_case_at(-1, 1'(latch));
      end_case_at(31, 1'(latch));
      end_case_at(32, 1'(latch));
    end

    code_select_case();

    reset_case(3, 1.30, Connected);
    reset_case(6, 0.71, Connected);
    reset_case(12, 0.69, Connected);
    reset_case(13, 0.69, Connected);
    reset_case(7, 1.0, Open);
    reset_after_error_case();

    $display("logic bench: %0d cases, %0d misses", cases, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
