# Sonrise model

The model in `sonrise.sv` is a real-number SystemVerilog description of the pump, its skip-mode
regulation and the output node, run in Verilator. It works cycle by cycle on the 10 MHz clock.
The comparator is sampled on the falling edge of clk, and the cycle that follows (phi1 then phi2)
is issued whole or skipped whole. The first two cycles that start after en rises are skipped, and
reg_en = 0 issues every cycle.

Each issued cycle places the charge (Voc - vout) / (Rout f) on the output node, which holds the
external hold capacitor and the output cell's own capacitor (one pump capacitor C). The load
resistor, the load current and the divider discharge the node continuously, integrated in 1 ns
steps. The comparator watches vout / 10 against its two trip points and changes its output one
decision delay after a crossing.

## Pump law

With N = 3 pumped cells, Vphi = VBAT and switches that conduct for a time T in each half period:

    Voc  = VBAT + N VBAT C / (C + Cp)
    Rout = N / (f C) coth(T / (Ron C))

The coth term follows from the charge balance of one transfer. A charge q moves from one pump
capacitor into the next through one switch, so the loop holds the two capacitors in series (C/2)
and decays with Ron C / 2. With the same decay at both ends of every capacitor, the charge left
unmoved at the end of the window raises the cell's resistance from 1 / (f C) to
coth(T / (Ron C)) / (f C). The plan's form coth(T / (2 Ron C)) is the single capacitor charged from
a stiff source, and it is pessimistic for the chain. At ss_cold the transistors deliver more than
that form allows (its effective Cp comes out negative), while the form above gives Cp of 6 % of C
(12 % at tt, 17 % at ff_hot; the model bench of the sign-off run, with schematic parameters).

## Parameters

Every parameter comes from transistor runs at the bench's corner. A run that cannot obtain one
fails, and the model refuses to start without all of them.

| Parameter | Source |
|---|---|
| Ron | clock generator and pump with regulation off, output held at 6.0 V; the largest main-switch Vds / Id over the body of its last transfer (10 to 50 % of the peak current, after the peak) |
| T | the same run; the shortest active window of phi1s, phi2s (low) and sw1 (high) at VBAT / 2 |
| C | four cap_mim_m3_1 35 x 36 um units driven by a 1 V/us ramp in the same run |
| Cp | the Cp that, with the law above, gives the pump current measured at 6.0 V |
| divider | its current at 6.0 V in the same run |
| trip points | divider and comparator, divider top ramped 5.90 to 6.10 V and back at 20 V/ms (2 mV/us at the tap) |
| delay | the longer of the two decisions after a step 3 mV past each trip point |

Cp is an effective value. Besides wiring, well and junction capacitance it carries the charge
lost to reverse conduction at the clock edges, which is several times the capacitive share at tt.

Ron is not read at mid-window. The transfers are over well before then at tt, so Vds is at the
solver's noise, and at ss_cold the boosted gate of cell 2 sags late in the window, so its Vds / Id
climbs from about 0.9 to 2.7 kOhm across the window.

## Benches

| Bench | Runs | Figures |
|---|---|---|
| model | switch run, comparator ramp and steps, model from the disabled state at 120 kOhm and 1 nF for 200 us | startup_us and every parameter (model_...) |
| agreement | the same characterisation, the model free-running at 30 uA with 30 pF, the whole circuit for 10 us from the model's output voltage | vout_model_v, vout_transistor_v, error_pct, w2_peak_v, vout_drift_mv, and from the transistor run's last 3 us free_vgs_max, free_vds_max, free_junction_max, free_well_forward_max, free_pdiff_max |

startup_us is the time from en to the last entry into the 5.76 to 6.24 V band, and the output must
still be inside the band at the end of the run. The transistor run in agreement averages vout over
its last 3 us, and vout_drift_mv is that mean less the mean of the 3 us before, as a check that
the run has settled.

## Studies

`make -f models/Makefile studies CORNER=tt` runs the characterisation and then the model for a
load step (no load to 120 kOhm at 150 us), a battery sweep from 2.5 to 3.6 V over 1 ms at full load,
and the ripple and its strongest tone with no load and at full load. They print their figures and
are not part of CI.

## Hazards

- Under uic the clock generator can stall in its first picoseconds, so every transistor run
  starts from an operating point with en low, which resets the clock generator's flip-flops.
- reg_en is driven through 1 kOhm. Driven directly by a source, the first time step failed on
  that source's branch at ss_cold.
