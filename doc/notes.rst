Design notes
============

Each note gives what failed, its cause and the fix. Figures are from schematic runs of the named
bench and corner.

Pump chain
----------

- The well cells had their wells on their own drains. Free-running into 120 kOhm at tt (pump driven
  by bench clocks) the source of the w1 cell stood 0.30 V above its well during transfer, because the
  drain sits below vout until the transfer ends. Each well cell now has a cross-coupled pair that
  holds its well at the higher of its source and drain.
- With that pair at 1 um, the regulation bench at tt and 50 uA showed w1 0.79 V above its well at
  every phi1 edge. The well could not follow a 2 ns, 2 V step through a 1 um device. The pair is now
  3 um, and the pump keepers were widened to 4 and 6 um for the same reason.
- The specification's literal technique, each pump cell's well tied straight to the node two cells
  ahead with no keeper, was run once on a copy of the netlist in which the keeper is replaced by a
  1 Ohm resistor from that node to the well. The schematic ``switch`` bench at ff_hot
  (free-running into 6.0 V) gave a switch terminal 1.33 V above its well, and the ``startup`` bench
  at tt gave 2.15 V, against 0.3 V. With the keeper the schematic sign-off run gives 0.92 V in the
  first and 1.06 to 1.12 V over the three corners in the second. The node two cells ahead is not the highest node at every
  instant: it sits below the switch at high battery and during start-up, so the direct tie
  forward-biases the wells, and the keeper is kept.
- The plan's well keeper (a high resistance from the node two cells ahead and a cross-coupled pair
  on the switch's own terminals) ties the well to the switch's drain during the whole off state, so
  the node two cells ahead never sets the well. The keeper is a two-level maximum instead. In the
  regulation bench at 2.5 V and 50 uA (tt) the wells sit on average within 0.03 V of the node two
  cells ahead (``well_below_ahead_max``).
- Cell 1's switch has a fixed source at vbat. A boosted gate parked near n1 would need more than one
  battery of boost at ss_cold, and with the bias transistor's gate on n2 the gate floats when the pump
  runs free. The gate is driven by an inverter on sw1 instead, with the bias transistor as its
  pull-up to n1. The pull-up then sees n1 against a 0 V gate, up to 6 V at tt, which is over the
  5.5 V stress limit (listed in ``signoff/pending``).

- A second version of the keeper added two devices that tie the well to max(source, drain) whenever
  one of the two is low, to close the second pair's dead zone. In the regulation bench at tt and
  50 uA the efficiency fell from 32 to 21 %, the wells sat 0.70 V below the node two cells ahead and
  the well margin got worse (1.02 V). The node two cells ahead was then feeding the switch terminals
  through the keeper. That version was dropped.
- Cell 2's on-resistance at ss_cold reads 1.7 kOhm at mid-window (``switch`` bench, 45 % duty),
  against the 750 Ohm budget. The bias transistor releases the gate at n1 plus its own threshold,
  which is about 1.9 V with its body on vout, so 2.3 V of boost leaves the gate at 2.06 V. The
  transfer still ends within the window (70 mV left), and the capability bench gives 105 uA at
  6.0 V at ss_cold. The row is listed.
- The well cell w1 forward-biased by 0.5 V at each phi1 edge in the regulation bench at tt. Its
  drain steps by about 2 V in 1 ns, and neither its keeper nor its bias transistor followed that
  fast. Wider devices (4 um bias transistor, 0.2 pF boost) did not help (0.56 V). A 0.2 pF MIM from
  each well cell's well to its drain makes the well follow the step, and the margin at tt came to
  0.35 V (0.25 V at 2.5 V). Coupling the pump cells' wells to both switch terminals the same way made
  ff_hot worse (1.1 V) and was dropped.
- At ff_hot the worst well is cell 3's, with n2 up to 0.9 V above it when phi2 rises. This is the
  high-battery regime of the first review: the node two cells ahead sits below the switch, and the
  keeper's second pair has little drive at that moment. The main-clock swing limiter is the cure
  (listed).

Pump chain, revision 2
----------------------

The figures below are from regulation runs at ff_hot and 120 kOhm of the schematic pump, with the
clock generator's output stages fed from an ideal rail at min(vbat, 2.5 V) in a scratch copy,
before the limiter was in. That rail is an experiment only and is not in any committed netlist.

- A sampled hold was tried first. A sampler kicked by the switch clock of the terminal's high
  phase copied that terminal onto a hold node, and the well took the higher of the hold and the
  node two cells ahead. The sampler ends its window after the next transfer has pulled the
  terminal down, so it holds the end of the transfer and not its peak. n2 stood 0.40 V above
  cell 2's well at each phi2 edge and the w2 well cell's drain 0.90 V above its well. The hold node
  itself sat above the well whenever the well followed the two-ahead node down, so its own p+
  was forward biased. Start-up at tt gave 1.10 V. It was dropped.
- With the two-ahead switch (xkd) gated by the hold or by mid, it conducts only once the two-ahead
  node is a threshold above them. As that node rose from below, the well stayed behind it by up
  to 0.96 V. Gating xkd from the switch's own drain left the same dead band wherever the two
  nodes sit less than a threshold apart (cell 3 against w1, 0.77 V). xkd's gate is now a node
  on the opposite phase (n2 for cells 2 and 3, w1 for the output cell), so it is fully on while
  the two-ahead node rises. Cell 1 keeps its gate on n1 so that xkd stays off while n3 is still
  below n1 during start-up.
- The specification's direct tie with the limited rail gave n2 0.72 V above cell 3's well. At
  high battery the node two cells ahead is low in the source's high phase whenever the clock
  swing exceeds three stage gains. A 5 x 5 um MIM from each well to the source's clock (the lift)
  raises the well by about 0.6 V in that phase. Cell 1's source is vbat and needs none.
- The w2 well cell's switch gate lagged its drain's 1 ns rise with a 1 um bias transistor against
  its 0.1 pF boost node. The switch conducted backwards and its well fell 0.7 V below the drain.
  The well cells' bias transistors are 4 um and their wells are coupled to the drain again.
- xkd of the output cell with its gate on n3 saw 5.52 V at tt (w2 high against n3 low). Its
  gate is on w1, which keeps it under two well swings.
- With the extracted pump the switch margins shrink at ff_hot, because the wells carry more
  capacitance. n3 stands up to 0.37 V above cell 3's well when phi1 rises (listed).
- Still open: the well cells' bias transistors park the switch gate one threshold above the
  output, so that p+ sits up to 1.0 V above its well after each fall of the drain, and xkd's
  source lags a rising two-ahead node by 0.4 to 0.9 V. Both are in ``signoff/pending``.

Pump chain, revision 3
----------------------

The figures below are from regulation runs of the extracted pump at 120 kOhm unless a run is
named.

- The main-clock edges into the pump are 0.3 to 0.5 ns long, because the pump capacitors float
  between transfers and the drivers see little load. A well with about 160 fF of drawn and
  junction capacitance cannot follow such a step through any keeper (xkd lagged n3 by 0.82 V at
  tt and 0.94 V at ff_hot in cell 1). Slower edges from split predrivers (fast turn-off, slow
  turn-on of the output devices) halved the lag in a schematic run at tt, but while both output
  devices were off the falling gate of the large pfet pulled phi1 0.5 V below ground through its
  Miller capacitance, and w1 fell 0.6 V under vout in that run. That driver was dropped.
- Each well is now coupled to the node it has to follow by a 0.29 pF MIM: cell 1 to n3, cell 3
  to phi1 (at ff_hot n3 rises above w1), the output cell to w2, and cell 2 to vout, where it
  only steadies the well. Cells 2 and 3 keep a smaller coupling to phi2 (0.1 pF) for the start
  of a burst at high battery, when n2 rises above vout and w1. Cell 1's small coupling is on
  phi1 and the output cell's on phi2. Coupling to the two-ahead node alone left cells 2 and 3
  0.56 V under n2 at ff_hot in a schematic run.
- The well cells' bias transistor parked the switch gate at a threshold above the output while
  the drain fell to the output, so its drain stood about 1.0 V above the well at every corner.
  It now sits in a well of its own, held at the higher of the gate and the drain by a 3 um pair.
  A 32 fF coupling of that well to the drain made it worse (0.61 V at tt), because the pair then
  let the well down to a threshold above the drain while the gate was boosted low, and it was
  dropped.
- The bias transistors of cells 2 to 4 lagged their falling drain by 0.7 V at ff_hot, because the
  gate node carries the 0.5 pF boost capacitor. They are 6 um wide.
- In a no-load regulation run at ff_hot the bias well of the w1 cell (bwellw1) stood 0.71 V
  under w1 at 33.90 us, the first phi1 edge after 34 us of idle, and then stayed 0.25 V under
  w1 and gatew1 for the whole phase. While the gate is parked on the drain both devices of the
  pair see no drive, so the pair has a dead band of a threshold. A third 3 um device (xgc),
  gated by the cell's source and tied from the drain to the bias well, now lifts the well with
  the drain. In the sign-off run of 49bc5ca the bias wells read 0.42 to 0.50 V, and at ff_hot
  with no load well_pdiff is set by ms3 at n2 (0.595 V, the well_forward case). Two cases
  remain. xgc also lets the bias well down with a falling drain faster than the gate follows
  (mbw2 at gatew2, 0.449 V at 27.104 us at tt and 120 kOhm, when phi2's fall takes w2 down by
  1.7 V in 1 ns). And the end of the switch window lifts the gate 0.7 V above the drain in
  0.5 ns, where the pair's device that follows the gate sees less than a threshold (mbw1 at
  gatew1, 0.46 to 0.48 V at ss_cold). A 10 um bias transistor in the well cells moved tt's worst
  to the second case (0.450 V at 17.3025 us) and gave 0.568 V at ff_hot, and was not kept. With
  it, an 18 fF coupling of the bias well to the switch clock, which lifts the gate at the end of
  the window, gave 0.728 V against 0.797 V in a pair of schematic runs at tt and 120 kOhm, with
  the worst moved to mbw2's drain side (w2), and was not kept.
- With these changes the pump delivers more. At tt the free-running output at 2.5 V and 30 uA
  (agreement bench) rose from 8.48 to 8.62 V, and the efficiency at 2.5 V and 50 uA (regulation
  bench) from 40.6 to 41.9 %, both extracted, the earlier figure from a run of commit 9eeea69
  and the later from the sign-off run of d0e225e.

Pump chain with wells from the chain
------------------------------------

The figures below are from ``signoff sim signoff/sonrise.toml BENCH --schematic`` runs of the
named bench and corner, with the pump as a schematic, unless a run is named otherwise. The keeper
revisions above are superseded by this chain.

- The two-ahead nodes of cells 2 to 4 came from the regulated output, so at every burst start n2
  and n3 stood above them. The well cells now branch from n3 (w1 on phi2, w2 on phi1), and each
  switch's well is tied straight to n3, w1, w2 and w2. In the first regulation runs of this
  chain every main switch stayed within 0.05 to 0.15 V of its well at tt and ff_hot, and the
  worst figures moved to the well cells. The keepers and couplings were removed.
  The ``well_ahead`` row, the mean of a well below the node two cells ahead, reads exactly 0 with
  the wells tied to those nodes, so it could not fail and was removed. The ties are checked by
  LVS of the drawn pump, and the planted layout fault that straps cell 2's well to vout is
  caught there.
- The well cells' own well first held the peak of w2 through a device gated by w1. While the
  clocks are parked w1 stands one well swing under w2, so that device stayed on and let the well
  down to w2 (8.04 V against a 10.0 V peak at tt, 120 kOhm). Its gate is now coupled to phi1s,
  so it conducts only inside the phi1 switch window, when w2 is at its peak.
- Without a capacitor of its own the held well fell 0.77 V when w1 fell 2.2 V at the end of phi2
  (ss_cold, 4.305 us), through the junctions of the devices on w1, and gatew2 stood 0.67 V above
  it. A 0.29 pF capacitor to vss fixed that, but with a two-diode release the well then sat only
  two thresholds over w2 while parked at ff_hot (8.43 V against 9.23 V at the next phi1 edge). The
  release has four diodes.
- With the well anchored to vss, the first phi1 edge of every burst lifted w2 0.33 V (tt, no load,
  24.1023 us) to 0.41 V (ff_hot, 120 kOhm) above the held peak. The clock rail stands at 2.55 V
  between bursts and sags to 2.26 to 2.43 V within one, so the first step of w2 is taller than
  the steps whose peak the well holds. The well is now coupled to w2 by 0.1 pF and has no
  capacitor to vss, so it moves with most of each step (1.13 V of a 1.27 V fall at tt, 1.455 us,
  in a schematic run), and the hold gate is coupled to w2 by 50 fF. A capacitor of 0.2 pF to vss
  beside the coupling brought the first-step overshoot back (0.34 and 0.39 V at tt and ff_hot).
  With the coupling the hold gate stood 0.37 V above the well after phi1
  fell (ff_hot, 25.5544 us), because its parking device had its gate on w2 and saw less than a
  threshold. It is now gated by gatew2, which is boosted low in every phi2 window.
- gatew2 trailed the 0.4 ns fall of w2 by 0.5 V and stood 0.37 to 0.9 V above the well (tt,
  2.7548 us). Each well cell's gate is now coupled to its own clock by 0.1 pF besides its boost,
  and its bias transistor is 8 um wide. The same trailing on a rising drain let the switch
  conduct back and cost w2 about 0.5 V of its step.
- Bleeds of four diodes from w1 to n3 and from w2 to w1 conduct at ff_hot while pumping, because
  w1 stands up to a well swing and a clock swing (about 4.3 V) above n3, and were made six
  diodes long. In the ``.ci/run`` of f2a65e8 (extracted pump, stopped before its end) the first tap of each stack stood
  0.35 to 0.46 V above the held well at tt, because the tap follows a step of w2 that the well
  follows only in part. In a well of their own on their top node the stack from w1 to n3 put
  n3 0.67 to 0.86 V above w1 while n3 charges w1 in phi1, so both stacks sit in the well on w2.
  In that run mbw1, gated by n3, saw 5.89 V at ss_cold and 5.64 V at tt in start-up and at the
  re-enable, because the output pins n3 low while w1 keeps its charge. The stack from w1 to n3
  was cut to four diodes (5.83 V at ss_cold, extracted), three (5.57 V) and two long ones
  (4.95 V, schematic; mbw1 no longer the worst device). Two diodes pass a few uA in phi2 while
  pumping, and the efficiency at ss_cold and 50 uA stayed at 44.9 % in a schematic run.
- The regulation bench started with en low for 200 ns and left the limiter's pass gate to the
  operating point with en low, so at ss_cold the rail came back at 1.3 to 1.7 V for the first
  two bursts, and the second burst, which the ripple row counts, fell to 5.893 V (ripple
  128 mV in the same run). A short en-low pulse leaves the pass gate where the
  loop holds it, because the limiter's series switch keeps its charge, so the bench now starts
  the gate there (vss in dropout at 2.5 V), and a ``signoff sim`` run of the regulation bench at
  ss_cold and 120 kOhm then gave 52 mV (extracted).
- With the revision-3 well cells at 0.5 pF, w1 stepped by 2.0 V at ss_cold, cell 3's source sat
  2.95 V under its well and the switch bench read 2.5 kOhm for cell 3. A 1.06 pF boost capacitor
  made it 3.2 kOhm, because the bias transistor, in the same well, then parked the gate higher.
  With 0.2 pF well cells cells 2 and 3 read 0.9 and 1.7 kOhm. Cells 2 and 3 at 60 um did not
  raise the drawn pump's current at ss_cold. ``switch_on_resistance`` stays open.

Start-up of the chain
---------------------

The start-up bench at tt, from the bench's initial state of that time (chain a threshold per cell
under vbat, w1 and w2 near 0 V), unless named otherwise. Each limit below was a copy of the
netlist with the output cell changed as described; none of the copies is committed.

- A plain output switch pins n3 to the discharged output, so n3 falls under vbat at every phi1
  fall and cell 1's well (n3) stays up to 2.02 V under vbat until vout passes about 5.4 V (2.02 V
  at tt and ff_hot, 1.89 V at ss_cold; in the band after 21.3, 14.1 and 34.7 us). From the state
  of a long disable (``benches/disable_long.sp``) the chain from n3 up keeps its charge, and the
  same switch reads 1.98 V at tt and 2.02 V at ff_hot.
- Output switch as a current source while phi1 is high, its gate held one replica gate voltage
  under n3 by a 1/80 replica with 5.6 uA from phi1, and a 0.5 pF boost: 1.85 V, and 6.83 V of
  gate stress, because the boost drove the gate 2.5 V under the replica's level and the replica
  lifted it back only slowly.
- A 1/40 replica with 11 uA and a 0.1 pF boost: 1.33 V, gate stress 6.19 V, in the band after
  35.9 us. The mean output current was about 230 uA, not 140 uA, because the switch's
  drain-source voltage is several volts while the replica's is one gate voltage, and at
  L = 0.5 um the channel-length modulation adds half again.
- 5.7 uA: 1.10 V, gate stress 5.11 V, 45.2 us at tt, but 70 us at ss_cold, past the bench's 60 us.
- 3.7 uA: 1.13 V, gate stress 5.11 V, 50.7 us at tt. The forward bias is confined to the first
  12 us (ms1, ms2 and ms3 while the chain builds up from w1 and w2 near 0 V). From 15 us on every
  switch terminal stays at least 0.19 V inside its well, and from 30 us at least 0.95 V. At
  ss_cold the output was at 4.68 V after 60 us.
- 2.2 uA from phi1 and a second part from vout through 1.3 MOhm, so the limit grows as the output
  nears its level, where the chain stays in order without one: 1.14 V and 46.6 us at tt, 1.20 V
  and 33.2 us at ff_hot, 1.15 V and 57.9 us at ss_cold.
- None of these limits was kept. Near 6.0 V the switch works in triode at the replica's small
  overdrive, so the drawn pump alone (``pump_block`` bench of ``signoff/pump.toml``) gave 85 to
  90 uA at ss_cold against its 95 uA row with the limit, and 115.5 uA without it. Raising the
  part from vout enough to meet that row (540 kOhm, 99.4 uA) let the chain fall out of order
  again free-running at ff_hot (``switch_well_free_running`` 0.34 V, 0.64 V with 360 kOhm),
  where the stage gain into 6.0 V is 0.8 V against a 2.55 V clock swing. The limit trades the
  drawn pump's current at ss_cold against order at ff_hot, and no single reference met both.
  The well rows of start-up and ``switch_well_free_running`` stay open.
- Free-running into 6.0 V at ff_hot with the plain switch, n3 falls to 3.47 V at each phi1 fall,
  under the 3.6 V battery that is cell 1's source, and the switch bench reads 1.01 V. With the
  limits above it read -0.53 V (3.7 uA) and 0.03 to 0.28 V (with the part from vout).
- The well cells' follow coupling costs about 7 % of the drawn pump's current at ss_cold (99.4
  against 92.9 uA in ``pump_block`` runs of the schematic with the limit), and without it gatew2
  trails the fall of w2 again (``well_pdiff`` 0.79 V at ff_hot and 0.43 V at tt, 120 kOhm). It is
  kept.
- Two start-up runs at ss_cold left the w2 cell with its gate near 0.25 V, its switch on in both
  phases and w2 equal to w1, because the bias transistor parks the gate only once w2 stands above
  w1. The gate had been pumped down through its own p+ above the well. A long diode (xlift) now
  lets a gate left low back up to a threshold under the drain.

Clock generator and limiter in whole-circuit runs
-------------------------------------------------

- Two regulation runs at ff_hot and 120 kOhm (schematic pump, 5.25 us and 21.75 us) showed a phi1
  pulse of about 5 ns that started 46 ns late in the clock's high half and overlapped the start of
  phi2. The same decks rerun with more nodes saved did not repeat it, so its cause was not found.
  Where it falls, it lifts gatew2 0.3 to 0.9 V above the held well.
- In the first microseconds of a regulation run at ss_cold the main clocks swing only 1.3 to
  1.7 V, while the limiter brings up its pass gate after en rises, and phi1 dips 0.46 V under vss
  before each rise (bn1's source in the pump, at 1.81 us). The n+ row of the regulation bench
  reads that dip.

Benches
-------

- The first start-up run took 12 CPU minutes for 102 us, because a 0.5 ns print step also caps the
  time step. A 5 ns print step and the KLU solver bring a 12 us run from 69 to 61 s. The clock
  generator's edges dominate the rest. The divider's 20 res_xhigh_po units cost about a fifth.
- A whole-circuit run at ss_cold stopped at 10 ps with a time step too small on a keeper's mid node.
  Only the main nodes had initial values, so every well, gate and mid node started at 0 V against a
  2.5 V supply. Every bench that starts near regulation now takes the whole idle state of the pump
  from ``benches/near_trip.inc``, read off a regulation run at tt between two bursts.
- The first regulation runs started from guessed node levels. The first 4 us then held a 190 mV
  excursion and a 7.8 V gate stress that steady skip mode never shows. The idle state above fixes
  this too.
- The capability bench first printed -105 uA at ss_cold, because its probe took the current of the
  holding source with the wrong sign. It delivers 105 uA.
- In ``benches/switch.sp`` a ``.meas`` on ``i(@m...[id])`` found no vector. Inside ``.control`` the
  device current is named without ``i()``.
- With the pump drawn, every bench simulates its extraction, whose devices are renumbered, so the
  device currents of the switch bench and of the model's switch run found nothing. A switch
  current is now read as C dV/dt of the capacitor it charges, with C from a probe of four MIM
  units at the same corner.
- At ss_cold the first burst of a no-load regulation run came from n2 at 1.5 V, because the idle
  state had been read at tt and shifted by vdd, and it gave 6.05 V of gate stress at 1.8 us. The
  idle state is now a Dickson ladder of equal stage gains at each corner.
- Two ``signoff sim`` runs of one bench in one tree at the same time refuse to start. Each needs
  its own ``--out``.
- Under eight parallel runs the 102 us start-up run took close to its 20 minute limit, and in a
  loaded run at tt and ss_cold it was stopped there. Every corner is in the band within about
  40 us of enable, so the run now ends at 72 us. The regulation bench covers the steady state.
- The sign-off of commit d0e225e took 39 minutes on eight cores (``make layout`` and
  ``signoff/sonrise.toml``), against an aim of 30 minutes. By the run folders' times the twenty
  mismatch runs of the regulation bench took 37 % of the run time, the other regulation runs
  18 %, the limiter's transient runs 17 % and start-up 11 %. A no-load run needs 150 us, because
  at ff_hot the fifth burst started at 111 us in the previous version and the ripple row needs
  five. A 20 ns step cap in place of 5 ns saved 5 % of a 50 us no-load run at tt, because the
  clock edges set the steps.
- The whole ``.ci/run`` of commit cc0ffac took 35.9 minutes on a fresh clone (``signoff/sonrise.toml``
  28.0 minutes for its rows and 7.1 minutes for the planted faults). By the run folders' times
  the regulation bench used 60 % of the simulation time, start-up 16 % and the limiter's
  transient 10 %. The planted pump fault runs the agreement bench at three corners, two at a
  time, so it alone takes about 7 minutes after the rows.
- A mismatch sample of the regulation bench is now judged for the band alone over two bursts
  after the first. Mismatch samples run at tt only. In the no-load runs of that sign-off run
  the band figures after the second and after the last burst agree to 0.2 mV, and the third
  burst of the ten samples starts at 38.9 to 53.6 us, so a no-load sample ends at 65 us. The
  nominal no-load runs need the fifth burst, which starts at 78.6 (ss_cold), 82.9 (tt) and
  109.5 us (ff_hot), and end at 125 us (150 us before). Loaded samples keep 40 us, because at
  120 kOhm the band still widens by about 5 mV over that run.
- Start-up ends at 60 us (72 us before). The slowest corner is in the band 32 us after enable,
  and the latest worst figures of a start-up run (kb2's gate stress and cl3's junction at
  ss_cold) fall at 54.9 and 56.8 us, in the steady state that the regulation bench also judges.
- With these shorter runs the whole ``.ci/run`` of commit 49bc5ca took 29.6 minutes on a fresh
  clone (``signoff/sonrise.toml`` 21.8 minutes for its rows and 7.1 minutes for the planted
  faults), with the same eight rows open as before. The run of cb1e13c took 28.9 minutes and
  gave the same table.
- With the chain of this revision (more devices in the extracted pump) the whole ``.ci/run`` of
  commit 67b3a27 took 26.2 minutes on a fresh clone of an otherwise idle machine
  (``signoff/sonrise.toml`` 20.5 minutes for its rows and 5.2 minutes for the planted faults).
  The start-up bench took 4.4 to 6.0 minutes and the restart bench 2.8 to 4.0 minutes at a
  corner in the run of 45ea226, under half of their 20 and 12 minute limits.
- The agreement run capped its step at 0.2 ns. At 1 ns its transistor run at tt took 2.1 minutes,
  against 8.7 minutes at 0.2 ns in the sign-off run of the previous version, which shared the
  machine with more runs.
- The agreement run started the well cells one well swing above their low levels. With the
  well cells' bias transistors in their own wells that state never lets the w1 cell's switch
  turn on, because its bias transistor holds the gate on w1 while w1 stays more than a threshold
  above vout, and w2 rose to 13.9 V at tt. The well cells now start at their low levels.

Comparator and divider
----------------------

- The first comparator decided in 330 to 490 ns. Inside the hysteresis band the first-stage output
  rested about 0.5 V from the second stage's threshold, and 3 mV of overdrive left only about 50 nA to
  slew it. A diode unit on that node limits the gain, and a weak-inversion differential second stage
  follows. The delay is now 89 to 174 ns over the three corners in the sign-off run (schematic),
  still over the 60 ns budget (listed).
- The first hysteresis was 6.7 mV, because the input pair sat in moderate inversion. A larger pair and
  a tuned hysteresis sink give 2.1 to 2.4 mV over the three corners.
- A mirror of a W = 8 device against a W = 4 diode gave 1.68 uA for 2.07 uA, because the kit's models
  are binned by width. Every mirror is built from repeated unit devices.
- The comparator output went high at once on enable, because its second stage was parked high while
  disabled. It is now parked low, which reads as skip.
- Wake-up takes 0.5 to 0.8 us against 150 ns. The input pair's gate capacitance kicks the divider tap
  by 45 to 86 mV when the tail current starts, and the tap recovers through about 270 kOhm and 2 pF.
  Tying the pair's well to vbat rather than to the tail halved the wake time. vref now reaches its
  input device through a replica of the tap's impedance (two divider units and 2 pF), so the kick is
  common mode. With the whole 270 kOhm the wake-up came to 192 to 250 ns (``comparison`` bench, three
  corners), but the regulation bench then overshot to 6.30 V at ff_hot, because the reference side
  now recovered last and the comparator asked for cycles for about 1 us. Half the impedance (135 kOhm
  and 2 pF) gives 5.93 to 6.04 V at tt and 5.96 to 6.13 V at ff_hot at 50 uA. Before the replica the
  first burst came about 2 us late and the ripple at 50 uA was 155 mV at tt. The replica node must
  start at 0.6 V in every bench, as vref has settled long before enable.
- The repeated-enable bench printed nothing at first, because a ``.meas`` in the netlist is not a
  variable that ``.control`` can echo. The measure now runs inside ``.control``.
- Offset sigma is 1.87 mV over 30 samples against 1.5 mV. About 400 um2 per input device would be
  needed, which would raise the kick and the delay further.
- The comparator and divider netlists were first typed out by short scripts and then edited by hand.
  The scripts are not kept, because the edited files no longer match them.

- The comparator was rebuilt for speed and offset (comparison bench, schematic). In the first
  cut an internal node railed inside the hysteresis band and then slewed back on the tens of nA
  that 3 mV of overdrive gives. A cascoded 250/2 um pair into poly loads, two small gain stages
  and a decision stage keep every node but the last one within its tail current times its load.
  In the sign-off run (schematic) the delay is 38 to 43 ns, the wake-up 41 to 93 ns and the
  offset sigma 0.79 and 0.82 mV (30 samples at tt).
- The comparison bench read the divider ratio while the enable kick was still on the tap, so
  the step past the upper trip gave about 1.7 mV of overdrive instead of 3 mV. The ratio is read
  before enable.
- The divider's spread came from its two lower units. 300 kOhm units with a lower leg of four
  units in series-parallel give 0.13 % sigma over 30 samples in the sign-off run.
- The late first request after enable came from the bench, which started every comparator node
  at 0 V under uic, and from the half-impedance reference replica. The replica has the tap's
  whole impedance and the regulation benches start from an operating point with en low. The
  first burst now follows en by about 200 ns at ss_cold and 50 uA.
- In the whole circuit the limiter's first version took up to 111 us to bring a discharged rail
  up, so the pump did not run at all in a 150 us no-load run at ff_hot. The rail now keeps its
  charge through a disable, and benches that start between bursts hold it at its level. With the
  rail discharged the output fell 480 mV at ss_cold and 50 uA before the first burst.
- At ff_hot start-up n2 fell to -0.96 V when phi2 fell, because the output still near 0 V had
  drained the chain, and n1 against n2 gave 5.54 V of gate stress on ka2 and the switch. An nfet
  clamp from vbat on n1, n2 and n3 lifts them toward vbat less a threshold, and the stress came to
  5.08 V. The 2 um clamp cannot hold n3 through a 0.4 ns phi1 fall, which needs tens of mA, and
  n3 still falls to -1.2 V in start-up (listed as ``n3_below_ground_startup``).

Clock swing limiter
-------------------

Figures are from the limiter bench (schematic) unless a run is named.

- The pump takes 25 to 40 pC from vclk within about 10 ns of each main-clock edge (40 pC per
  phi1 phase at ff_hot, 3.6 V, free-running into 6.0 V), not 20 pC over a transfer. No loop on a
  few uA answers that fast, so a 150 pF rail capacitor carries each edge and the loop refills it
  at the mean current.
- With a Miller capacitor smaller than the pass gate the idle phase margin was 21 to 39 degrees.
  A 2 pF Miller capacitor, output mirrors of 2 and a tail of a few nA give 69 to 87 degrees.
- A first slew boost fed back one branch current instead of the difference and latched at 44 to
  67 uA. A boost on the difference then made the pumping level ride 0.1 V high through
  rectification. Both were removed.
- A replica and a kick at wake-up pushed the rail from 2.55 V to 3.1 V and then to vbat at
  ff_hot. They were removed.
- Pulling the pass gate to vbat at every disable collapsed the rail to about 1.0 V at ss_cold and
  2.5 V, and the dropout reached 0.33 V. A series switch now blocks the current while en is low
  and the gate keeps its charge, and a pull-down starts the gate while the rail is under two
  thresholds.
- The rail-low detector first sat at one diode drop, and at ff_hot it pulled the gate all the
  time, so the pumping level was 2.66 V. Its pull-down is now a long 0.42/4 device.
- From a fully discharged rail the limiter still takes 2.9 to 5.6 us, and at ff_hot, 3.6 V and
  no load that start overshoots to about 2.7 V. Listed.
- The level spread with about 46 mV sigma over 30 samples, and 10 of 60 samples fell outside
  2.4 to 2.6 V. Each device's threshold was referred to the level with a 1 mV source in series
  with its gate (tt, 3.0 V, loop mode). The diode loads (2 um2) and the output mirrors (4 um2)
  gave 80 % of the spread, because the diode loads leave the first stage a gain near one. Both
  were scaled by four in width and length, so the currents stay where they were. In a limiter
  bench run with the previous pump the spread came to 17 mV sigma, with all 60 samples between
  2.514 and 2.585 V. In the sign-off run of d0e225e the 57 measured samples lie between 2.516 and
  2.586 V. The input pair now has the largest share.
- Every loop-mode operating point of the limiter bench failed the direct solve, and gmin stepping
  then found it. On the way an xhigh_po divider unit could overflow (``out of range for ^``),
  which voids the run, and in the sign-off run of the revised pump three limiter rows read "not
  measured". A shunt from every node to ground (``rshunt``, 1e12 to 1e15 Ohm) sent one or two
  other runs to a second operating point with the rail at the battery. Three causes were found.
  The transient's unpowered copies shared the deck. The loop was broken with 1 MH and 1 F, and in
  up to 17 of 64 runs at a corner that copy's operating point had its divider at hundreds of
  volts, where the voltage coefficient of the poly resistor model turns the body resistance
  negative. And the ends of each poly resistor inside the model started at 0 V, so the direct
  solve diverged. The operating point, supply and loop gain now have a deck of their own
  (``limiter_loop``) with powered copies only. The loop gain is taken by double injection on a
  closed loop (a series voltage, then a shunt current at the input side), which agrees with the
  broken loop within 0.1 degree where both converged. Node sets reach into every poly resistor,
  the direct solve is skipped, and a divider node outside the rails sends the solve to a 300 us
  power-up transient, after which the supply is not printed, because the source currents of
  that solve are not the quiescent ones. In runs of the new deck at the three corners (schematic
  limiter, 64 runs each) every run is measured, the power-up solve ran in 2 runs at ss_cold, the
  level is 2.550 to 2.559 V, the 30 mismatch samples at 3.0 and 3.6 V lie between 2.519 and
  2.589 V, and the phase margin is 66.8 to 82.5 degrees. A mismatch sample is judged for the
  level alone and skips the loop gain, which takes a corner's 64 runs from about 100 to 25 s on
  eight cores.
- The limiter bench's free-running chain stopped at 10 ps with a time step too small at ff_hot
  and 2.5 V under uic. It now starts from an operating point.

Clock generator
---------------

- Skip never took effect at first, and a run that should have skipped drew 1.2 mA. The slave latch
  took its input through a transmission gate from the master's storage node, and during the skew
  between clkb and ck the slave's feedback flipped that node. Every clocked stage now uses clocked
  inverters, driven from the master's buffered output.
- The switch clocks were nested inside their main clocks by only 0.1 to 0.2 ns at the end of a phase.
  A weak pull-down in the command gate now delays only the main clock's fall, and the sense inverters
  into MIM loads delay the switch clock's start.
- Long-channel sense inverters spread 2.7 times across the corners and left 23 ns of switch on-time
  at ss, 85 C and 2.5 V. Minimum-length inverters into MIM loads spread 2.3 times. A MOS capacitor
  load was worse (2.8 times), because its capacitance falls below threshold.
- g1 rose 0.15 ns after ck fell at the fast corner, a glitch risk on the phase 1 request. The slave's
  NOR has a minimum-size pull-up.
- The latency from a comparator edge to the first changed cycle is 155 to 159 ns, not the plan's
  100 ns. Sampling on the falling edge of clk leaves up to one period before the sample and half a
  period after it.
- Crossings run once outside CI (ss at 85 C and 2.5 V with the high MIM corner) give 21 ns of switch
  on-time against 25 ns and a 3.2 ns main-clock edge against 3 ns. ff at -40 C and 3.6 V gives a gap
  of exactly 2.0 ns. These are listed.
- In the crossings of this version (``make crossings``, clock bench, schematic clock generator
  into MIM units that stand for the pump) every edge and the switch on-time are met, but the gap at ff,
  -40 C, 3.6 V with the high MIM corner is 1.95 ns against 2 ns. The gap is the rise of a sense
  node into a MIM load, which the fast, cold devices at 3.6 V charge quickest. Weakening that
  pull-up would also cut the switch on-time at ss, 85 C, 2.5 V, which is 25.03 ns against 25 ns,
  so it was not changed and the case is listed as ``clock_gap_ff_cold_high``.

Model
-----

- With the pump law in the form coth(T / (2 Ron C)) the fitted parasitic came out negative at
  ss_cold, because the transistors deliver more than that form allows. Each transfer joins two pump
  capacitors in series, so the loop holds C/2 and decays with Ron C / 2. The model uses
  coth(T / (Ron C)). The model bench of the sign-off run (model, schematic parameters) then fits a
  parasitic of 6 % of C at ss_cold, 12 % at tt and 17 % at ff_hot. The sizing rule Ron < T / (3C) is
  therefore conservative for this chain.
- Ron read at mid-window is at the solver's noise at tt, where the transfer is already over. The
  model bench takes Ron over the part of the last transfer that carries 10 to 50 % of the peak
  current.
- The parasitic is fitted, not read from the netlist. It absorbs the charge lost to reverse
  conduction at the clock edges, which is several times the capacitive share at tt.
- The model's transistor runs stalled in their first picoseconds under ``uic`` and failed at
  ss_cold on the reg_en source's branch. They start from an operating point with en low, which
  resets the clock generator, and feed reg_en through 1 kOhm.
- The agreement run took 6.5 minutes with a 1 nF hold capacitor. It uses 30 pF and 10 us instead,
  which changes the settling time but not the output voltage, and checks that the output has
  settled (``agreement_settled``).
- Nested braces in ``.ic`` expressions broke ngspice's parser. The initial values are written as
  numbers.
