Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan and the
specification added five more cases. The first review's cases were worked from the kit's model
parameters without simulation, and the second review's by reading the plan and the specification,
also without simulation; the figures in a case's own text come from that reading. The last
column names the row or bench in this repository that now covers it. Rows are in
``signoff/sonrise.toml`` (the project's own) or in the locked limits. Figures in the outcome
column are from the schematic sign-off run (``signoff run signoff/sonrise.toml``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Wells overrun in regulation above about 2.6 V of battery: at tt n2 peaks near 6.8 V against
       wells at 6.0 V, and at ff_hot n3 (cell 1's well) falls below vbat.
     - blocks well rows
     - Every pump cell has a well keeper that holds its well at the highest of the switch's source,
       its drain and the node two cells ahead. The well cells hold theirs at the higher of their
       own source and drain.
     - ``well_forward`` (3 corners, both loads), ``switch_well_free_running``
   * - The bias transistor parks the switch gate one threshold above its own gate node, not at the
       drain, so the drive at ss_cold is near zero.
     - blocks capability and start-up at ss_cold
     - Cells 2, 3 and the output cell are sized from the parked gate (40 um switches, 0.5 pF boost).
       Cell 1 has its gate driven by an inverter from sw1 (see the second review, case 2).
     - ``switch_on_resistance`` at ss_cold, ``capability``
   * - Start-up at full load forward-biases wells for 150 cycles or more, because vout climbs into
       1 nF for about 30 us.
     - blocks ``well_forward_startup``
     - The keeper of the first case. The start-up bench starts from the settled disabled state.
     - ``well_forward_startup`` (3 corners)
   * - Gate oxide over 5.5 V on bias transistors (2 Vphi at 3.6 V) and on the w2 cell.
     - device wear-out
     - Every whole-circuit bench prints the largest gate, drain and junction voltage of the pump's
       5 V devices and the peak of w2, held to the stress table as rows of the project.
     - ``stress_gate``, ``stress_gate_startup``, ``stress_drain``, ``stress_junction``,
       ``highest_node``
   * - A latch transparent while clk is low cuts or starts a runt phi2.
     - degrades margin
     - A flip-flop samples the comparator once per cycle and the gating acts ahead of the non-overlap
       stage, with both main clocks parked low when a cycle is skipped.
     - clock bench, comparator edge swept across a whole period (``clock_runts``)
   * - Free-running mode overstresses devices at 3.6 V.
     - device damage on misuse
     - reg_en = 0 is allowed only while w2 stays under 13.5 V (vbat up to 2.6 V with at least 30 uA
       of load), stated as an absolute limit in the README.
     - ``free_running_well`` (agreement bench, w2 peak at 2.5 V and 30 uA)
   * - A 40 us no-load regulation run holds about one burst at ff_hot, so its figures come from the
       initial state.
     - false pass
     - Nominal no-load runs last 125 us and need the first burst and four more, and a mismatch
       sample (65 us) needs the first and two more, judged for the band alone. The measurement
       fails when it sees fewer.
     - ``tests/test_pump.py`` (records with too few bursts must fail), ``regulation``
   * - Breakdown figures in the budget were those of the tt corner only.
     - degrades margin
     - Budget corrected. The w2 peak is held to 13.5 V, under the 14.9 V n-well breakdown at ss.
     - ``highest_node``
   * - Pump-law numbers disagreed, so Ron under 1 kOhm was not enough at the low MIM corner.
     - degrades margin on capability
     - Ron under 750 Ohm at ss_cold and 45 % clock duty.
     - ``switch_on_resistance`` (bench at 45 % duty)
   * - Divider units of minimum width give 1.6 % ratio mismatch at 3 sigma.
     - degrades the mismatch rows
     - 1.41 um units, 0.8 % at 3 sigma, and the resistor's voltage coefficient in the error budget.
     - ``vout_low_mismatch``, ``vout_high_mismatch``, ratio bench
   * - Ripple at ff_hot is thin (87 to 113 mV of 120 mV), set by pump current times decision
       latency.
     - degrades margin on ripple
     - Comparator decision under 60 ns at ff_hot. The main-clock swing limiter stays in reserve.
     - ``ripple`` at ff_hot, comparator delay row

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - Bias transistors see about 6.9 V gate to source at 3.6 V (2 Vphi at each phase start).
     - device wear-out
     - Still open. The stress rows show it at tt and ff_hot. The main-clock swing limiter is not in
       this cut.
     - ``stress_gate``, ``stress_gate_startup``, listed in ``signoff/pending``
   * - Cell 1's switch cannot turn on at ss_cold, because a boosted gate parked near n1 needs more
       than one battery of boost, and with Mb1's gate on n2 the gate floats when free-running.
     - blocks capability at ss_cold
     - Fixed. Cell 1's gate is driven by an inverter on sw1 (an nfet to vss, with the bias
       transistor to n1 as its pull-up), so the switch sees the whole battery as drive.
     - ``switch_on_resistance`` (``ron_first_ohm`` printed), ``capability``
   * - The plan's keeper ties the well to n(k) whenever n(k) is above n(k-1), overriding the
       high-resistance bias from two cells ahead, so the specification's technique is missing.
     - technique missing
     - Fixed. The keeper is a two-level maximum, and the node two cells ahead reaches the well through
       one on-switch whenever it is the highest of the three. At 2.5 V and 50 uA the wells sit on
       average within 0.02 V of that node at every corner.
     - ``well_ahead`` row at 2.5 V
   * - Rows that the specification holds on the extracted pump are judged on the schematic.
     - rows judged on the wrong netlist
     - Not built yet. The pump layout, its analog configuration and the extracted runs are listed in
       ``signoff/pending``, with the rule for them: DRC, LVS and extraction in a kind analog
       configuration, the regulation and start-up benches include the extracted pump and fail when it
       is missing, and the CI time budget counts those runs.
     - ``signoff/pending``
   * - Repeated enables can ratchet the output above its band while the comparator wakes.
     - output over its band
     - Fixed. The decision flip-flops are reset to skip while en is low, and the decision is held at
       skip for the first two cycles after enable. With en pulsed low every 10 us from the upper
       trip and no load, the output peaks at 6.21 V at ff_hot.
     - ``reenable`` bench at ff_hot

Review of the second revision
-----------------------------

The revision of the plan that adds the clock swing limiter, new gate nodes and held wells was read
by a reviewer with no part in it, without simulation, before any of it was built. Its cases are
numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 12: holding the peak of the node two cells ahead adds a whole clock swing of body bias while
       the switch conducts (cell 1's well near 7.3 V at ss_cold, 2.5 V, 50 uA).
     - blocks the band at ss_cold
     - The node two cells ahead drives the well both ways through xkd. Only the switch's own
       terminals reach the well through the mid pair, and no node's peak is held.
     - ``capability``, ``switch_on_resistance`` at ss_cold, ``well_ahead``
   * - 13: the limiter changes nothing at 2.5 V, where the w1 cell's bias transistor (gate on n2)
       and cell 1's pull-up (gate on a 0 V clock) already pass 5.5 V.
     - device damage at every corner
     - The w1 cell's bias gate is on vout. Cell 1's pull-up has its gate on bias1, which follows
       phi1 outside the sw1 window and sits at vbat inside it.
     - ``stress_gate``, ``stress_gate_startup``
   * - 14: neither limiter stage of the plan met its budgets, and the edge charge was overstated.
     - blocks the band at ss_cold
     - A PMOS pass device driven fully on below the set level, with a rail capacitor for the
       charge of a transfer.
     - limiter rows, ``capability``, ``efficiency``
   * - 15: a slow well release empties between skip bursts, so the first edge of a burst finds the
       well relaxed.
     - blocks ``well_forward``
     - No well is held or released. The two-ahead node drives the well whenever its clock phase
       is high, and the lift capacitor raises the well on the source's edge.
     - ``well_forward`` at no load, judged over every burst
   * - 16: a soft start or a slow limiter adds dead time after every enable.
     - blocks ripple and the band
     - No soft start. The ripple figure is taken over steady bursts from the second burst after
       enable, and the droop before the first one is printed as ``enable_droop_mv``. The late first
       request came from the half-impedance reference replica and from the bench's start, not from
       the comparator. The replica now has the full tap impedance and the benches start from an
       operating point with en low.
     - ``ripple``, ``vout_low``, ``limiter_settle``, ``reenable``

Review of the revised netlists
------------------------------

The revised pump, a first draft of the limiter and the clock generator with its output stages on
the limited rail were read by a further reviewer with no part in them, before they were
characterised. The reviewer worked hand cases and confirmed three of them with two short
simulations of its own, using ideal stand-ins for the rail that are not in the design.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - The limiter took about 7 us to settle from a discharged rail at tt, 3.0 V, because the pass
       gate fell back into subthreshold as the rail rose and the error amplifier runs on a few nA.
     - blocks ``limiter_settle``
     - Partly fixed. A series switch now disconnects the pass device while en is low, so its gate
       keeps its charge and a re-enable resumes at once, and a pull-down starts the gate while
       the rail is under two thresholds. From a fully discharged rail the limiter still takes
       about 5.8 us at tt (limiter bench, ``settle_first_ns``), listed as ``limiter_cold_start``.
     - ``limiter_settle``, ``limiter_level``
   * - The rail sags over a burst rather than over one transfer: 2.36, 2.18, 2.04 and 1.98 V over
       four successive transfers at tt, 3.0 V.
     - degrades ripple and band margin
     - The rail capacitor is 150 pF, and the droop row of the limiter bench applies a train of
       transfers. Whole-circuit ripple is 37 to 97 mV over the three corners and both loads in
       the sign-off run.
     - ``limiter_droop``
   * - The well cells' bias transistors, with their gates on the steady side, park the switch gate a
       threshold above the well, so that p+ stands up to 1.0 V above its well after each fall of
       the drain.
     - blocks ``well_pdiff``
     - Open. The gate node needs a well of its own at the higher of the gate and the drain, or a
       bias gate a threshold below the output in the off phase.
     - ``well_pdiff``, listed in ``signoff/pending``
   * - xkd does not follow a rising two-ahead node within 0.3 V (0.80 V for cell 1, 0.37 to 0.41 V
       for cells 3 and 4 at ff_hot), and cell 2's lift pulls its well 0.47 V under vout when phi2
       falls.
     - blocks ``well_pdiff``
     - Open. xkd is 16 um and the lift is a 5 x 5 um unit. The switch terminals themselves stay
       within the well row at the sign-off corners of the schematic pump.
     - ``well_pdiff``, ``well_forward``, listed in ``signoff/pending``
   * - The output cell's xkd, gated by n3, sees 2Vw plus a clock swing (5.37 V at ff, 85 C).
     - degrades stress margin
     - Fixed. Its gate is on w1, so it sees at most two well swings.
     - ``stress_gate``

Review of the revised comparator
--------------------------------

The comparator was rebuilt with a cascoded input pair into poly loads, two small gain stages and a
decision stage, so that no node before the last one rails. A reviewer with no part in it read the
netlists after the first cut was built and simulated it at ``ss_hot_low`` three times.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - An en-low pulse shorter than about 70 ns re-armed neither the start-up boost nor the hold
       on the decision, so the old decision reached the flip-flop for two samples after enable.
     - degrades ``vout_high`` and ripple margin
     - Fixed. An nfet on enb empties the boost's timing capacitor on every fall of en.
     - ``comparison``, ``reenable``
   * - The divider's 1:9 feed-forward ignored the comparator's 0.5 pF of input capacitance, so 22 %
       of a step reached the tap with a 0.7 us lag.
     - degrades ripple and ``vout_low`` at ss_cold
     - Fixed. The tap has six lower units instead of nine, and the reference replica seven units
       to match the tap's total.
     - ``ratio``, ``comparator_delay_rise``, ``comparator_delay_fall``
   * - ngspice drops the temperature coefficient of res_xhigh_po, so the comparator's bias and
       the divider current are simulated at their 27 C values.
     - degrades margin, ``divider_current`` at ff, -40 C
     - Open. Listed as ``resistor_temperature``.
     - ``signoff/pending``

Review of the third pump revision
---------------------------------

The pump with its wells coupled to the nodes they follow and the well cells' bias transistors in
wells of their own was read by a reviewer with no part in it, after it was built and drawn. The
reviewer ran the switch and start-up benches at tt and ff_hot and scratch decks of its own on the
extracted pump (a 400 us disable, a return from free-running at 2.5 V, the agreement conditions
and start-up copies with cell 1's couplings moved), and found three cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - w1 stays up when vout falls with the clocks parked, because mbw1 then holds gatew1 on w1
       and nothing else discharges w1. After 400 us of disable vout is 0.20 V and w1 5.88 V, so
       mbw1 and kw1b see 5.68 V gate to channel, and at the re-enable mbw1 reaches 7.17 V (tt)
       and 7.43 V (ff_hot). Leaving free-running at 2.5 V, w1 stays 1.9 V above vout for about
       24 us and kd3 sees 7.14 V.
     - device damage after a disable or a mode change
     - Fixed in the chain with wells from the chain. No gate sits between vout and w1, and w1, w2
       and the held well have diode bleeds. The start-up bench starts from the state of a long
       disable, and a re-enable bench from a short one.
     - ``stress_gate_startup``, the re-enable rows
   * - n3 falls to -1.24 V (tt) and -1.21 V (ff_hot) at every phi1 fall during start-up, until
       vout passes about 2.1 V, and the same edge pulls well1 0.8 V under vbat. Cell 1's follow and
       lift couplings and kd1 each pull well1 down, and kd1's gate (n1) does not hold it off.
     - substrate injection in start-up, blocks ``well_forward_startup``
     - The current-limited output switch keeps n3 up in start-up, and the n+ rows judge every n+
       diffusion of the pump. Cell 1's well is n3 itself now.
     - ``nplus_startup``, ``well_forward_startup``
   * - Free-running at 2.5 V and 30 uA, kd3 sees 5.74 V (w1 at 10.06 V against n2 at 4.32 V),
       inside the region where reg_en may be low, and the agreement bench prints only the peak of
       w2.
     - device damage in the free-running mode
     - Fixed by removal: the chain keeps no keeper. The agreement bench judges every 5 V device
       of the pump free-running.
     - ``free_running_gate``, ``free_running_drain``, ``free_running_junction``

Review of the landed keeper pump and of the plan's revision 3
-------------------------------------------------------------

The landed pump with keepers, the limiter and the measurements were reviewed by reading the
netlists and rows, by a clean-clone CI run and by whole-circuit runs of the review's own; the
plan's revision 3 was then read by a further reviewer, who read back the waveforms of a lever
check and ran one DC sweep. The limiter's cases (20, 21, 25) and the model's (22, 23) are left
for the limiter and model work and are not in this table. Numbers are the plan's design-review
numbering.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Outcome
     - Covered by
   * - 17: the wells of cells 2 to 4 were referenced to the regulated output, so n2 stood 0.54 to
       0.60 V above cell 3's well at ff_hot with no load at every burst start.
     - blocks ``well_forward``, ``well_pdiff``
     - Fixed. The well cells branch from n3 and continue the chain, and every switch well is
       tied straight to n3, w1, w2 or w2. The keepers and couplings are gone. In the sign-off
       run of 45ea226 (extracted pump) the rows read at most 0.15 V and 0.22 V.
     - ``well_forward``, ``well_pdiff``, both loads, three corners
   * - 18: in start-up the output cell pins n3 to the discharged output, so every node taken from
       n3 is low and cells 1 and 2 stand 1.1 V forward until vout passes about 5.7 V.
     - blocks ``well_forward_startup``
     - Open. An output switch limited to a replica current while phi1 is high confined the forward
       bias to the first 12 us at tt (1.13 V), but near 6.0 V the same limit cost the drawn pump
       its current at ss_cold (85 to 96 uA against the 95 uA row), and a reference large enough
       for that row let the chain fall out of order free-running at ff_hot. Six limits are
       recorded in the design notes; the output switch is a plain boosted switch.
     - ``well_forward_startup``, ``well_pdiff_startup``, listed in ``signoff/pending``
   * - 19: a long disable strands w1, and the re-enable puts 7.2 to 7.4 V on 5 V gates; the start-up
       bench started from a state no disable leaves; n3 went to -1.24 V in start-up.
     - device damage after a disable
     - Fixed in the netlist: no gate sits between vout and w1 any longer, and diode bleeds let
       w1, w2 and the held well down once they stand six (four) thresholds above the node below.
       The start-up bench starts from the state of a long disable and a re-enable bench
       (``restart``) from a short one, and the n+ rows judge every n+ diffusion of the pump below
       vss.
     - ``stress_gate_startup``, ``nplus_startup``, the restart rows
   * - 24: the keepers' gates stayed on n1 and n2 while their channels moved to w1 and w2.
     - device damage at every corner
     - Fixed by removal. The chain keeps no keeper, and the stress rows cover every 5 V device of
       the pump, the hold and the bleeds included, free-running too.
     - ``stress_gate``, ``stress_gate_startup``, ``free_running_gate``
   * - 26: the unloaded well cells step by their full swing, so cell 3's source sits 2.9 V under its
       well at ss_cold and its on-resistance reads about 2.4 kOhm.
     - degrades capability at ss_cold
     - Open. The well-cell capacitors are 0.2 pF, about the node's own capacitance. A larger
       boost and wider switches did not help. In the sign-off run of 45ea226 cell 3 reads
       6.07 kOhm at ss_cold free-running into 6.0 V, while capability at ss_cold is 97.1 uA and
       regulation holds the band.
     - ``switch_on_resistance`` (listed), ``capability``
   * - 27: in start-up the well cells' own wells trail, and n3 goes to -1.26 V.
     - blocks the start-up well rows
     - Partly fixed. The well cells share one well that holds the peak of w2 through a switch
       open only in the phi1 window and coupled to w2. n3 and the clock nodes are judged by the
       n+ rows.
     - ``well_pdiff_startup``, ``nplus_startup``
   * - 28: a resistance stalls the output at ss_cold, and a short window carries w2 past 13.5 V.
     - blocks the start-up rows or the w2 limit
     - A bias-derived current limit in the output cell was tried at six levels (design notes) and
       not kept, for the reason in case 18. The start-up bench prints w2's peak and the time to
       the band.
     - ``well_forward_startup``, ``highest_node``, ``startup_model``
