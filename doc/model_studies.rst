Model studies
=============

These records are too long for CI and run on the real-number model with its parameters from the
transistor block runs at tt (``make -f models/Makefile studies CORNER=tt``, model, schematic
parameters). The run of this version gave:

.. list-table::
   :header-rows: 1

   * - Study
     - Figure
     - Result
   * - Load step, no load to 50 uA
     - output before, after, lowest
     - 6.026 V, 6.013 V, 5.973 V
   * - Battery sweep, 2.5 to 3.6 V over 1 ms at 50 uA
     - lowest and highest output
     - 5.973 V, 6.076 V
   * - Battery sweep
     - cycles issued at the low and high end
     - 40 %, 19.5 %
   * - Ripple, no load
     - peak to peak, strongest tone
     - 67 mV, 30 kHz
   * - Ripple, 50 uA
     - peak to peak, strongest tone
     - 80 mV, 510 kHz

The studies were not run at ss_cold or ff_hot. The model does not carry the comparator's wake-up
after enable or its ringing, so these figures describe steady skip mode only.
