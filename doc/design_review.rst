Design review
=============

The plan of Firkick was reviewed before any circuit was drawn, and again later on the port table
and the detector rows (R and P). The first whole circuit was reviewed on its schematic at the
three corners (C), and the drawn core and the model on the core with the booster and the pump
drawn (D). Each row below gives the failing case that was shown, its severity, the fix
that the design carries, and the test or run that covers it. A result marked open has no run yet.
Every result comes from one clean-clone run of ``.ci/run`` on this revision, with the booster and
the pump extracted and the clock driver and the detector on their schematics, except where a row
names another run. R1 and the C_GA of R3 come from ``signoff sim`` runs of the ``odd_switch``
and ``input_switch`` testbenches at the three corners on the schematic. Every hysteresis figure
here is taken on a fall of OUT from 1.2 V after a 0.2 ms hold.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R1
     - With a 30 kOhm resistor the odd switch is a diode-connected NMOS at nanoampere currents.
       Its backward leakage at VDS = 2 VIN is several times its forward current at 50 mV, which
       costs 70 to 140 mV of output at both extreme corners.
     - serious
     - The odd switch is characterised first. In this kit the NMOS is the weaker device, so
       M2 is a PMOS (100 um by 0.5 um, gate and n-well on P2) and the rhigh resistor of
       1.2 MOhm takes the NMOS's place, sized by the output at slow_cold.
     - ``odd_switch`` testbench at typical, slow_cold and fast_hot. Met in effect: the ratio at 50 mV is 4.98 at typical, 4.57 at slow_cold and 3.33 at fast_hot with 1.2 MOhm, and a 30 kOhm resistor leaves the backward current unchanged. The 2 nVT target is not reached (see the design notes), and the output rows are met at every corner.
   * - R2
     - The pull-down of GA and the pull-up of GB started on the same clock edge, so an input
       switch conducted while its plate rose and returned charge to VIN.
     - serious
     - Each pseudo-inverter pull-down has its own phase (DN1, DN2), and every change runs gate
       down, plate up, plate down, gate up, each step sensed on the node that it drives.
     - ``clock`` testbench: both margins positive at every corner, and the charge returned to
       VIN per period. Met: the smallest margin is 2.4 ns at fast_hot with the real pump as the load, and 0.026 pC returns to VIN per period at typical.
   * - R3
     - With a 2 pF booster capacitor the boosted gate reaches only 1.36 VIN at slow_cold, and the
       input switch does not refill C1 within its window.
     - serious
     - M1 is sized at slow_cold with its gate at 1.7 VIN, and CB is at least 1.5 times the stray
       of XA plus 4 C_GA.
     - ``input_switch`` testbench (refill at slow_cold) and ``clock`` testbench (GA's high
       level at the end of its window). Met: C1 is refilled to 99.99 % at slow_cold, C_GA is 0.08 pF, and GA ends its window at 1.88 VIN at slow_cold and 1.77 VIN at fast_hot.
   * - R4
     - A detector of 5 nA at typical draws 10 to 18 times more at fast_hot, which costs 120 to
       180 mV of output.
     - serious
     - The fast_hot current is set first, at most 15 nA at OUT = 0.7 V.
     - ``detector_current`` row at every corner and temperature. Met: 0.56 nA at typical and 12.2 nA at fast_hot 70 C at OUT = 0.7 V.
   * - R5
     - The spread run with 50 pF on OUT shows three quarters of the true sigma, a generator
       ramping from 0 V collapses the settled state, and an .ic whose node names miss the
       netlist starts silently from 0 V.
     - serious
     - The spread testbench is unloaded, the generator stands at its final value from t = 0,
       and every node is set from a nominal run of the same netlist at CLK rising edge 60. A
       node that the settled file names and the netlist lacks is an error.
     - ``spread_nominal_drift`` row (nominal within 5 mV of its start), and the unit tests of
       the settled-file check. Met: the nominal sample moves 2.0 mV from its settled start, and the unit tests fail a settled file that names a node that the netlist lacks.
   * - R6
     - A READY that rises at power-up was never seen by a threshold measured from a started
       state.
     - serious
     - The threshold is OUT at the first instant after t = 0 at which READY exceeds OUT / 2, on
       ramps from 0 V, and the startup testbench prints the same first crossing.
     - ``startup_first_crossing`` row, 0.32 to 0.48 V at every corner and temperature.
       Met: 0.363 to 0.447 V over nine corner and temperature points.
   * - R7
     - The whole circuit was never run at fast_hot with its own 0.40 V input, and the n-well of
       M3 is forward biased by P2 at start-up, which injects substrate current.
     - serious
     - Rows at fast_hot with Vin 0.40 V. Each output switch's n-well is switched to the higher
       of P2 and OUT, and the startup testbench places the kit's vertical PNP at every p+
       diffusion of the odd switch, whose n-well stays on P2.
     - ``fast_hot_own_supply_out``, ``fast_hot_own_supply_ready`` and ``fast_hot_inner_peak``
       rows, and the substrate current that the startup testbench prints. Met: 1.020 V and READY at 1.00 of OUT at 1 ms, highest inner node 1.091 V. The mean substrate current over 1 ms is 0.032 nA at typical and 1.74 nA at fast_hot with Vin 0.40 V (see C9).
   * - R8
     - A threshold budget of 40 + 25 + 15 mV filled the 80 mV allowed exactly.
     - moderate
     - The detector is designed to 30 + 20 + 12 mV.
     - ``ready_threshold_mismatch_all_points`` row, 30 samples at all nine process and
       temperature points. Met: mean plus and minus three sigma lie within 0.344 to 0.473 V at all nine points.
   * - R9
     - With both plates low, both P2 nodes sit at 2 VIN and both output switches conduct back
       from OUT.
     - moderate
     - PH1 and PH2 overlap high and never overlap low.
     - ``q_back_out_fc`` printed by the startup testbench at typical. Printed: 77 fC in the last period at typical and 520 fC at fast_hot with Vin 0.40 V, which include the detector's own supply current.
   * - R10
     - The runs that CI needs were never counted.
     - moderate
     - One startup run is timed, and runs are planned to end within 30 minutes on 8 cores.
     - Timing in the README. Met: a clean-clone .ci/run of revision efb16cd took 26.7 minutes on 8 cores and 192 CPU-minutes (the whole circuit's rows 23.2 minutes, its faults 2.0), with the CPU minutes of each testbench (see D1).
   * - R11
     - The slow_cold budget assumed that every switch drop doubles.
     - moderate
     - Each drop at slow_cold is taken from the switch testbenches at that corner.
     - The slow_cold column of the error budget (``make budget``). Met: the odd switch's drop at slow_cold is 109 mV against 45 mV at typical, taken from the settled run at that corner, and the terms add up to its 0.762 V.
   * - R12
     - The input power budget left out the booster's gate load and crowbar current.
     - moderate
     - The budget carries 90 nW for the booster and a target of 0.40 uW.
     - ``idle`` testbench, with each block's share through a sense source in its supply.
       Met: 0.111 uW in all at 0.40 V, of which the clock driver takes 100 nW, the booster 9.6 nW and the pump 0.9 nW.
   * - P1
     - The clock driver had no GA or GB input, so it could sense only DN1. At slow_cold PH1
       would rise while GA was still being discharged, and charge would return to VIN.
     - serious
     - GA and GB are inputs of the clock driver, which starts each plate edge from the sensed
       gate itself.
     - ``clock`` testbench margins. Met at every corner (see R2).
   * - P2
     - One threshold figure stood for two ramp slopes, so a late threshold on the fast ramp or
       a low one on the slow ramp could pass unseen.
     - moderate
     - ``detector.threshold_rise`` is the 5 V/ms ramp. The 0.5 V/ms ramp has its own figure,
       ``detector.threshold_rise_slow``, with rows of the same limits, corners, temperatures
       and mismatch samples.
     - ``ready_threshold_slow_corners``, ``ready_threshold_slow_mismatch`` and
       ``ready_threshold_slow_mismatch_all_points`` rows. Met at every corner and with mismatch: 0.334 to 0.448 V at 0.5 V/ms.
   * - C1
     - The ready threshold, about 3 (|Vtp| - Vtn), cancels only while NMOS and PMOS move
       together. At sf, 0 C it was 0.318 V on the 5 V/ms ramp and 0.265 V on the 0.5 V/ms ramp,
       and at fs, 70 C 0.564 and 0.550 V.
     - serious
     - The threshold comes from one device type: two sides of an NMOS pair built from one finger,
       one gated by OUT / 3 from a MIM divider and one by VSS, whose current ratio sets READY at
       about 3 n VT ln 45 on OUT, so sf and fs fall between ss and ff.
     - ``skew_ready_threshold_mismatch`` and ``skew_ready_threshold_slow_mismatch`` rows in
       ``signoff/firkick_skew.toml``, 30 samples at sf and fs from 0 to 70 C, beside the rows
       at tt, ss and ff. Met: 0.330 to 0.478 V on the 5 V/ms ramp and 0.345 to 0.439 V on the 0.5 V/ms ramp at sf and fs, and 0.344 to 0.473 V and 0.334 to 0.448 V at tt, ss and ff, mean plus and minus three sigma.
   * - C2
     - The release comparator ran on leakage. READY never fell at ss 0 C and sf 0 C, the
       hysteresis was 113 mV at ff 70 C, and the testbench's 1 TOhm shunts added currents of
       the size that the cold corners judge.
     - serious
     - READY shorts one of three series sections of the OUT / 3 side, which puts the release
       3 n VT ln 1.5 below the set and makes it track it, and a capacitor from OUT adds tail
       current while OUT falls. The leakage comparator and the testbench shunts are gone.
     - ``ready_hysteresis`` and ``ready_hysteresis_fast`` rows at every corner from 0 to 70 C,
       and ``skew_ready_hysteresis`` and ``skew_ready_hysteresis_slow`` at sf and fs.
       READY now falls from 1.2 V at every point. Met on the 0.5 V/ms ramp, 58 to 76 mV at tt, ss and ff and 57 to 78 mV at sf and fs. On the 5 V/ms ramp 57 to 96 mV, except ss 0 C at 148 mV, which stays listed as unmet with six recorded attempts.
   * - C3
     - Every ratioed latch of the clock driver set a 1 um common-gate NMOS at VGS = VIN against
       a 0.15 um by 2 um PMOS. At sf, 0 C the PH2 read-low latch hung at mid-rail and the clock
       testbench stopped at 55.8 us, the startup testbench at 125.7 us.
     - serious
     - The six latch pull-ups are 4 um long, so the reader wins at sf and the phase change at
       slow_cold stays within its budget.
     - The clock rows of ``signoff/firkick_skew.toml`` at sf and fs, 0 and 70 C. Met: every clock row holds at sf and fs at 0 and 70 C, with the phase change at most 1.00 us there and 1.57 us at slow_cold, and at the eight crossings of ``make crossings``.
   * - C4
     - The estimates of the routes between the cells sat inside the cells and would vanish
       once a cell was drawn, and GA's route to the driver's sense gates was estimated nowhere.
     - serious
     - Every route between the cells is an estimated load in the top level (``firkick_loads``),
       30 fF on each gate route, and the booster capacitors grew from 3 to 3.75 pF. The
       extraction carries no n-well junction, so the same subcircuit loads each drawn well.
     - ``booster_high_level`` and ``mismatch_booster_high_level`` rows on the extracted booster
       and pump with those loads. Met: 1.774 VIN at fast_hot, and 1.763 VIN for the lowest of 30 samples.
   * - C5
     - The model would take its parameters from testbenches unlike the circuit.
     - serious
     - The ``model`` testbench fits every parameter at the corner it runs at, from a run of the
       real clock driver, booster, pump and detector with the 1 kOhm generator and OUT held at five
       levels, with the phase change and the window read from the same run. The same command
       runs the whole circuit for 1 ms beside it.
     - ``model_agreement`` at every corner: 1.4 mV at typical, 5.7 mV at slow_cold and 6.7 mV at fast_hot against at most 30 mV (clean-clone CI run of revision efb16cd, ``model`` testbench, extracted booster and pump), and 20.1 mV at typical before the fit of D3.
   * - C6
     - A probe by hierarchical name on a net that the extracted netlist names otherwise makes a
       new, floating node, and a row read there passes on nothing.
     - moderate
     - Every probed net is labelled in the layout, and each testbench post checks that every
       hierarchical name in the simulated netlist, probes and loads alike, reaches a net that
       exists.
     - Unit tests with a netlist that lacks a probed net, an instance and a loaded inner net.
       Met: the unit tests fail each case, and every post checks the simulated netlist first (14 names in the startup testbench on the extracted core).
   * - C7
     - The gate margins were read at 0.1 VIN, while M1 stops returning charge once GA is below
       about VIN, so the physical figure was unbounded.
     - moderate
     - A row bounds the charge returned to the generator per period at 0.1 pC, which is 10 nA
       at 100 kHz, the load that the error budget allows the detector and the leakage
       together. The spread testbench prints the margins once settled.
     - ``back_charge`` at every corner, ``mismatch_back_charge`` with 30 samples at fast_hot, and
       the margins with 30 samples there. Met: 0.033 pC at most (slow_cold), 0.0071 pC for the highest of 30 samples at fast_hot, where every margin holds in every sample (2.2 ns the smallest). Settled at typical the margins are 5.9, 118, 6.1 and 154 ns.
   * - C8
     - In the settled state M3A's well sat at 0.717 V while P2A and OUT were at 0.821 V.
     - moderate
     - Rechecked on the extracted pump. The startup testbench prints the largest forward bias
       of each switched well over the last period.
     - ``output_well_forward_mv`` printed by the startup testbench. Printed: over the last period the output well sits up to 112 mV below the higher of P2A and OUT at typical and up to 129 mV at fast_hot with Vin 0.40 V, on the extracted pump. A forward bias of this size carries a negligible junction current, so no change was made.
   * - C9
     - The startup testbench stopped at fs 70 C and sf 0 C at the vertical PNP of M2, whose
       n-well on P2 is forward biased by 0.45 to 0.57 V in the first cycles.
     - serious
     - The stop at sf 0 C was the hung latch of C3. A full well switch on M2 cost 0.23 V of
       output at fs 70 C, so M2's well is held at P2 by a 1 um tie and lifted towards P1 by a
       1 um clamp only while P1 is a threshold above P2.
     - ``substrate_current`` at every corner and ``fast_hot_own_supply_substrate`` bound the
       mean substrate current at 10 nA, and the crossings (``make crossings``) run the startup
       testbench to the end at every crossing. Met: at most 1.74 nA over the nine points and at Vin 0.40 V.
   * - D1
     - A clean-clone ``.ci/run`` of the reviewed revision took 38 min 49 s on 8 cores
       (288 CPU-minutes), over its 30-minute aim: the whole circuit's rows 29.6 minutes, and its
       two faults 8.4 minutes after them, most of it the efficiency fault's rerun of the
       ``model`` testbench with its 1 ms transistor run.
     - serious
     - The efficiency fault now reruns ``model_blocks``, the ``model`` testbench without its
       transistor run, through the project row ``pce_best_load_blocks`` (at least 15 % at
       typical). The clock testbench starts from each corner's state 95 us into the start-up
       and runs 20 us in place of 115 us. Every testbench in CI prints its CPU seconds, and
       ``make cpu-table`` sums them.
     - CPU time and timing in the README, from a clean-clone ``.ci/run`` of revision efb16cd with
       an empty HOME. Met: 26.7 minutes on 8 cores and 192 CPU-minutes in all, against 245
       CPU-minutes for revision 6bbdf8e measured the same way on this machine, with no row that
       CI ran before removed. The efficiency fault is caught on ``model_blocks`` (8.3 %) in about
       2 minutes, and the clock testbench's figures moved by no more than 0.2 ns and 0.5 % against
       the start from a discharged output (Design notes, section Testbenches).
   * - D2
     - The sign-off target started the other configurations once signoff's run folder of
       ``input_switch`` or of the faults appeared, an order that signoff does not promise.
     - moderate
     - Every configuration starts at once. The whole circuit's takes the cores at the normal
       priority, the two drawn cells run beside it on one core, and the clock rows, the skewed
       corners and the detector's crossing run at the lowest priority, so they take only the
       cores that the whole circuit leaves idle. Nothing in ``build/signoff`` is read during a
       run.
     - The same run. Met: every configuration ended within the whole circuit's run, whose rows
       took 23.2 minutes and its faults 2.0 minutes after them.
   * - D3
     - The model missed the transistors by 20.1 mV at 1 ms at typical while it agreed within
       0.2 mV at slow_cold, and the fit gave the output switch a drop of 0.4 mV and a time
       constant of 2.4 ns. A 1 ms figure alone cannot show a fit whose errors cancel.
     - moderate
     - The ``model`` testbench prints the model against the transistors at 0.2 and 0.5 ms and
       the time to 0.55 V from both. The compensating terms were the output switch's gate drive,
       which ends each transfer about 0.1 V above OUT early in the start-up, and the odd
       switch's subthreshold tail, which still moves charge near the settled output. Both are
       now fitted from block runs and carried by the model, and the Real-number model document
       sets each parameter beside a hand estimate.
     - ``model_agreement`` and the project rows ``model_agreement_02ms`` and
       ``model_agreement_05ms`` (at most 30 mV at every corner). Met: at most 6.7, 13.9 and
       23.6 mV at 1, 0.2 and 0.5 ms (fast_hot, slow_cold and slow_cold), and 1.4, 6.3 and 9.1 mV at
       typical (same CI run). The time to 0.55 V is 0.190 ms on transistors and 0.189 ms in the
       model at typical, 0.485 and 0.463 ms at slow_cold, and 0.155 and 0.160 ms at fast_hot
       (same CI run).
   * - D5
     - The detector's comparator runs on the leakage of an NMOS at VGS = 0, and its release at
       the cold corners leans on a capacitor from OUT. At ss 0 C the 5 V/ms hysteresis is
       148 mV, and with bcs passives 200 mV, where the rising threshold reads 0.506 V as mean
       plus three sigma of 30 samples.
     - serious
     - Not fixed. Three attempts at a bias that does not scale with the corner, a reference
       from OUT among them, are recorded in the design notes: the B side's gate at VSS bounds
       the pair's current at the cold corners, and with both gates on the taps the PMOS mirror
       leaves the pair under 60 mV near OUT = 0.30 V, so the release still lags. The detector
       is unchanged, and ``signoff/firkick_ready_bcs.toml`` holds the crossing's rows in CI.
     - ``bcs_ready_threshold_mismatch``, ``bcs_ready_hysteresis`` and ``bcs_ready_hysteresis_slow``
       at ss 0 C with bcs passives, and ``ready_hysteresis_fast``. Unmet and listed: 0.507 V
       (mean plus three sigma), 199.5 mV and 107.7 mV, and 147.7 mV at ss 0 C with wcs passives.
       The startup testbench at that crossing (``signoff sim`` of ``crossings/firkick_crossings.toml``
       at ss_cold_bcs) meets its READY rows, with the first crossing at 0.417 V and READY at 1 ms
       equal to OUT.
   * - D6
     - Near DC the rising threshold is about 0.33 V at 0 C; three sigma of 30 samples reach 0.308 V.
     - serious
     - Not fixed: three attempts broke 70 C or slow_cold 5 V/ms rows.
     - ``ready_threshold_static_mismatch``: unmet, listed.
   * - D7
     - Documents gave thresholds and hysteresis without ramp or hold. From a 0.7 V hold slow_cold
       releases lower, at 5 V/ms not at all.
     - moderate
     - Documents name both conditions.
     - Hand run of a copied detector testbench; no row, listed.
   * - O1
     - An RC period moves with the passive corner, not the MOS corner: at ss 0 C with bcs
       passives it is about 0.72 of typical, against 1.46 at slow_cold, so a free-running
       oscillator that holds slow_cold runs fast where the driver is slowest. The window was
       measured only at the matched corners.
     - serious
     - The window was measured at ss 0 C with bcs passives and at ff 70 C with wcs passives, and
       the oscillator takes the self-timed form: each half period starts from the fall of the
       old plate (the hold on PH1 and PH2) and runs two RC excursions, one rising and one
       falling, to the same inverter trip, so their sum follows the passives and hardly the
       trip. The plates overlap only 10 to 80 ns, so in practice the interval is free-running
       and the window at ss 0 C is held by the passives' spread alone (Design notes, section
       Oscillator).
     - The oscillator rows of ``signoff/firkick_self_clocked_skew.toml`` and the self-clocked
       start-up at both crossings (``signoff sim`` at revision 1fdfa0f). Met at both: period
       16.61 and 13.82 us, shortest half period 7.87 and 6.83 us, output at 1 ms 0.645 and
       0.760 V. Unmet at slow_cold, listed: period 25.87 us against 25 us, and under mismatch
       29.0 us.
   * - O2
     - Every oscillator row carries the real driver, booster and pump at about 7 CPU-minutes
       per simulated millisecond, so the self-clocked rows cost about 175 CPU-minutes as
       planned, not 40.
     - serious
     - The oscillator rows run from the generator's 10 us rise to about three periods after
       the first full swing (70 to 100 us, 160 us at Vin 0.20 V). The 30 mismatch samples run
       at slow_cold only; typical and fast_hot are ``make oscillator-mismatch``. The slow
       generator ramps and the self-clocked start-up at slow_cold and fast_hot are records
       outside CI (``make self-clocked-ramps-1ms``, ``make self-clocked-ramps-10ms``,
       ``make self-clocked-records``).
     - CPU minutes of each new testbench in the README. Partly met: the self-clocked rows took
       about 49 CPU-minutes in CI, and the clean-clone ``.ci/run`` of revision b4993ae took
       34.5 minutes and 255 CPU-minutes, over the 30-minute aim (Design notes, section Tools,
       for the solver settings tried).
   * - O3
     - The window was to be measured with 100 ns edges at the generator's open-circuit level
       and one duty, while the oscillator may give 0.5 us edges at VIN, and an uneven duty
       has a short half period.
     - moderate
     - The clock-window testbench drives 0.5 us edges at the VIN node's level with 50 % duty,
       and the window is stated as a shortest half period and a longest period, each judged
       on its own (Corners and crossings, section Clock-period window).
     - ``make clock-window`` and its two added runs (Corners and crossings), and the duty and
       half-period rows. Met: duty 48.2 to 51.6 % at every point; under mismatch at slow_cold
       the duty spreads to 42.0 to 57.3 % (three sigma), unmet and listed.
   * - O4
     - A filter on the oscillator's whole supply cannot fit: 5 to 20 pF against a 3 000 um2
       budget, and its drop costs CLK its high level.
     - moderate
     - No filter. Both ramps charge from VIN through rhigh and trip inverters supplied from
       VIN, so a dip of VIN moves the charging and the trip together.
     - The oscillator testbench counts CLK edges against periods at every point and sample.
       Met: no second edge in any half period.
