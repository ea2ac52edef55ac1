`timescale 1ns / 1ps

module trim_search_reset_tb;

  localparam real Period = 25000.0;
  localparam int Watches = 2;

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

  wire [8:0] outputs = {code, trim_mode, strobe, check_high, trim_error};
  string names[9] = '{"trim_error", "check_high", "strobe", "trim_mode", "code[0]", "code[1]", "code[2]",
                      "code[3]", "code[4]"};

  // output bits seen unknown or floating in each watch, from its reset on
  logic [8:0] unknown_seen[Watches];
  int watch = -1;
  string watch_names[Watches] = '{"power-up", "reset during a search"};

  task automatic look(input string when);
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !unknown_seen[watch][bit_index]) begin
        unknown_seen[watch][bit_index] = 1'b1;
        $display("miss: %s: %s is %b %s", watch_names[watch], names[bit_index], outputs[bit_index], when);
      end
    end
  endtask

  // every microsecond while a watch runs, and 1 ps after each output change, once the
  // zero-delay updates of that time step have all landed
  always begin
    #1000;
    if (watch >= 0) look($sformatf("at %0.3f us", $realtime / 1000.0));
  end

  always @(outputs) begin
    #0.001;
    if (watch >= 0) look($sformatf("at %0.6f us", $realtime / 1000.0));
  end

  int unknown_outputs;

  initial begin
    for (int index = 0; index < Watches; index++) unknown_seen[index] = '0;

    // Power-up: the tester's inputs, the stored code and the comparator's latch are unknown,
    // code_select is held low, and reset_n falls out of its unknown state with no clock edge.
    path.start(1'bx);
    code_select = 1'b0;
    code_in     = 5'bx;
    trim_clk    = 1'bx;
    trim_start  = 1'bx;
    reset_n     = 1'bx;
    #1 reset_n = 1'b0;
    watch = 0;
    #1 look("1 ns after reset_n fell");
    #4998 trim_clk = 1'b0;
    trim_start = 1'b0;
    #10000 reset_n = 1'b1;
    #1 look("1 ns after reset_n rose, no clock edge yet");
    #9999 look("10 us after reset_n rose, no clock edge yet");

    // a search, reset_n low in the fourth period while the comparator is strobed
    watch = -1;
    trim_start = 1'b1;
    #5000;
    for (int half = 0; half < 7; half++) begin
      trim_clk = (half % 2 == 0);
      #(Period / 2.0);
    end
    #(Period / 4.0) reset_n = 1'b0;
    watch = 1;
    #1 look("1 ns after reset_n fell during the search");
    #(Period / 4.0 - 1.0) trim_clk = 1'b0;
    #(Period) reset_n = 1'b1;
    #1 look("1 ns after reset_n rose, no clock edge yet");

    // and a whole search after it
    for (int half = 0; half < 16; half++) begin
      trim_clk = (half % 2 == 0);
      #(Period / 2.0);
    end
    look("after a whole search");

    unknown_outputs = 0;
    for (int index = 0; index < Watches; index++)
      for (int bit_index = 0; bit_index < 9; bit_index++) unknown_outputs += unknown_seen[index][bit_index];
    $display("reset test: code %0d, trim_error %b after the search that followed", code, trim_error);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
