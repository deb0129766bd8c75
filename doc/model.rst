Real-number model
=================

The model in ``model/firkick.sv`` steps the five pump nodes (P1A, P2A, P1B, P2B and OUT) once per
clock phase. Each CLK edge starts a phase. The model keeps, for each pump node, its voltage with
its plate low. A plate that rises lifts its node by ``a s``, where ``s`` is the plate swing and
``a = 1 / (1 + beta)`` the coupling ratio of that stage.

Phase equations
---------------

In phase 1 (CLK high) PH1 is high and PH2 low. Branch A moves charge from C1A to C2A through the odd
switch, while branch B refills C1B from VIN and empties C2B into OUT. Phase 2 is the mirror image.
Every transfer is an RC settling over the transfer window ``t_window`` towards a residual drop.
The node capacitance of stage k is ``c_pump (1 + beta_k)``.

.. code-block:: text

   s        = swing_ratio * vin
   refill:  p1  <- (vin - vd_in) + (p1 - (vin - vd_in)) exp(-t_window / tau_in)
   odd:     q   =  max(0, p1 + a1 s - p2 - vd_odd) * C1 C2 / (C1 + C2) * (1 - exp(-t_window / tau_odd))
            p1 <- p1 - q / C1,   p2 <- p2 + q / C2
   output:  q   =  max(0, p2 + a2 s - out - vd_out) * C2 Cout / (C2 + Cout) * (1 - exp(-t_window / tau_out))
            p2 <- p2 - q / C2,   out <- out + q / Cout
   back:    out <- out - max(0, q_back0 + q_back1 out) / Cout
   leakage: p1 <- p1 - g_leak1 p1 T / C1,   p2 <- p2 - g_leak2 p2 T / C2
   load:    out <- out exp(-T / (r_load Cout)) - i_leak_out exp((out - 0.7) / v_leak_slope) T / Cout
   plates:  q_plates = sum over the two plates that rise of c_pump (s - dv) + c_plate s
   supply:  vin  = vgen - r_gen i_in,   i_in = (q_refill + q_plates + (c_driver + c_booster) vin / 2) / T

Here ``C1`` and ``C2`` are the node capacitances, ``T`` the length of the phase just ended,
``q_refill`` the charge that the refill took from VIN in that phase, and ``dv`` the change of a
node over the phase in which its plate rises. The plate drivers draw from VIN only on a rising
plate, so ``q_plates`` is the charge that the pump moves plus the stray charge of the plate line.
The input power is ``vin i_in`` at the generator's terminals, after ``r_gen``, and the output
power ``out^2 / r_load``. The supply uses the current
of the phase before, which is exact enough because ``r_gen`` times the pump capacitance is far
below a phase.

Parameters
----------

Every parameter comes from block runs at the same corner and temperature, made by the ``model``
testbench in the same command (see the README's testbench table). None is typed in.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Meaning
     - Measured in
   * - c_pump
     - F
     - each pump capacitor
     - a MIM capacitor of the pump's size, ramped
   * - beta1, beta2
     - 1
     - stray over pump capacitance of stage 1 and stage 2
     - P1's step over the change in which its plate falls, and the charge balance of stage 2,
       because no P2 edge has both its switches off
   * - swing_ratio
     - 1
     - plate swing over VIN
     - PH1 and PH2 levels
   * - t_window
     - s
     - transfer window of a phase
     - half period less the phase change time
   * - vd_in, tau_in
     - V, s
     - input switch drop and refill time constant
     - P1 during its refill
   * - vd_odd, tau_odd
     - V, s
     - odd switch drop and its RC over the window
     - P1 - P2 at the start and the end of the odd transfer, a line through all held levels
   * - vd_out, tau_out
     - V, s
     - output switch drop and its RC
     - P2 - OUT during the output transfer
   * - q_back0, q_back1
     - C, C/V
     - charge that flows back from OUT through the output switch in each phase
     - negative part of the OUT current
   * - g_leak1, g_leak2
     - S
     - leakage of the stage nodes to the substrate and the supply
     - the pump alone, every node at the OUT level and every switch off
   * - i_leak_out, v_leak_slope
     - A, V
     - load of the ready detector at OUT = 0.7 V, and its slope
     - the detector's supply current at holds from 0.8 to 0.5 V
   * - c_plate
     - F
     - stray capacitance of each plate line (bottom plates and route)
     - plate current less the pump's share
   * - c_driver, c_booster
     - F
     - input charge per period of the clock driver's own logic and of the booster, over VIN
     - sense sources on their supplies and plate lines
   * - v_ready_rise, v_ready_fall
     - V
     - READY set and release levels on OUT
     - the detector alone, OUT ramped at 5 V/ms

The terms of the output error budget (the settled Dickson equation of the Output error budget)
are these parameters under the model's names, in the same units: VD1 is ``vd_in``, the odd
(hybrid) switch drop is ``vd_odd``, the output switch drop is ``vd_out``, the coupling loss of
stage k is the swing times ``beta_k / (1 + beta_k)``, CP is ``c_pump`` and f is the clock
frequency, 1 / (2 T). The model's drops are the residual drops at the end of an RC transfer,
so at a load they add the part of ``tau_odd`` and ``tau_out`` that the window leaves.

The block run (``benches/model_blocks.sp``) holds OUT at 1.5, 1.7, 1.9, 2.1 and 2.3 VIN, seven
periods at the first level, which also covers the start of the driver and the booster, and two
more at each later one. Every node level is read just before its own plate moves. The fit
(``python -m firkick.model_fit FOLDER``) then steps the phase equations with OUT held at each level
and prints how far the model's OUT and input currents lie from the run's.

Where the equations fall short
------------------------------

The fit shows three effects that the equations leave out. Each is absorbed into a parameter, so
the model is less exact outside the held levels.

- The output switch's gate is the other branch's stage-2 node, so at low OUT the switch is short
  of gate drive. At slow_cold, OUT = 1.5 VIN, the output transfer stops 37 mV above OUT, and the
  model's OUT current is 11.5 % high there. Below 1.5 VIN a held level takes tens of periods to
  settle at slow_cold, so no level is held there.
- The off odd switch leaks from P2 back to P1 while P2's plate is high, about 9 nA at fast_hot.
  That current lies inside the fitted odd drop, and ``g_leak1`` and ``g_leak2`` carry only the
  leakage to the substrate.
- The back charge through the output switch lands on the stage-2 node whose plate has just
  fallen and returns to OUT in the next phase. The back term drops it, and beta2 absorbs it, so
  the model's input current is 1 to 3 % high.

Agreement
---------

The ``model`` testbench of the clean-clone CI run of this revision (whole ``signoff run`` of
``signoff/firkick.toml``, Vin 0.30 V, extracted booster and pump, clock driver and detector on
their schematics) gives, at 1 ms from a discharged 50 pF:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors (V)
     - Model (V)
     - ``vout_error`` (mV)
     - ``pce_best`` (%)
     - Best load (MOhm)
     - Speed-up
   * - typical
     - 0.7781
     - 0.7580
     - 20.1
     - 37.9
     - 5.16
     - 8 700
   * - slow_cold
     - 0.7010
     - 0.7008
     - 0.2
     - 34.7
     - 5.33
     - 5 300
   * - fast_hot
     - 0.7585
     - 0.7630
     - 4.5
     - 25.2
     - 3.48
     - 13 300

``model_agreement`` (at most 30 mV at every corner) and ``pce_best_load`` (at least 15 % at
typical) are met, and so is the stretch row of 25 % at typical. The speed-up is the transistor
run's time over the model's start-up run, on a loaded machine, so it varies from run to run,
and has no limit. At typical the
model's output lies 20 mV below the transistors'. That gap was not traced to one term; the
shortfalls listed above are where it would be sought.

The transistor run at the model's best load at typical (``make pce-transistor``, the ``pce``
testbench at 5.16 MOhm, settled) gives 39.6 %, with 146.6 nW at the generator's terminals and
58.0 nW into the load at 0.547 V, against the model's 37.9 % at the same load.

The planted fault
-----------------

``tests/faults/plate_pulldown_on_vin.patch`` puts the gate of the PH1 driver's pull-down on VIN.
The pull-down then stays on under the pull-up for the whole high phase. In a copy of the circuit
the ``model`` testbench at typical fits ``c_driver`` = 66 pF and gives ``pce_best`` = 8.2 %, with
the model still within 8.4 mV of the transistors, so ``pce_best_load`` (at least 15 %) fails on
it. The whole sign-off reruns that row on the patched copy.

Other patches were run the same way (``model`` testbench at typical, extracted booster and
pump) and moved the figure too little, or stopped the testbench, which is no catch:

.. list-table::
   :header-rows: 1

   * - Patch
     - Result
   * - the detector's tail gate on OUT
     - ``pce_best`` 34.2 %
   * - the booster's DN logic on the hold signals in place of the late ones
     - 37.7 %
   * - the doubler's flying capacitors ten times too large
     - 35.1 %
   * - the PH1 pull-down's gate on ``phase2``, which overlaps the pull-up only during the change
     - 27.7 %, ``c_driver`` 8.3 pF
   * - both BK pull-downs' gates on VIN
     - 16.2 %, ``c_driver`` 28 pF
   * - the PH drivers' kick capacitors ten times too small
     - stopped: a pump node had not settled at the first held level
   * - the doubler's second plate pull-down gated by the first plate's inverter
     - stopped: PH2 does not move in the block run
   * - 50 pF in place of 50 fF on each PH route
     - stopped before the change of the fit's ranges (see the design notes)

Model figures at ``c_driver`` from 2 to 50 pF with the other parameters of the ``phase2``
patch give ``pce_best`` from 37.9 % down to 10.6 %, and 15.0 % at 30 pF, so the row catches an
extra driver charge of about 28 pF times VIN a period or more.

Using the model
---------------

``model/firkick.sv`` holds module ``firkick`` (ports ``vin``, ``clk``, ``out``, ``ready``), and
``model/firkick_tb.sv`` a testbench that reads a parameter file of ``name = value`` lines. The
port ``vin`` carries the generator's open-circuit voltage, because a real-valued port carries no
current, and the model holds the 1 kOhm source itself (``r_gen``). The output load is the
module's ``c_out`` (50 pF) and ``r_load`` (none by default). ``python -m firkick.model_run``
compiles the model with Icarus Verilog and runs it; ``make model-params`` leaves the fitted file
of each corner under ``build/model/CORNER/``, and ``make model-sweeps`` runs the sweeps below
from them.
