// Real-number model of the Sonrise charge pump with skip-mode regulation.

`timescale 1ns / 1ps

module sonrise (
  input  logic clk,
  input  logic en,
  input  logic reg_en,
  input  real  vbat,     // V
  input  real  rload,    // Ohm
  input  real  iload,    // A
  input  real  chold,    // F, external hold capacitor
  output real  vout,
  output logic cmp,
  output logic issue
);

  localparam int  Stages = 3;
  localparam int  SkippedCycles = 2;
  localparam real Step = 1.0;           // ns, output integration step
  localparam real Ratio = 0.1;          // divider tap

  // CORNER PARAMETERS
  real ron;          // Ohm, worst main switch
  real cpump;        // F, pump capacitor of one cell
  real cparasitic;   // F, effective parasitic of one cell
  real on_time;      // ns, switch conduction per half period
  real rdivider;     // Ohm
  real trip_low;     // V at the tap, pumping starts below
  real trip_high;    // V at the tap, pumping stops above
  real delay;        // ns, comparator decision

  function automatic real argument(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "sonrise: no +%s", name);
    return value;
  endfunction

  initial begin
    ron        = argument("ron_ohm");
    cpump      = argument("cpump_pf") * 1e-12;
    cparasitic = argument("cparasitic_pf") * 1e-12;
    on_time    = argument("on_time_ns");
    rdivider   = argument("rdivider_mohm") * 1e6;
    trip_low   = argument("trip_low_v");
    trip_high  = argument("trip_high_v");
    delay      = argument("delay_ns");
    if (ron <= 0 || cpump <= 0 || cparasitic < 0 || on_time <= 0 || rdivider <= 0 || delay < 0)
      $fatal(1, "sonrise: parameter out of range");
    if (trip_high <= trip_low) $fatal(1, "sonrise: trip points out of order");
  end

  // PUMP LAW
  // Each transfer couples two pump capacitors through one switch, so its time constant is
  // Ron C / 2 and the coth argument is T / (Ron C).
  real period;                          // ns, from the clock itself
  real last_rise;
  real voc, rout;

  function automatic real coth(input real x);
    return (1.0 + $exp(-2.0 * x)) / (1.0 - $exp(-2.0 * x));
  endfunction

  always_comb begin
    voc  = vbat + Stages * vbat * cpump / (cpump + cparasitic);
    rout = Stages * period * 1e-9 / cpump * coth(on_time * 1e-9 / (ron * cpump));
  end

  // DECISION FLIP-FLOP
  // The comparator is sampled on the falling edge of clk and the cycle starts on the next
  // rising edge. The first two cycles that start with en high are skipped.
  logic sampled;
  int started;

  initial begin
    sampled = 0;
    started = 0;
    issue = 0;
    period = 100.0;
    last_rise = -1.0;
  end

  always @(negedge clk) sampled = en && (!reg_en || cmp);

  // CHARGE PER CYCLE
  // The whole cycle's charge is placed on the output at the start of phi1, when the output
  // switch conducts. The Rout law is an average over the cycle, so this only shapes the ripple.
  always @(posedge clk) begin
    if (last_rise >= 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
    issue = 0;
    if (!en) begin
      started = 0;
    end else if (started < SkippedCycles) begin
      started = started + 1;
    end else begin
      issue = sampled;
    end
    if (issue) vout = vout + (voc - vout) * period * 1e-9 / rout / (chold + cpump);
  end

  // OUTPUT NODE AND COMPARATOR
  real conductance, target, decay;
  logic decision, pending;
  real due;

  initial begin
    vout = 0.0;
    cmp = 0;
    decision = 0;
    pending = 0;
    due = 0.0;
  end

  always begin
    #(Step);
    conductance = 1.0 / rload + 1.0 / rdivider;
    target = -iload / conductance;
    decay = $exp(-Step * 1e-9 * conductance / (chold + cpump));
    vout = target + (vout - target) * decay;

    if (!en) begin
      decision = 0;
      pending = 0;
      cmp = 0;
    end else begin
      if (vout * Ratio < trip_low && !decision) begin
        decision = 1;
        due = $realtime + delay;
      end else if (vout * Ratio > trip_high && decision) begin
        decision = 0;
        due = $realtime + delay;
      end
      if (decision != cmp && $realtime >= due) cmp = decision;
    end
  end

endmodule
