# Sonrise

Sonrise is a regulated charge pump IP on SKY130. It holds 6.0 V at up to 50 uA from a 2.5 to 3.6 V
battery, from -40 to 85 C, for the electrode compliance rail of a wearable nerve stimulator. The pump
is a three-stage Dickson chain whose diodes are pfet_g5v0d10v5 switches. Each switch's n-well is
driven from the capacitor node two cells ahead, through a keeper that also holds it at the switch's
own terminals when those are higher, and a bias transistor holds each switch off at zero gate-drain
voltage. Two small well cells after the output make the wells of the last two switches. A 5 V
static CMOS clock generator makes the four phases from one 10 MHz clock, its main clocks swing on a
rail that a limiter holds at 2.55 V (or at the battery, if lower), and a hysteretic comparator on a
res_xhigh_po divider skips whole clock cycles to regulate. The pump chain is drawn in Magic and is
simulated from its extraction in every bench.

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

RESULTS_TEXT

![Start-up at the three corners](doc/startup.png)

![Skip-mode regulation at tt](doc/regulation.png)

![The drawn pump chain](layout/pump.png)

RESULTS_TABLE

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
least 30 uA of load. At 2.5 V and 30 uA the last well peaks at 11.4 to 13.4 V over the three
corners (agreement bench). At 3.6 V with no load the free-running pump would drive it towards
vbat plus five clock swings, near 16 V, a hand estimate that was not simulated.

## Notes for integration

- The regulation loop is hysteretic with no linear feedback amplifier, so no stability row applies
  to it. The limiter has a loop, and its phase margin is a row of the limiter bench (idle and at
  600 uA of clock load, three corners).
- The comparator wakes in 40 to 90 ns (comparison bench, schematic) and the clock generator skips
  the first two cycles after enable, so the first burst follows en by about 200 ns.
- The limiter's rail capacitor (150 pF) keeps its charge through a short disable, so a re-enable
  pumps at once. After en has been low for long enough to discharge the rail, the first enable
  takes several microseconds to bring the rail up (listed in `signoff/pending`).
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
which the model's capacitor probe does not see (`model_agreement`), and in the layout the keeper
xkd of the middle cells strapped to the switch source instead of the node two cells ahead (LVS of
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
