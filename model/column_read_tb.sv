`timescale 1ns / 1ps

module column_read_tb;

  logic sel = 0, shs = 0, shr = 0;
  real vg;
  real line, follower, sink, held_signal, held_reset, row_energy;

  column_read dut (
      .sel(sel), .shs(shs), .shr(shr), .vg(vg), .line(line), .follower(follower), .sink(sink),
      .held_signal(held_signal), .held_reset(held_reset), .row_energy(row_energy)
  );

  // read timing and photodiode levels
  real vg_signal, vg_reset;
  real shs_fall_ns, rst_rise_ns, shr_rise_ns, shr_fall_ns, sel_fall_ns;
  string wave_path;
  int wave;
  real line_signal;

  function automatic real required(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "no +%s=VALUE", name);
    return value;
  endfunction

  initial begin
    vg_signal   = required("vg_signal");
    vg_reset    = required("vg_reset");
    shs_fall_ns = required("shs_fall_ns");
    rst_rise_ns = required("rst_rise_ns");
    shr_rise_ns = required("shr_rise_ns");
    shr_fall_ns = required("shr_fall_ns");
    sel_fall_ns = required("sel_fall_ns");
    wave = 0;
    if ($value$plusargs("wave=%s", wave_path)) wave = $fopen(wave_path, "w");
    vg = vg_signal;

    // one row: signal sample, soft reset, reset sample
    #1;
    sel = 1;
    shs = 1;
    #(shs_fall_ns);
    line_signal = line;
    shs = 0;
    #(rst_rise_ns - shs_fall_ns);
    vg = vg_reset;
    #(shr_rise_ns - rst_rise_ns);
    shr = 1;
    #(shr_fall_ns - shr_rise_ns);
    shr = 0;
    #(sel_fall_ns - shr_fall_ns);
    sel = 0;
    #1;
    $display("line_signal_v = %.9f", line_signal);
    $display("held_signal_v = %.9f", held_signal);
    $display("held_reset_v = %.9f", held_reset);
    $display("row_energy_j = %.6e", row_energy);
    if (wave) $fclose(wave);
    $finish;
  end

  // the line through the signal sample, from sel rising
  always @(dut.stepped)
    if (wave && shs) $fdisplay(wave, "%.6e %.9f %.6e %.6e %.6e", $realtime - 1.0, line, follower, sink, dut.change);

endmodule
