Output error budget
===================

The settled output of the pump follows the Dickson equation with N = 2 stages and the two
branches taking turns:

.. code-block:: text

   VOUT = VIN - VD1 + N (VIN / (1 + beta) - VD) - N IOUT / (2 f CP)

Each term below is measured on branch A in one settled period, unloaded, with the generator at
0.30 V, on the extracted booster and pump with the clock driver and the detector on their
schematics. The runs are the ``settle`` testbench at each corner (``make budget``, which also
prints the terms through ``python -m firkick.budget``). The typical run is the same one that
``make settle`` uses for the settled state of the spread testbench. Drops are taken at the end of
the phase in which each switch conducts. Each coupling loss is the plate step less the pump
node's step, read at the node's highest value in the half period after the change that lifts its
plate, because a change at slow_cold takes up to 1.7 us.

.. list-table::
   :header-rows: 1

   * - Contribution to the output (mV)
     - typical, 27 C
     - slow_cold, 0 C
     - fast_hot, 70 C
     - Plan, first cut
   * - Input VIN at the pump (generator 300 mV through 1 kOhm)
     - 298.6
     - 299.4
     - 296.5
     - 300
   * - Input switch drop, -VD1
     - 1.4
     - 0.6
     - 3.4
     - -25
   * - Plate swing, both stages (2 x swing)
     - 600.0
     - 600.0
     - 598.8
     - 585
   * - Coupling loss to strays, stage 1
     - -11.3
     - -5.2
     - -19.6
     - -22
   * - Odd (hybrid) switch drop, resistor included
     - -45.2
     - -109.1
     - -39.1
     - -60
   * - Coupling loss to strays, stage 2
     - -18.3
     - -13.0
     - -32.9
     - -23
   * - Output switch drop
     - -9.4
     - -11.1
     - -30.1
     - -25
   * - Sum, the output that the terms predict
     - 815.7
     - 761.6
     - 776.9
     - 710
   * - Settled output of the same run
     - 815.7
     - 761.6
     - 776.9
     -

The input switch adds to the output, because P1A ends its refill a little above the average
VIN, which dips under each plate edge. The terms add up to the settled output exactly, because
each is a difference of node levels read in the same run. The load term is inside the measured
drops. With the detector's supply current at OUT = 0.7 V (0.56 nA at typical, 0.08 nA at
slow_cold and 12.2 nA at fast_hot, from the detector testbench), IOUT / (f CP) comes to about 1,
0.2 and 24 mV.

The odd switch dominates at slow_cold, where the slow PMOS and the resistor's forward drop take
109 mV. At fast_hot the leakage of every switch and the detector's current raise the stage-2 and
output terms instead.

The startup testbench of the same revision gives 0.778 V at 1 ms at typical, 0.701 V at
slow_cold and 0.759 V at fast_hot, each at its corner's own temperature with Vin 0.30 V, in the
clean-clone CI run. Each lies below the settled output of its corner because 1 ms is only a few
time constants of the 50 pF load through the pump's output resistance, and slow_cold, with the
largest odd switch drop, is also the slowest to rise.
