# Sonrise

Sonrise is a regulated charge pump IP on SKY130. It holds 6.0 V at up to 50 uA from a 2.5 to 3.6 V
battery, from -40 to 85 C, for the electrode compliance rail of a wearable nerve stimulator. The pump
is a three-stage Dickson chain whose diodes are pfet_g5v0d10v5 switches. Each switch's n-well is
biased from the capacitor node two cells ahead, and a bias transistor holds each switch off at zero
gate-drain voltage. Two small well cells after the output make the wells of the last two switches. A
5 V static CMOS clock generator makes the four phases from one 10 MHz clock, and a hysteretic
comparator on a res_xhigh_po divider skips whole clock cycles to regulate.

```
            +-----------------+  phi1 phi2 (main)      +----------------------+
 clk  ----->| clock generator |----------------------->| pump chain           |---+--> vout
 en   ----->| 5 V static CMOS |  phi1s phi2s sw1       | 3 pump cells, output |   |
 reg_en --->| one decision    |----------------------->| cell, 2 well cells   |   |
            | per cycle       |                         +----------------------+   |
            +-----------------+                                                    |
                   ^ cmp                                                           |
            +-------------+   div    +-----------------------+                     |
 vref ----->| comparator  |<---------| divider, res_xhigh_po |<--------------------+
            +-------------+          +-----------------------+
```

## Results

Every figure below comes from one `signoff run signoff/sonrise.toml` of this version. The table
is signoff's `spec/table.md` of that run, copied into this file. All transistor figures are from
the schematic netlists with junction areas and estimated wire loads. No layout has been drawn yet,
so none is extracted. The two model rows come from the real-number model in Verilator, with its
parameters taken from block simulations at the same corner.

The whole circuit starts up and regulates at every corner. The output stays within 5.89 to 6.15 V
at 0 and 50 uA, under mismatch too. The supply current with no load is 21 uA at tt, and the
efficiency at 2.5 V and 50 uA is 40 to 43 %. The model settles into the band 18 to 40 us after
enable and agrees with the transistors within 0.8 % with regulation off. The open rows are the well bias (0.9 V forward at ff_hot, 1.1 V
during start-up), gate stress on the bias transistors at high battery, ripple at 50 uA at ss_cold
(127 mV), and the comparator's delay, wake-up and offset. Each is listed with its cause in
`signoff/pending`, and `doc/notes.rst` has the design notes.

![Start-up at the three corners](doc/startup.png)

![Skip-mode regulation at tt](doc/regulation.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after start-up at full load, typical corner alone | at least 5.76, at most 6.24 | 6.0053 | V | tt | 6.0053 | 6.0053 | met on the schematic |
| Output after start-up at full load | at least 5.76, at most 6.24 | 6.0116 | V | ff_hot | 5.9925 | 6.0116 | met on the schematic |
| Lowest output, 0 and 50 uA | at least 5.76 | 5.898 | V | ss_cold rload=120k | 5.898 | 5.992 | met on the schematic |
| Highest output, 0 and 50 uA | at most 6.24 | 6.1533 | V | ff_hot rload=1e12 | 6.0249 | 6.1533 | met on the schematic |
| Lowest output under mismatch, 0 and 50 uA | at least 5.76 | 5.8911 | V | tt rload=120k sample 6 | 5.8911 | 6.0565 | met on the schematic |
| Highest output under mismatch, 0 and 50 uA | at most 6.24 | 6.1096 | V | tt rload=120k sample 1 | 5.9931 | 6.1096 | met on the schematic |
| Output ripple peak to peak, 0 and 50 uA | at most 0.12 | 0.12696 | V | ss_cold rload=120k | 0.048471 | 0.12696 | missed on the schematic |
| Largest switch source or drain above its n-well, regulating | at most 0.3 | 0.92194 | V | ff_hot rload=120k | 0.18977 | 0.92194 | missed on the schematic |
| Largest switch source or drain above its n-well, start-up at full load | at most 0.3 | 1.1233 | V | ff_hot | 1.062 | 1.1233 | missed on the schematic |
| Power efficiency at 2.5 V and 50 uA | at least 30 | 40.463 | % | ff_hot rload=120k vdd=2.5 | 40.463 | 42.667 | met on the schematic |
| Power efficiency at 2.5 V and 50 uA, typical | at least 40 | 41.474 | % | tt rload=120k vdd=2.5 | 41.474 | 41.474 | met on the schematic (stretch) |
| Supply current with no load at 3.0 V, 27 C | at most 40 | 20.856 | uA | tt rload=1e12 | 20.856 | 20.856 | met on the schematic |
| Output current at 6.0 V with regulation off, 2.5 V, slow, -40 C | at least 70 | 106.14 | uA | ss_cold | 106.14 | 106.14 | met on the schematic (stretch) |
| Enable to inside the output band at full load (model) | at most 100 | 39.651 | us | ss_cold | 17.551 | 39.651 | met on the schematic |
| Model against transistors, output voltage, regulation off, 2.5 V, 30 uA | at most 4 | 0.71787 | % | ss_cold vdd=2.5 | 0.45528 | 0.71787 | met on the schematic |
| Peak of the last well cell, free-running at 2.5 V and 30 uA | at most 13.5 | 12.85 | V | ss_cold vdd=2.5 | 12.357 | 12.85 | met on the schematic |
| Change of the transistor output over the last 3 us of the agreement run | at least -20, at most 20 | -10.644 | mV | tt vdd=2.5 | -10.644 | -5.5196 | met on the schematic |
| Largest main-switch on-resistance at mid-window, 45 % clock duty | at most 750 | 1700.1 | Ohm | ss_cold | 262.51 | 1700.1 | missed on the schematic |
| Largest switch terminal above its well, free-running into 6.0 V | at most 0.3 | 0.91559 | V | ff_hot | 0.11429 | 0.91559 | missed on the schematic |
| Largest switch gate drive, free-running into 6.0 V | at most 5.5 | 4.5154 | V | ff_hot | 3.0968 | 4.5154 | met on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, start-up | at most 5.5 | 7.9094 | V | ff_hot | 6.0167 | 7.9094 | missed on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, regulating | at most 5.5 | 7.0926 | V | ff_hot rload=1e12 | 6.3205 | 7.0926 | missed on the schematic |
| Largest drain to source voltage of a 5 V pump device, regulating | at most 10.5 | 7.0797 | V | ff_hot rload=1e12 | 5.3286 | 7.0797 | met on the schematic |
| Largest reverse junction voltage in the pump, regulating | at most 10.5 | 8.0372 | V | ff_hot rload=120k | 6.676 | 8.0372 | met on the schematic |
| Largest reverse junction voltage in the pump, start-up | at most 10.5 | 8.0428 | V | ff_hot | 6.3469 | 8.0428 | met on the schematic |
| Peak of the last well cell, regulating | at most 13.5 | 10.783 | V | ff_hot rload=1e12 | 10.256 | 10.783 | met on the schematic |
| Largest mean of a pump well below the node two cells ahead, regulating at 2.5 V and 50 uA | at most 0.3 | 0.011162 | V | ss_cold rload=120k vdd=2.5 | 0.00020212 | 0.011162 | met on the schematic |
| Highest output with en pulsed low every 10 us from the upper trip, no load | at most 6.24 | 6.2117 | V | ff_hot | 6.2117 | 6.2117 | met on the schematic |
| Comparator supply current, enabled, 3.0 V | at most 8 | 5.9218 | uA | tt | 5.9218 | 5.9218 | met on the schematic |
| Comparator supply current with en low | at most 0.1 | 0.0012405 | uA | ff_hot | 6.5227e-05 | 0.0012405 | met on the schematic |
| Input hysteresis, upper less lower trip point | at least 1.5, at most 2.5 | 2.385 | mV | ff_hot | 2.0933 | 2.385 | met on the schematic |
| Decision delay, 3 mV past the lower trip point | at most 60 | 105.24 | ns | ff_hot | 88.569 | 105.24 | missed on the schematic |
| Decision delay, 3 mV past the upper trip point | at most 60 | 174.17 | ns | ff_hot | 90.043 | 174.17 | missed on the schematic |
| From en rising to a settled, correct output | at most 150 | 268.87 | ns | ss_cold | 212.94 | 268.87 | missed on the schematic |
| Upper trip point spread under mismatch | at most 1.5 | 1.8076 | mV | tt, sigma of 30 samples | 1.8076 | 1.8076 | missed on the schematic |
| Lower trip point spread under mismatch | at most 1.5 | 1.8695 | mV | tt, sigma of 30 samples | 1.8695 | 1.8695 | missed on the schematic |
| Divider current at 6.0 V | at least 1.6, at most 2.5 | 1.7422 | uA | ff_hot | 1.7422 | 2.3569 | met on the schematic |
| Tap over top at 6.0 V | at least 0.0995, at most 0.1005 | 0.10014 |  | tt | 0.10014 | 0.10014 | met on the schematic |
| Ratio spread under mismatch, 0.8 % at 3 sigma | at most 0.00267 | 0.0028955 |  | tt, sigma/mean of 30 samples | 0.0028955 | 0.0028955 | missed on the schematic |
| Least main-clock non-overlap, 10 % to 10 %, both orders, 45 to 55 % duty | at least 2 | 2.651 | ns | ff_hot | 2.651 | 5.0229 | met on the schematic |
| Least switch-clock on-time per half period, 45, 50 and 55 % duty | at least 25 | 27.706 | ns | ss_cold | 27.706 | 32.154 | met on the schematic |
| Least margin of a switch clock inside its main clock above 90 %, both ends | at least 1 | 1.4694 | ns | ff_hot | 1.4694 | 2.21 | met on the schematic |
| Slowest main-clock rise or fall, 10 to 90 %, into the pump load | at most 3 | 2.221 | ns | ss_cold | 2.004 | 2.221 | met on the schematic |
| Clock generator supply current while every cycle is skipped, 3.0 V | at most 6 | 2.0543 | uA | tt | 2.0543 | 2.0543 | met on the schematic |
| Runt, cut or unpaired pulses, comparator edge swept over the period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs off their idle level while skipping or disabled | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole cycles skipped after enable, least | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Whole cycles skipped after enable, most | at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Comparator edge to the first changed cycle, worst over the sweep | at most 170 | 158.67 | ns | ss_cold | 154.73 | 158.67 | met on the schematic |
| Narrowest main-clock pulse over the comparator sweep, 50 % duty | at least 35 | 41.959 | ns | ss_cold | 41.959 | 44.714 | met on the schematic |
| Cycles issued during the comparator sweep | at least 20 | 24 |  | tt | 24 | 24 | met on the schematic |

The plots are drawn by `doc/plot_curves.py` from the rawfiles of the same run.


## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vbat | supply | 2.5 to 3.6 V | battery, supplies every block |
| vss | supply | 0 V | ground and substrate |
| clk | input | vbat CMOS | 10 MHz clock, 45 to 55 % duty |
| en | input | vbat CMOS | high runs the pump; low parks the clocks, resets the decision to skip and turns the comparator off |
| reg_en | input | vbat CMOS | high regulates by skipping cycles; low pumps every cycle, for characterisation only |
| vref | input | 0.6 V | regulation reference |
| vout | output | 6.0 V | regulated output; the 1 nF hold capacitor and the load are outside the IP |

reg_en low is allowed only while w2 stays under 13.5 V, that is with vbat at 2.6 V or less and at
least 30 uA of load. At 3.6 V with no load the free-running pump drives the last well towards
17 V, a hand estimate from the Design review of the Sonrise plan that was not simulated here.

## Notes for integration

- The regulation loop is hysteretic with no linear feedback amplifier, and the comparator bias is
  set by a res_xhigh_po resistor, so no stability or self-bias start-up row applies. The comparator
  bias starts at every corner, which its supply current in the comparison bench shows.
- The comparator wakes in about 0.2 to 0.3 us and the clock generator skips the first two cycles
  after enable. Pulsing en low every 10 us from the upper trip with no load gives a peak of 6.21 V
  at ff_hot. Both figures are from the sign-off run above (schematic).
- The model's pump law uses coth(T / (Ron C)), because each transfer joins two pump capacitors in
  series. Its agreement bench settles the transistor run with a 30 pF hold capacitor, which sets
  the settling time but not the output voltage.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`clockgen`, `pump`, `divider`, `comparator`) and the top level `sonrise` |
| `benches/` | ngspice testbenches, one deck a bench |
| `measure/` | Python measurements that the whole-circuit benches call after each run |
| `models/` | the real-number SystemVerilog model and its benches |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items (`signoff/pending`) |
| `tests/` | pytest tests of the measurements, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |

Sign-off also applies three planted faults, each a patch in `tests/faults/` that is applied to a
copy, and expects a named row to fail with it: the clock generator's hold after enable dropped
(`clock_hold`), the comparator's hysteresis sink at half its length (`comparator_hysteresis`), and
two of the four MIM units left out of pump cells 2 and 3, which the model's capacitor probe does
not see (`model_agreement`). The fourth, a layout fault, waits for the pump layout.

## Running

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the
project needs but does not contain; it is installed on the design machines. The last line of its
output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

The main simulation, start-up of the whole circuit at the typical corner (about 9 CPU minutes):

    make sim

It prints the figures and every row that the bench serves, met or missed. `signoff sim` exits
non-zero while any of those rows is missed, and at tt the well bias and gate stress rows of
start-up are still open (see `signoff/pending`), so `make` reports an error after the figures.

The tests, then sign-off of every configuration in `signoff/` (what CI runs):

    make check

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing, and
`make -f models/Makefile studies CORNER=tt` runs the model's load step, supply sweep and ripple
spectrum, which are not part of CI. Rawfiles are read with
spicelib's `RawRead`, with checks of our own on the point count, the file size and finite values.
