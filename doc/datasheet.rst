Firkick datasheet
=================

Firkick starts a thermoelectric harvester from nothing. It takes a 0.30 to 0.40 V generator with
1 kOhm of source resistance and an external 100 kHz clock, and lifts a discharged 50 pF output
above 0.55 V within 1 ms at every process corner from 0 to 70 C. Its ready detector, powered from
the output, then enables the main boost converter. Firkick is built on IHP SG13G2 with the
kit's 1.2 V MOS devices, rhigh resistors and MIM capacitors, and has no supply other than the
generator.

The pump is a dual-branch, two-stage hybrid cross-coupled Dickson pump. In each odd switch an
rhigh resistor replaces the weaker device, and a Nakagome-cell booster drives the input switch
gates at about twice the input. A self-timed clock driver runs every change of phase in the order
gate down, plate up, plate down, gate up.

.. code-block:: text

    generator               +------------------+ PH1 PH2 (0..VIN)     +------------+
    Vg --[1 kOhm]--+--VIN-->| clock driver     |--------------------->|            |
                   |        |  doubled rail,   | BK1 BK2 DN1 DN2      |    pump    |--OUT--+--[50 pF]
    CLK (100 kHz) --------->|  sequencing      |------+               |            |       |
                            +------------------+      |  +---------+  |            |       +--> ready --> READY
                                     ^  GA GB         +->| booster |->| GA GB      |
                                     +-------------------|         |  | (0..2 VIN) |
                                                         +---------+  +------------+

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Load or drive
   * - VIN
     - supply in
     - 0.30 to 0.40 V open circuit, behind 1 kOhm
     - about 0.5 uA at 0.30 V while the output charges
   * - CLK
     - in
     - 0 to VIN, 100 kHz, duty about 50 %
     - one inverter gate; the testbenches drive it with 100 ns edges through 100 kOhm
   * - OUT
     - out
     - 0 to 0.82 V at Vin 0.30 V, up to 1.09 V at 0.40 V
     - 50 pF and the main converter's start-up load
   * - READY
     - out
     - 0 or OUT
     - one inverter powered from OUT (sg13g2_inv_1)
   * - VSS
     - ground
     - 0 V
     - substrate

Operating conditions and limits
-------------------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Generator open-circuit voltage
     - 0.30 to 0.40 V, 0.25 V with reduced output
   * - Generator source resistance
     - 1 kOhm
   * - Clock
     - 100 kHz at VIN amplitude
   * - Temperature
     - 0 to 70 C
   * - Process
     - tt, ss, ff, sf and fs, with the kit's passive corners
   * - Output capacitance
     - 50 pF

The highest voltage inside Firkick is 1.091 V, on the pump's second stage at fast_hot (ff,
70 C) with a 0.40 V generator (startup testbench, extracted booster and pump), against the
project's bar of 1.26 V for the kit's 1.2 V devices (``fast_hot_inner_peak``). A generator above
0.40 V raises every inner node about in proportion, which puts the bar at a generator of about
0.46 V. That limit is an estimate by proportion: no run was made above 0.40 V.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of this revision (``.ci/run``, which runs
``signoff run`` on every configuration), unless the table names another run. The booster and
the pump are simulated extracted from their layout, the clock driver and the detector on their
schematics. Typical is tt at 27 C, slow_cold ss at 0 C with wcs passives, fast_hot ff at 70 C
with bcs passives, and each row on the whole circuit or the detector is also run at 0, 27 and
70 C at every corner. The model figures come from the real-number model whose parameters the
``model`` testbench fits at the same corner.

FIGURES

Plots
-----

The plots are made by ``make datasheet-plots`` (``python -m firkick.datasheet_plots``) from the
run folders of the same whole sign-off run, and the load plot also from ``make model-sweeps``.

.. figure:: datasheet_startup.png

   Start-up of OUT and READY from a discharged 50 pF at the three corners, Vin 0.30 V
   (extracted booster and pump).

.. figure:: datasheet_vout_temperature.png

   Output at 1 ms against temperature at each corner, Vin 0.30 V (extracted booster and pump).

.. figure:: datasheet_load.png

   Settled output and efficiency against load resistance at the three corners (model), with
   the transistor run at the model's best load at typical (extracted booster and pump).

.. figure:: datasheet_ready_thresholds.png

   Ready thresholds and hysteresis on both ramps at every corner and temperature (schematic).

.. figure:: datasheet_ready_histogram.png

   Rising threshold at 5 V/ms over 30 mismatch samples at each corner (schematic).

.. figure:: firkick_pump.png

   Drawn pump, 17 102 um2.

.. figure:: firkick_booster.png

   Drawn booster, 6 870 um2.

Area and power
--------------

The drawn pump takes 17 102 um2 and the drawn booster 6 870 um2. The clock driver and the ready
detector are not drawn. Their MIM capacitors alone (the doubler's two 3.5 pF, the kick and
booster drive capacitors, and the detector's divider and boost capacitors) come to about
8 000 um2, so the whole core should stay near the plan's 0.035 mm2.

POWER

What is not covered
-------------------

- The clock driver and the ready detector are not drawn. Their figures come from their
  schematics with estimated wire loads, and the routes between the cells are estimates in the top
  level.
- Corners beyond the three of the specification and sf and fs for the detector and the clock
  driver were run once, outside CI, and are recorded in the corner record with their misses.
- The 5 V/ms hysteresis of the ready detector is 148 mV at slow_cold, 0 C, above the 100 mV limit
  of the specification. It is listed as unmet.
- Noise is not given. ngspice has no periodic noise analysis and its devices are silent in
  transient, so only a .noise estimate could be given, and none was run.
- Vin between 0.20 and 0.30 V is covered by the model only, with parameters fitted at 0.30 V.
