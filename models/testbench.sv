// Stimulus and measurements around the Sonrise model, set from plusargs.

`timescale 1ns / 1ps

module testbench;

  localparam real BandLow = 5.76;
  localparam real BandHigh = 6.24;
  localparam real HalfPeriod = 50.0;

  logic clk = 0;
  logic en = 0;
  logic reg_en;
  real vbat, rload, iload, chold;
  real vout;
  logic cmp, issue;

  sonrise dut (.*);

  function automatic real argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "testbench: no +%s", name);
    return value;
  endfunction

  // RUN SETTINGS
  real vbat_start, vbat_stop;   // V, linear supply sweep over the run
  real enable_time, stop_time;  // ns
  real average_time;            // ns, window at the end of the run
  real load_step_time;          // ns, negative for none
  real rload_step, iload_step;
  real trace_interval;          // ns, zero for no trace
  string trace_path;
  int trace_file;

  initial begin
    vbat_start     = argument("vbat_v");
    vbat_stop      = $test$plusargs("vbat_stop_v") ? argument("vbat_stop_v") : vbat_start;
    reg_en         = argument("reg_en") != 0.0;
    rload          = argument("rload_ohm");
    iload          = argument("iload_ua") * 1e-6;
    chold          = argument("chold_pf") * 1e-12;
    enable_time    = argument("enable_ns");
    stop_time      = argument("stop_ns");
    average_time   = argument("average_ns");
    load_step_time = $test$plusargs("step_ns") ? argument("step_ns") : -1.0;
    rload_step     = load_step_time >= 0 ? argument("step_rload_ohm") : rload;
    iload_step     = load_step_time >= 0 ? argument("step_iload_ua") * 1e-6 : iload;
    trace_interval = $test$plusargs("trace_ns") ? argument("trace_ns") : 0.0;
    vbat = vbat_start;
    if ($test$plusargs("vout_v")) dut.vout = argument("vout_v");
    if (trace_interval > 0) begin
      if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "testbench: no +trace");
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "testbench: cannot open %s", trace_path);
      $fdisplay(trace_file, "time_ns vbat_v vout_v cmp issue");
    end
  end

  // CLOCK, ENABLE AND LOAD
  always #(HalfPeriod) clk = ~clk;

  initial begin
    #(enable_time);
    en = 1;
  end

  initial begin
    if (load_step_time >= 0) begin
      #(load_step_time);
      rload = rload_step;
      iload = iload_step;
    end
  end

  always #(10.0) vbat = vbat_start + (vbat_stop - vbat_start) * $realtime / stop_time;

  // TRACE
  initial begin
    #(0.5);
    if (trace_interval > 0)
      forever begin
        $fdisplay(trace_file, "%.1f %.5f %.6f %0d %0d", $realtime, vbat, vout, cmp, issue);
        #(trace_interval);
      end
  end

  // MEASUREMENTS
  real entered;                 // ns, last entry into the output band
  logic in_band;
  real total, lowest, highest;
  int samples, cycles, issued;

  initial begin
    entered = -1.0;
    in_band = 0;
    total = 0.0;
    samples = 0;
    lowest = 1e9;
    highest = -1e9;
    cycles = 0;
    issued = 0;
  end

  always #(1.0) begin
    if (en && vout >= BandLow && vout <= BandHigh) begin
      if (!in_band) entered = $realtime;
      in_band = 1;
    end else begin
      in_band = 0;
    end
    if ($realtime > stop_time - average_time) begin
      total = total + vout;
      samples = samples + 1;
      if (vout < lowest) lowest = vout;
      if (vout > highest) highest = vout;
    end
  end

  always @(negedge clk)
    if ($realtime > stop_time - average_time) begin
      cycles = cycles + 1;
      if (issue) issued = issued + 1;
    end

  initial begin
    #(stop_time);
    if (samples == 0) $fatal(1, "testbench: empty averaging window");
    $display("vout_mean_v = %.6f", total / samples);
    $display("vout_min_v = %.6f", lowest);
    $display("vout_max_v = %.6f", highest);
    $display("issued_pct = %.3f", 100.0 * issued / cycles);
    $display("voc_v = %.6f", dut.voc);
    $display("rout_kohm = %.6f", dut.rout * 1e-3);
    if (in_band) $display("startup_us = %.4f", (entered - enable_time) * 1e-3);
    if (trace_interval > 0) $fclose(trace_file);
    $finish;
  end

endmodule
