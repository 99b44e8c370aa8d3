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

Not run
-------

The clock generator, the pump switch bench and the limiter were not run at the crossings in
this version. The first cut's clock generator gave 21.0 ns of switch on-time against 25 ns and
a 3.2 ns main-clock edge against 3 ns at ss, 85 C, 2.5 V with the high MIM corner, and a gap of
exactly 2.0 ns at ff, -40 C, 3.6 V. These cases are listed in ``signoff/pending``.
