Output error budget
===================

The settled output of the pump follows the Dickson equation with N = 2 stages and the two
branches taking turns:

.. code-block:: text

   VOUT = VIN - VD1 + N (VIN / (1 + beta) - VD) - N IOUT / (2 f CP)

Each term below is measured on branch A in one settled period of the schematic at typical
(tt, 27 C, generator 0.30 V), unloaded, from the ``settle`` testbench run that also produces the
settled state of the spread testbench. ``python -m firkick.budget`` reads that run
(``make settle`` writes it to ``build/signoff/firkick.sim.settle``). Drops are taken at the end
of the phase in which each switch conducts, and each coupling loss is the plate step less the
pump node's step, one plate edge (0.3 us) after the change that lifts the plate.

.. list-table::
   :header-rows: 1

   * - Term
     - Measured (mV)
     - Plan, first cut (mV)
   * - Input VIN at the pump (generator 300 mV through 1 kOhm)
     - 298.6
     - 300
   * - Input switch drop VD1
     - -1.4
     - -25
   * - Plate swing, both stages (2 x 300.0)
     - 600.0
     - 585 (15 lost in drivers and source)
   * - Coupling loss to strays, stage 1 (beta about 0.05)
     - -14.6
     - -22
   * - Odd (hybrid) switch drop, resistor included
     - -38.0
     - -60
   * - Coupling loss to strays, stage 2 (beta about 0.10)
     - -27.2
     - -23
   * - Output switch drop
     - 0.4
     - -25
   * - Load term (detector at 0.43 nA, 2 x 0.43 nA / (2 x 100 kHz x 5 pF))
     - about -1
     - -20
   * - Sum, the output that the terms predict
     - 820.6
     - 710
   * - Settled output of the same run
     - 820.6
     -

The terms add up to the settled output exactly, because each is a difference of node levels
read in the same run. The load term is inside the measured drops and is given only as an
estimate.

The startup testbench gives 0.781 V at 1 ms at typical (schematic, in the whole sign-off run),
below the settled 0.821 V
because 1 ms is about 5.5 time constants of the 50 pF load through the pump's output resistance,
and the detector draws up to about 35 nA while OUT passes its threshold. The columns at
slow_cold and fast_hot, which finding R11 asks for, are not measured yet.
