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
least 30 uA of load. At 3.6 V with no load the free-running pump drives the last well towards 17 V.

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

## Running

The project needs ngspice 45, Python 3.11 with the packages in `requirements.txt`, the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` is a tool that the
project needs but does not contain; it is installed on the design machines. The last line of its
output is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing
item is listed in `signoff/pending`.

The main simulation, start-up of the whole circuit at the typical corner:

    make sim

The tests, then sign-off of every configuration in `signoff/` (what CI runs):

    make check

`make BENCH CORNER=ss_cold` runs one bench at one corner while designing. Rawfiles are read with
spicelib's `RawRead`, with checks of our own on the point count, the file size and finite values.
