# Sonrise

Sonrise is a regulated charge pump IP on SKY130. It holds 6.0 V at up to 50 uA from a 2.5 to 3.6 V
battery, from -40 to 85 C, for the electrode compliance rail of a wearable nerve stimulator. The pump
is a three-stage Dickson chain whose diodes are pfet_g5v0d10v5 switches. Each switch's n-well is
tied to the capacitor node two cells ahead, and a bias transistor holds each switch off at zero
gate-drain voltage. Two small well cells continue the chain from its last node (n3), so the nodes
two cells ahead of the last two switches come from the chain itself. A 5 V
static CMOS clock generator makes the four phases from one 10 MHz clock, its main clocks swing on a
rail that a limiter holds at 2.55 V (or at the battery, if lower) with a steady battery, and a
hysteretic comparator on a res_xhigh_po divider skips whole clock cycles to regulate. The pump
chain is drawn in Magic and is simulated from its extraction in every bench.

```
                    +---------+ vclk
 vref ------------->| limiter |------+
 en  -------------->|         |      |
                    +---------+      v
            +-----------------+  phi1 phi2 (main, on vclk)  +----------------------+
 clk  ----->| clock generator |---------------------------->| pump chain (drawn)   |---+--> vout
 en   ----->| 5 V static CMOS |  phi1s phi2s sw1 (on vbat)  | 3 pump cells, output |   |
 reg_en --->| one decision    |---------------------------->| cell, 2 well cells   |   |
            | per cycle       |                              +----------------------+   |
            +-----------------+                                                         |
                   ^ cmp                                                                |
            +-------------+   div    +-----------------------+                          |
 vref ----->| comparator  |<---------| divider, res_xhigh_po |<-------------------------+
            +-------------+          +-----------------------+
```

## Results

The figures come from one `signoff run signoff/sonrise.toml` of commit 45ea226 on a fresh clone,
and the table is that run's `spec/table.md`. The whole `.ci/run` of commit 67b3a27 on a fresh
clone, whose circuits are the same, took 26.2 minutes on eight cores, ended SIGNOFF OPEN with
every failing row listed in `signoff/pending`, and gave the same figures for those rows. Later
commits change comments and documents only. In every
bench the pump chain is simulated from its extraction (Magic, capacitance only), and the
limiter, clock generator, comparator and divider from their schematics with junction areas.
signoff labels every row "on the schematic", because the top level is not drawn.

The whole circuit starts up and regulates at every corner. The output stays within 5.968 to 6.045 V
at 0 and 50 uA (5.949 to 6.051 V over the mismatch samples). With a steady battery, every switch
terminal stays within 0.16 V of its well and every p+ diffusion of the pump within 0.22 V while
regulating. Steady ripple is 39 to 59 mV. The efficiency at 2.5 V and 50 uA is 42.6 to 43.7 %, and
with a steady battery no 5 V device sees more than 5.11 V from gate to channel. Start-up at full
load from the state of a long disable takes 16 to 48 us, but until the output passes about 5.4 V
the output cell pins n3, which is cell 1's well, under the battery, and the first switches stand up
to 1.49 V forward of their wells; the same holds at a re-enable after a short disable. Those rows,
the switch on-resistance at ss_cold, the model's agreement at ss_cold and the limiter's cold start
are open, each with its cause in `signoff/pending`, and `doc/notes.rst` has the design notes.

![Start-up at the three corners](doc/startup.png)

![Skip-mode regulation at tt](doc/regulation.png)

![The drawn pump chain](layout/pump.png)

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output after start-up at full load, typical corner alone | at least 5.76, at most 6.24 | 5.9941 | V | tt | 5.9941 | 5.9941 | met on the schematic |
| Output after start-up at full load | at least 5.76, at most 6.24 | 5.9941 | V | tt | 5.9941 | 5.9998 | met on the schematic |
| Lowest output, 0 and 50 uA | at least 5.76 | 5.9683 | V | ss_cold rload=120k | 5.9683 | 5.9839 | met on the schematic |
| Highest output, 0 and 50 uA | at most 6.24 | 6.0445 | V | ff_hot rload=1e12 | 6.0201 | 6.0445 | met on the schematic |
| Lowest output under mismatch, 0 and 50 uA | at least 5.76 | 5.9485 | V | tt rload=120k sample 5 | 5.9485 | 5.9976 | met on the schematic |
| Highest output under mismatch, 0 and 50 uA | at most 6.24 | 6.0507 | V | tt rload=1e12 sample 9 | 6.0061 | 6.0507 | met on the schematic |
| Output ripple peak to peak, 0 and 50 uA | at most 0.12 | 0.058852 | V | ff_hot rload=120k | 0.039118 | 0.058852 | met on the schematic |
| Largest switch source or drain above its n-well, regulating | at most 0.3 | 0.15386 | V | ff_hot rload=120k | 0.0041086 | 0.15386 | met on the schematic |
| Largest switch source or drain above its n-well, start-up at full load | at most 0.3 | 1.4855 | V | ff_hot | 1.4071 | 1.4855 | missed on the schematic |
| Power efficiency at 2.5 V and 50 uA | at least 30 | 42.601 | % | ss_cold rload=120k vdd=2.5 | 42.601 | 43.722 | met on the schematic |
| Power efficiency at 2.5 V and 50 uA, typical | at least 40 | 43.722 | % | tt rload=120k vdd=2.5 | 43.722 | 43.722 | met on the schematic (stretch) |
| Supply current with no load at 3.0 V, 27 C | at most 40 | 21.47 | uA | tt rload=1e12 | 21.47 | 21.47 | met on the schematic |
| Output current at 6.0 V with regulation off, 2.5 V, slow, -40 C | at least 70 | 97.116 | uA | ss_cold | 97.116 | 97.116 | met on the schematic (stretch) |
| Enable to inside the output band at full load (model) | at most 100 | 55.751 | us | ss_cold | 21.551 | 55.751 | met on the schematic |
| Model against transistors, output voltage, regulation off, 2.5 V, 30 uA | at most 4 | 13.244 | % | ss_cold vdd=2.5 | 1.6137 | 13.244 | missed on the schematic |
| Peak of the last well cell, free-running at 2.5 V and 30 uA | at most 13.5 | 11.08 | V | ff_hot vdd=2.5 | 10.509 | 11.08 | met on the schematic |
| Change of the transistor output over the last 3 us of the agreement run | at least -20, at most 20 | 49.944 | mV | ss_cold vdd=2.5 | 1.6841 | 49.944 | missed on the schematic |
| Largest main-switch on-resistance at mid-window, 45 % clock duty | at most 750 | 6074.2 | Ohm | ss_cold | 350.34 | 6074.2 | missed on the schematic |
| Largest switch terminal above its well, free-running into 6.0 V | at most 0.3 | 0.24127 | V | ff_hot | -0.97609 | 0.24127 | met on the schematic |
| Largest switch gate drive, free-running into 6.0 V | at most 5.5 | 4.1277 | V | ff_hot | 2.9108 | 4.1277 | met on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, start-up | at most 5.5 | 5.1147 | V | tt | 4.9064 | 5.1147 | met on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, regulating | at most 5.5 | 4.9619 | V | tt rload=120k | 4.6043 | 4.9619 | met on the schematic |
| Largest drain to source voltage of a 5 V pump device, regulating | at most 10.5 | 6.1656 | V | ff_hot rload=120k | 4.9843 | 6.1656 | met on the schematic |
| Largest reverse junction voltage in the pump, regulating | at most 10.5 | 7.7782 | V | ff_hot rload=120k | 7.1651 | 7.7782 | met on the schematic |
| Largest reverse junction voltage in the pump, start-up | at most 10.5 | 7.8883 | V | ss_cold | 7.7609 | 7.8883 | met on the schematic |
| Peak of the last well cell, regulating | at most 13.5 | 9.2011 | V | ss_cold rload=120k | 8.888 | 9.2011 | met on the schematic |
| Largest p+ diffusion above its n-well in the pump, regulating | at most 0.3 | 0.21561 | V | ss_cold rload=1e12 | 0.15386 | 0.21561 | met on the schematic |
| Largest p+ diffusion above its n-well in the pump, start-up at full load | at most 0.3 | 1.4855 | V | ff_hot | 1.4071 | 1.4855 | missed on the schematic |
| Largest n+ diffusion below vss in the pump, start-up at full load | at most 0.3 | 0.39356 | V | ff_hot | 0.2379 | 0.39356 | missed on the schematic |
| Largest n+ diffusion below vss in the pump, regulating | at most 0.3 | 0.15862 | V | ff_hot rload=1e12 | 0.13143 | 0.15862 | met on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, free-running at 2.5 V and 30 uA | at most 5.5 | 4.9189 | V | tt vdd=2.5 | 4.8896 | 4.9189 | met on the schematic |
| Largest drain to source voltage of a 5 V pump device, free-running at 2.5 V and 30 uA | at most 10.5 | 6.6821 | V | ff_hot vdd=2.5 | 6.508 | 6.6821 | met on the schematic |
| Largest reverse junction voltage in the pump, free-running at 2.5 V and 30 uA | at most 10.5 | 9.1816 | V | ff_hot vdd=2.5 | 9.0075 | 9.1816 | met on the schematic |
| Largest switch source or drain above its n-well, free-running at 2.5 V and 30 uA | at most 0.3 | 0.0020429 | V | ss_cold vdd=2.5 | 0.0019189 | 0.0020429 | met on the schematic |
| Largest p+ diffusion above its n-well in the pump, free-running at 2.5 V and 30 uA | at most 0.3 | 0.22194 | V | tt vdd=2.5 | 0.090954 | 0.22194 | met on the schematic |
| Highest output with en pulsed low every 10 us from the upper trip, no load | at most 6.24 | 6.0496 | V | ff_hot | 6.0496 | 6.0496 | met on the schematic |
| Output after a re-enable at full load, 40 us after a disable | at least 5.76, at most 6.24 | 5.9944 | V | ss_cold | 5.9944 | 6.0007 | met on the schematic |
| Largest gate voltage of a 5 V pump device with its channel on, re-enable | at most 5.5 | 5.105 | V | tt | 4.9169 | 5.105 | met on the schematic |
| Largest reverse junction voltage in the pump, re-enable | at most 10.5 | 7.81 | V | ff_hot | 7.215 | 7.81 | met on the schematic |
| Largest switch source or drain above its n-well, re-enable | at most 0.3 | 1.1793 | V | ff_hot | 0.60861 | 1.1793 | missed on the schematic |
| Largest p+ diffusion above its n-well in the pump, re-enable | at most 0.3 | 1.1793 | V | ff_hot | 0.69067 | 1.1793 | missed on the schematic |
| Largest n+ diffusion below vss in the pump, re-enable | at most 0.3 | 0.26939 | V | ss_cold | 0.17993 | 0.26939 | met on the schematic |
| Comparator supply current, enabled, 3.0 V | at most 8 | 6.9839 | uA | tt | 6.9839 | 6.9839 | met on the schematic |
| Comparator supply current with en low | at most 0.1 | 0.0015309 | uA | ff_hot | 9.9673e-05 | 0.0015309 | met on the schematic |
| Input hysteresis, upper less lower trip point | at least 1.5, at most 2.5 | 2.2179 | mV | ss_cold | 1.9027 | 2.2179 | met on the schematic |
| Decision delay, 3 mV past the lower trip point | at most 60 | 38.437 | ns | ss_cold | 38.152 | 38.437 | met on the schematic |
| Decision delay, 3 mV past the upper trip point | at most 60 | 43.079 | ns | ss_cold | 38.076 | 43.079 | met on the schematic |
| From en rising to a settled, correct output | at most 150 | 92.928 | ns | ss_cold | 41.466 | 92.928 | met on the schematic |
| Upper trip point spread under mismatch | at most 1.5 | 0.79277 | mV | tt, sigma of 30 samples | 0.79277 | 0.79277 | met on the schematic |
| Lower trip point spread under mismatch | at most 1.5 | 0.81764 | mV | tt, sigma of 30 samples | 0.81764 | 0.81764 | met on the schematic |
| Divider current at 6.0 V | at least 1.6, at most 2.5 | 1.7423 | uA | ff_hot | 1.7423 | 2.3571 | met on the schematic |
| Tap over top at 6.0 V | at least 0.0995, at most 0.1005 | 0.10014 |  | tt | 0.10014 | 0.10014 | met on the schematic |
| Ratio spread under mismatch, 0.8 % at 3 sigma | at most 0.00267 | 0.0013008 |  | tt, sigma/mean of 30 samples | 0.0013008 | 0.0013008 | met on the schematic |
| Least main-clock non-overlap, 10 % to 10 %, both orders, 45 to 55 % duty | at least 2 | 2.2195 | ns | ff_hot | 2.2195 | 4.109 | met on the schematic |
| Least switch-clock on-time per half period, 45, 50 and 55 % duty | at least 25 | 28.406 | ns | ss_cold | 28.406 | 30.68 | met on the schematic |
| Least margin of a switch clock inside its main clock above 90 %, both ends | at least 1 | 1.382 | ns | ff_hot | 1.382 | 2.236 | met on the schematic |
| Slowest main-clock rise or fall, 10 to 90 %, into the pump load | at most 3 | 2.7195 | ns | ff_hot | 2.308 | 2.7195 | met on the schematic |
| Clock generator supply current while every cycle is skipped, 3.0 V | at most 6 | 2.0543 | uA | tt | 2.0543 | 2.0543 | met on the schematic |
| Runt, cut or unpaired pulses, comparator edge swept over the period | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Outputs off their idle level while skipping or disabled | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Whole cycles skipped after enable, least | at least 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Whole cycles skipped after enable, most | at most 2 | 2 |  | tt | 2 | 2 | met on the schematic |
| Comparator edge to the first changed cycle, worst over the sweep | at most 170 | 157.56 | ns | ss_cold | 154.66 | 157.56 | met on the schematic |
| Narrowest main-clock pulse over the comparator sweep, 50 % duty | at least 35 | 42.846 | ns | ss_cold | 42.846 | 45.081 | met on the schematic |
| Cycles issued during the comparator sweep | at least 20 | 24 |  | tt | 24 | 24 | met on the schematic |
| Clock rail level with the battery above it, idle and at 600 uA | at least 2.4, at most 2.6 | 2.5585 | V | ff_hot iload=0 vdd=3.6 | 2.5496 | 2.5585 | met on the schematic |
| Clock rail level under mismatch, idle | at least 2.4, at most 2.6 | 2.5852 | V | tt iload=0 vdd=3.0 sample 1 | 2.5218 | 2.5852 | met on the schematic |
| Battery less the mean clock rail while pumping free into 6.0 V, 2.5 V | at most 0.05 | 0.011607 | V | ff_hot vdd=2.5 | 0.006589 | 0.011607 | met on the schematic |
| Largest fall of the clock rail inside a main-clock pulse, pumping free into 6.0 V | at most 0.2 | 0.18365 | V | ss_cold vdd=3.6 | 0.044623 | 0.18365 | met on the schematic |
| From en rising to within 2 % of the final rail level, after 0.5 us disabled | at most 200 | 0 | ns | tt vdd=2.5 | 0 | 0 | met on the schematic |
| Limiter supply current, enabled, clocks parked, 3.0 V | at most 3 | 2.5591 | uA | tt iload=0 vdd=3.0 | 2.5591 | 2.5591 | met on the schematic |
| Limiter supply current with en low | at most 0.1 | 0.034943 | uA | ff_hot vdd=3.6 | 0.01464 | 0.034943 | met on the schematic |
| Phase margin of the limiter loop with the clock load, idle and at 600 uA | at least 45 | 66.787 | deg | ss_cold iload=0 vdd=3.6 | 66.787 | 82.503 | met on the schematic |

The plots are drawn by `doc/plot_curves.py` from the rawfiles of the same run.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vbat | supply | 2.5 to 3.6 V | battery, supplies every block; steady while en is high |
| vss | supply | 0 V | ground and substrate |
| clk | input | vbat CMOS | 10 MHz clock, 45 to 55 % duty |
| en | input | vbat CMOS | high runs the pump; low parks the clocks, resets the decision to skip and turns the comparator off |
| reg_en | input | vbat CMOS | high regulates by skipping cycles; low pumps every cycle, for characterisation only |
| vref | input | 0.6 V | regulation reference |
| vout | output | 6.0 V | regulated output; the 1 nF hold capacitor and the load are outside the IP |

reg_en low is allowed only while w2 stays under 13.5 V, that is with vbat at 2.6 V or less and at
least 30 uA of load. At 2.5 V and 30 uA the last well peaks at 10.5 to 11.1 V over the three
corners (agreement bench of the run above), and every 5 V device of the pump stays within the
stress rows there. At 3.6 V with no load the free-running pump would drive it towards
vbat plus five clock swings, near 16 V, a hand estimate that was not simulated.

## Notes for integration

- The regulation loop is hysteretic with no linear feedback amplifier, so no stability row applies
  to it. The limiter has a loop, and its phase margin is a row of the limiter's operating-point
  bench (`limiter_loop`, idle and at 600 uA of clock load, three corners).
- The well cells' outputs (w1, w2) and their shared well can only be charged by the chain.
  Diode bleeds let each down to the node below once it stands more than six (the well, four)
  thresholds above it, so after a disable they follow the collapsing chain but stay a few volts
  above it. The start-up bench starts from the state that a long disable leaves.
- From a discharged output the output switch pins n3 to vout, so the first three switches stand
  up to about 2 V forward of their wells until vout passes about 5.4 V (start-up bench, listed in
  `signoff/pending`).
- The comparator wakes in 41 to 93 ns (comparison bench of the sign-off run, schematic) and the clock generator skips
  the first two cycles after enable, so, after a short disable while the rail keeps its charge,
  the first burst follows en by about 200 ns.
- The limiter's rail capacitor (150 pF) keeps its charge through a short disable, so a re-enable
  pumps at once. After en has been low for long enough to discharge the rail, the first enable
  takes several microseconds to bring the rail up (listed in `signoff/pending`).
- The battery is taken as steady while en is high. A rise from 2.5 to 3.6 V within 1 us while the
  pump regulates fails: the clock rail follows the battery for several microseconds, cell 1's
  switch stands forward of its well, and a bias device's gate goes over 5.5 V.
- The pump capacitors' bottom plates swing on vclk, which carries the transfer current. The vclk
  net is internal and needs no pin.
- The model's pump law uses coth(T / (Ron C)), because each transfer joins two pump capacitors in
  series. Its agreement bench settles the transistor run with a 30 pF hold capacitor, which sets
  the settling time but not the output voltage.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`limiter`, `clockgen`, `pump`, `divider`, `comparator`) and the top level `sonrise` |
| `layout/` | `pump.tcl`, the Magic script that draws the pump chain from the kit's device generators, and `picture.py`, which draws `pump.png` from it (`make picture`) |
| `benches/` | ngspice testbenches, one deck a bench |
| `measure/` | Python measurements that the whole-circuit benches call after each run |
| `models/` | the real-number SystemVerilog model and its benches |
| `signoff/` | the sign-off configurations (`sonrise.toml`, and `pump.toml` for the drawn pump's DRC, LVS and extraction), the locked limits and the list of open items (`signoff/pending`) |
| `crossings/` | the crossing corners beyond the sign-off corners, run by `make crossings` |
| `tests/` | pytest tests of the measurements, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, design notes, crossings and model studies |

Sign-off applies four planted faults, each a patch in `tests/faults/` that is applied to a copy,
and expects a named check to fail with it: the clock generator's hold after enable dropped
(`clock_hold`), the comparator's hysteresis source at half its length (`comparator_hysteresis`),
two of the four MIM units left out of pump cells 2 and 3 in the schematic and the layout alike,
which the model's capacitor probe does not see (`model_agreement`), and in the layout cell 2's
well strapped to vout instead of w1, the node two cells ahead in the chain (LVS of
`signoff/pump.toml`).

## Running

The project needs ngspice 45, Magic and Netgen, KLayout (for the layout picture only), Python 3.11
with the packages in `requirements.txt`, the sky130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the
project needs but does not contain; it is installed on the design machines. The last line of its
output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

The main simulation, start-up of the whole circuit at the typical corner, draws the pump first
(`make layout`) and simulates its extraction:

    make sim

It prints the figures and every row that the bench serves, met or missed. `signoff sim` exits
non-zero while any of those rows is missed, and at tt the well rows of start-up are still open
(see `signoff/pending`), so `make` reports an error after the figures.

The tests, then sign-off of every configuration in `signoff/` (what CI runs):

    make check

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing, and
`make -f models/Makefile studies CORNER=tt` runs the model's load step, supply sweep and ripple
spectrum, which are not part of CI. Rawfiles are read with
spicelib's `RawRead`, with checks of our own on the point count, the file size and finite values.
