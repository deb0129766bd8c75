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
The refill and the output transfer are RC settlings over the transfer window ``t_window`` towards
a residual drop. The odd switch is an RC settling above its knee and a subthreshold tail below
it, and the output switch also stops where its gate runs out of drive. The node capacitance of
stage k is ``c_pump (1 + beta_k)``.

.. code-block:: text

   s        = swing_ratio * vin
   refill:  p1  <- (vin - vd_in) + (p1 - (vin - vd_in)) exp(-t_window / tau_in)
   odd:     d0  =  p1 + a1 s - p2,   q = (d0 - D(d0, t_window)) * C1 C2 / (C1 + C2)
            p1 <- p1 - q / C1,   p2 <- p2 + q / C2
   output:  q   =  min(max(0, p2 + a2 s - out - vd_out) * C2 Cout / (C2 + Cout),
                       max(0, p2 + a2 s - p2' - vg) * C2) * (1 - exp(-t_window / tau_out))
            p2 <- p2 - q / C2,   out <- out + q / Cout
   back:    out <- out - max(0, q_back0 + q_back1 out) / Cout
   leakage: p1 <- p1 - g_leak1 p1 T / C1,   p2 <- p2 - g_leak2 p2 T / C2
   load:    out <- out exp(-T / (r_load Cout)) - i_leak_out exp((out - 0.7) / v_leak_slope) T / Cout
   plates:  q_plates = sum over the two plates that rise of c_pump (s - dv) + c_plate s
   supply:  vin  = vgen - r_gen i_in,   i_in = (q_refill + q_plates + (c_driver + c_booster) vin / 2) / T

``D(d0, t)`` is the difference left across the odd switch after it has conducted for a time
``t`` from ``d0``. With the knee ``vk = vd_odd + v_slope_odd``, the difference falls as
``-dD/dt = (D - vd_odd) / tau_odd`` above the knee and as
``-dD/dt = (v_slope_odd / tau_odd) (exp((D - vk) / v_slope_odd) - f) / (1 - f)`` below it, with
``f = exp(-vk / v_slope_odd)``, so the two currents meet at the knee and the current is zero at
no difference. Both parts have closed forms, which the model (``odd_difference`` in
``model/firkick.sv``) and the fit (the function of the same name in ``firkick/model_fit.py``)
both use. With ``v_slope_odd`` = 0 the switch is the plain RC transfer towards ``vd_odd``.

In the output transfer ``p2'`` is the stage-2 node of the other branch at the end of its odd
transfer in the same phase. It is the gate of the output switch, so the switch stops once its
source is within ``vg = vg_out + vg_out_slope out`` of it. At the held levels OUT stops the
transfer first, and during the start-up, up to about 1.3 VIN at typical, the gate does.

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
     - odd switch drop and its RC above the knee
     - P1 - P2 at the start and the end of the odd transfer at all held levels, fitted to
       ``D`` with ``v_slope_odd`` known
   * - v_slope_odd
     - V
     - rise of the difference that multiplies the odd switch's current by e below its knee
     - the free discharge of P1A into P2A through the odd switch alone
   * - vd_out, tau_out
     - V, s
     - output switch drop and the time constant of its tail
     - P2 - OUT at the end of the output transfer, and its fall to 1/e from the start of the
       window
   * - vg_out, vg_out_slope
     - V, V/V
     - source-gate voltage at which the output switch stops, at OUT = 0, and its change with OUT
     - the emptied stage-2 node less the other one at the end of each phase, OUT held at 0.5 VIN
       and at every higher held level whose transfer also ends 20 mV or more above OUT, a line
       through them (a constant where only 0.5 VIN is such a level)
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
more at each later one. It then holds OUT at 0.5 VIN for three more periods, where the gate of
the output switch ends its transfer well above OUT. That level is read only for the gate drive,
because its nodes have not settled. Every node level is read just before its own plate moves.
The odd switch run (``benches/model_odd.sp``) starts P1A 0.8 VIN above P2A, which a source
holds, with every other switch off, and lets it discharge for 30 us. Its rate of fall against the difference after the
first 5 us gives ``v_slope_odd``. The fit (``python -m firkick.model_fit FOLDER``) then steps the
phase equations with OUT held at each level and prints how far the model's OUT and input
currents lie from the run's.

At slow_cold the transfer at 1.5 VIN also ends 37 mV above OUT, at a lower drive than at
0.5 VIN (184 against 224 mV), so the drive falls with OUT there. A likely cause is the output
switch's well, which neither well switch holds once OUT and the emptied node lie within a
threshold of each other, but no run has checked it. A constant drive of 224 mV cut the model's
OUT current at 1.5 VIN to half the circuit's and missed the transistors by 34 and 36 mV at 0.2
and 0.5 ms.

Hand estimates
--------------

Each fitted parameter at typical is set below beside an estimate from the device sizes or from
a static run of one device. The fitted values come from the ``model`` testbench at typical
(``signoff sim signoff/firkick.toml model --corner typical --at vdd=0.3``, extracted booster and
pump). The static runs use the kit's tt models at 27 C: the output switch alone (80 um PMOS,
L = 0.5 um, well on its source) and the odd switch alone (M2 with its gate and well on P2, in
series with RA).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Fitted
     - Estimate
     - Basis of the estimate
   * - c_pump
     - 5.00 pF
     - 5.0 pF
     - 57.7 um by 57.7 um of MIM at 1.5 fF/um2
   * - beta1
     - 0.031
     - 0.02 to 0.04
     - drain junction of M1 (40 um) and source junction of M2 (100 um) on P1, about 0.1 to
       0.2 pF
   * - beta2
     - 0.071
     - 0.05 to 0.08
     - junctions of M3 (80 um) and of M2's drain side, and the gate of the other branch's M3,
       about 0.25 to 0.4 pF
   * - swing_ratio
     - 1.001
     - 1
     - the plate drivers swing from VSS to VIN
   * - t_window
     - 4.64 us
     - 4.6 to 4.7 us
     - half period less a change of 0.3 to 0.4 us
   * - vd_in, tau_in
     - 2.9 mV, 97 ns
     - a few mV, about 0.1 us
     - M1 refills fully within the window with its gate at 1.86 VIN
   * - vd_odd, tau_odd
     - 108 mV, 1.42 us
     - 106 mV, 1.53 us
     - static odd switch: the tangent of its current between 0.15 and 0.2 V, where the held
       levels' transfers pass, is 0.58 MOhm and meets zero current at 106 mV. With
       C1 C2 / (C1 + C2) = 2.63 pF that is 1.53 us. RA alone (1.18 MOhm) would give 3.1 us,
       which the switch approaches only above 0.4 V
   * - v_slope_odd
     - 27.1 mV
     - 23 to 26 mV
     - kT/q is 25.9 mV at 27 C, because M2's gate and well are both on P2. The static odd
       switch gives 23 mV between 40 and 80 mV
   * - vd_out, tau_out
     - 0.4 mV, 357 ns
     - under 1 mV, 73 ns to 1.4 us
     - the static output switch carries 736 nA at VSG = 0.3 V and VSD = 10 mV (13.6 kOhm, 73 ns
       on C2) and 37 nA at VSG = 0.2 V (268 kOhm, 1.4 us). Its gate rises through the window
       with the other branch's odd transfer, so VSG falls from about 0.25 to 0.13 V while the
       tail settles
   * - vg_out, vg_out_slope
     - 107 mV, 0
     - about 0.12 V
     - at VSD = 0.1 V the static output switch carries 12 nA near VSG = 0.12 V, which moves
       only 10 mV of C2 in a window, and 5.3 nA at 0.1 V
   * - q_back0, q_back1
     - 2.4 fC, 30 fC/V
     - 15 to 25 fC a phase
     - gate-drain overlap of the output switches times the 0.3 V step of their gates
   * - g_leak1, g_leak2
     - 11 pS, 10 pS
     - about 10 pS
     - off current of the switches and junction leakage at 27 C, a few pA at 0.6 V
   * - i_leak_out, v_leak_slope
     - 0.48 nA, 0.78 V
     - 0.56 nA at 0.7 V
     - detector testbench
   * - c_plate
     - 0.22 pF
     - 0.2 pF
     - bottom-plate and route parasitics of each plate line in the top level's loads
   * - c_driver
     - 2.94 pF
     - 2 to 4 pF
     - the four kick capacitors (1.48 pF) and the gates of the driver's 111 devices
   * - c_booster
     - 1.78 pF
     - 1 to 2 pF
     - bottom-plate parasitics of the two 3.75 pF boost capacitors, swung by VIN
   * - v_ready_rise, v_ready_fall
     - 0.393 V, 0.317 V
     - 0.375 to 0.450 V rising
     - detector testbench at every corner

Where the equations fall short
------------------------------

The fit shows two effects that the equations leave out. Each is absorbed into a parameter, so
the model is less exact outside the held levels.

- The off odd switch leaks from P2 back to P1 while P2's plate is high, about 9 nA at fast_hot.
  That current lies inside the fitted odd drop, and ``g_leak1`` and ``g_leak2`` carry only the
  leakage to the substrate.
- The back charge through the output switch lands on the stage-2 node whose plate has just
  fallen and returns to OUT in the next phase. The back term drops it, and beta2 absorbs it, so
  the model's input current is 1 to 3 % high. Near the settled output that charge is most of what
  the model loses each phase, so the model settles unloaded at 0.782 V at typical, 0.722 V at
  slow_cold and 0.765 V at fast_hot, against 0.816, 0.762 and 0.777 V for the transistors
  (Output error budget). Up to 1 ms the gap stays within the figures below.

Before the gate drive and the odd switch's tail were in the equations, the fit at typical gave
the output switch a drop of 0.4 mV and a time constant of 2.4 ns, and the model led the
transistors by 51 mV at 0.2 ms and trailed them by 20 mV at 1 ms (Design notes, section Model).

Agreement
---------

The ``model`` testbench compares the model with the startup testbench's circuit from a discharged
50 pF at 0.2, 0.5 and 1 ms (``vout_error_02ms``, ``vout_error_05ms``, ``vout_error``) and prints
the time to 0.55 V of both, because a figure at 1 ms alone cannot show errors that cancel. The
figures below come from ``signoff sim signoff/firkick.toml model --corner C --at vdd=0.3`` at each
corner on this revision, Vin 0.30 V, extracted booster and pump, clock driver and detector on
their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Error at 0.2 ms (mV)
     - Error at 0.5 ms (mV)
     - Error at 1 ms (mV)
     - OUT at 1 ms, transistors and model (V)
     - Time to 0.55 V, transistors and model (ms)
     - ``pce_best`` (%)
     - Best load (MOhm)
   * - typical
     - 6.3
     - 9.1
     - 1.4
     - 0.7781, 0.7767
     - 0.190, 0.189
     - 37.8
     - 5.12
   * - slow_cold
     - 13.9
     - 23.6
     - 5.7
     - 0.7010, 0.7067
     - 0.485, 0.463
     - 34.5
     - 5.20
   * - fast_hot
     - 5.1
     - 9.7
     - 6.7
     - 0.7585, 0.7652
     - 0.155, 0.160
     - 25.2
     - 3.47

``model_agreement`` (at most 30 mV at 1 ms at every corner) and ``pce_best_load`` (at least 15 %
at typical) are met, and so is the stretch row of 25 % at typical. Between the three instants
the error is larger at two corners: at slow_cold the model leads by up to 31 mV near 0.4 ms,
where the transistors' rise steepens from 9 to 18 mV a period and the straight line of the gate
drive follows it only in part, and at fast_hot the model trails by up to 44 mV near 0.05 ms,
while the driver and the booster start.

The transistor run at the model's best load at typical (``make pce-transistor``, the ``pce``
testbench at 5.12 MOhm, settled, extracted booster and pump) gives 39.6 %, with 147.1 nW at the
generator's terminals and 58.2 nW into the load at 0.546 V, against the model's 37.8 % at the
same load.

The planted fault
-----------------

``tests/faults/plate_pulldown_on_vin.patch`` puts the gate of the PH1 driver's pull-down on VIN.
The pull-down then stays on under the pull-up for the whole high phase. The fault is aimed at
``pce_best_load_blocks``, a project row with the bar and the corner of the locked
``pce_best_load`` on the ``model_blocks`` testbench. That testbench is the ``model`` testbench's
command with ``--blocks-only``: the same block runs, fit, start-up and efficiency search, without
the 1 ms transistor run, so the sign-off's rerun on the patched copy takes about 2 minutes of
block runs in place of about 8. In a copy of the project with the patch applied,
``signoff sim signoff/firkick.toml model_blocks --corner typical --at vdd=0.3`` fits
``c_driver`` = 66 pF and gives ``pce_best`` = 8.3 % at 2.71 MOhm, so the row fails (extracted
booster and pump). The run took 1 min 59 s on a loaded machine, and the same command on the
clean circuit gives 37.8 % in 2 min 16 s.

Other patches were run the same way on the ``model`` testbench of an earlier revision, whose fit
had neither the gate drive nor the odd switch's tail, and moved the figure too little, or
stopped the testbench, which is no catch:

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
