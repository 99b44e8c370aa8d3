Crossings
=========

The sign-off corners are tt, ss_cold and ff_hot. The crossings below are the other ends that the
specification's ranges allow, defined in ``crossings/crossings.toml`` and run by
``make crossings``, one run of each block's shortest bench at each crossing, outside CI. The
pump is simulated from its extraction. Every figure is from one such run of this version
(``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Battery
     - Temperature
     - Resistors, MIM
   * - ``ss_hot_low``
     - ss
     - 2.5 V
     - 85 C
     - high, low
   * - ``ff_cold_high``
     - ff
     - 3.6 V
     - -40 C
     - high, high
   * - ``ff_hot_low``
     - ff
     - 2.5 V
     - 85 C
     - typical
   * - ``ss_passives_high``
     - ss
     - 3.0 V
     - 27 C
     - high, high
   * - ``ff_passives_low``
     - ff
     - 3.0 V
     - 27 C
     - low, low

Comparator and divider
----------------------

Every comparator and divider row is met at every crossing but one. The comparator draws
8.41 uA at ``ff_passives_low``, over the 8 uA that its row holds at tt only, because the low
resistors raise its bias by about a fifth. The slowest decision is 58.2 ns at ``ss_hot_low``
against 60 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply (uA)
     - Hysteresis (mV)
     - Delay rise, fall (ns)
     - Wake (ns)
     - Divider (uA)
   * - ``ss_hot_low``
     - 4.68
     - 2.15
     - 58.2, 58.1
     - 67.6
     - 1.74
   * - ``ff_cold_high``
     - 7.92
     - 1.93
     - 38.1, 33.1
     - 51.0
     - 1.74
   * - ``ff_hot_low``
     - 5.74
     - 1.73
     - 48.2, 48.1
     - 73.0
     - 2.00
   * - ``ss_passives_high``
     - 5.94
     - 2.22
     - 43.2, 43.1
     - 61.4
     - 1.74
   * - ``ff_passives_low``
     - 8.41
     - 1.75
     - 33.2, 33.1
     - 39.5
     - 2.36

The divider ratio is 0.10014 at every crossing. Note that ngspice drops the temperature
coefficient of res_xhigh_po, so the divider current above is its 27 C value at every
temperature. By the kit's equations the divider draws about 1.47 uA at ``ff_cold_high``, under
the 1.6 uA minimum of ``divider_current``. This is listed in ``signoff/pending``.

Clock generator
---------------

The clock generator meets every row at four crossings. At ``ff_cold_high`` the least
non-overlap is 1.95 ns against the 2 ns of ``clock_gap``, because the gap is the rise time of a
sense node into a MIM load, and the fast, cold devices at 3.6 V charge it quickest. The least
switch on-time is 25.03 ns at ``ss_hot_low``, so a longer gap cannot simply be bought with a
weaker sense pull-up. The miss is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gap (ns)
     - Switch on (ns)
     - Nesting (ns)
     - Slowest edge (ns)
     - Latency (ns)
   * - ``ss_hot_low``
     - 4.53
     - 25.03
     - 2.76
     - 2.72
     - 160.1
   * - ``ff_cold_high``
     - 1.95
     - 33.42
     - 1.06
     - 2.31
     - 153.0
   * - ``ff_hot_low``
     - 3.27
     - 28.31
     - 2.02
     - 2.59
     - 157.3
   * - ``ss_passives_high``
     - 3.77
     - 27.35
     - 1.92
     - 2.94
     - 157.3
   * - ``ff_passives_low``
     - 2.33
     - 32.96
     - 1.50
     - 2.13
     - 154.0

Runts, parking errors, hold cycles (2), pulse width and the sweep are met at every crossing.

Pump switch
-----------

The switch bench runs the whole circuit free into 6.0 V, with the pump from its extraction. Its
two open rows at the sign-off corners are open at the crossings too. The on-resistance is
974 Ohm at ``ss_hot_low`` against 750 Ohm, and a switch terminal stands up to 1.04 V above its
well at ``ff_cold_high`` (``switch_well_free_running``, 0.3 V). Gate drive stays at or under
4.54 V.

.. list-table::
   :header-rows: 1

   * - Crossing
     - On-resistance (Ohm)
     - Terminal above well (V)
     - Gate drive (V)
   * - ``ss_hot_low``
     - 974
     - -0.13
     - 2.92
   * - ``ff_cold_high``
     - 230
     - 1.04
     - 4.54
   * - ``ff_hot_low``
     - 679
     - -0.16
     - 2.95
   * - ``ss_passives_high``
     - 570
     - 0.40
     - 3.77
   * - ``ff_passives_low``
     - 423
     - 0.42
     - 3.61

Limiter
-------

The limiter's transient bench (``limiter``) and its operating-point bench (``limiter_loop``)
meet every row at every crossing. The supply is 3.06 uA at ``ff_passives_low``, over the 3 uA
that ``limiter_supply`` holds at tt only, because the low resistors raise its bias.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Level (V)
     - Phase margin (deg)
     - Dropout (mV)
     - Droop (mV)
     - Supply (uA)
   * - ``ss_hot_low``
     - 2.550 to 2.556
     - 71.6
     - 10.7
     - 182
     - 2.22
   * - ``ff_cold_high``
     - 2.550 to 2.552
     - 57.7
     - 8.3
     - 183
     - 2.29
   * - ``ff_hot_low``
     - 2.550 to 2.558
     - 68.4
     - 10.9
     - 182
     - 2.63
   * - ``ss_passives_high``
     - 2.550 to 2.553
     - 70.3
     - 11.4
     - 174
     - 2.19
   * - ``ff_passives_low``
     - 2.550 to 2.553
     - 63.6
     - 8.4
     - 190
     - 3.06

The level is taken at 3.0 and 3.6 V, idle and at 600 uA, and the phase margin is the least of
those four runs. The rail settles at once after a short disable at every crossing, and draws
at most 40 nA with en low.
