Design notes
============

Each note records a design failure met while building Firkick, with its cause and its fix. The
figures come from runs of the named testbench through ``signoff sim``, on the schematic unless a
note names the extracted booster and pump.

Pump
----

The NMOS is the weaker switch in this kit
   The plan took the PMOS as the weaker device, as the reference design does. The
   ``weak_device`` testbench compares an NMOS and a PMOS of 5 um / 0.5 um by the switch ratio of
   the reference design (Section II, equation (4)). At 50 mV forward and 2 VIN backward the NMOS
   ratio is 0.60 at typical and 0.35 at fast_hot, against 4.99 and 3.89 for the PMOS. The NMOS
   loses on its DIBL coefficient (0.044 against 0.006 at typical) and on its body, which sits at
   VSS while its source is at 2 VIN. The odd switch therefore keeps a PMOS (M2, from P1 to Q,
   gate and n-well on P2) and the resistor takes the place of the NMOS (R, from Q to P2). The
   feedback is unchanged: backward current in R drives VSG of M2 below zero.

The resistor cannot reach 2 nVT of backward drop
   The plan sized R so that the backward current times R reaches 2 nVT at fast_hot. With the
   PMOS the backward current is 9.8 nA at fast_hot, so 2 nVT needs about 10 MOhm. The same
   resistor carries the forward current, and at slow_cold 10 MOhm starves the transfer. R is
   therefore sized by the pump's output instead. The output is flat from 0.55 to 2.2 MOhm, and
   1.2 MOhm (rhigh, 0.5 um by 40 um, 8 bends) is used. A 30 kOhm resistor leaves the backward
   current where it is (12.35 nA against 12.47 nA without it, at fast_hot).

The first pump testbench started from a charged state
   The first pump run began from the operating point with the generator already at VIN, and
   leakage precharged every node to about VIN. Start-up at slow_cold then looked twice as fast
   (0.30 ms against 0.61 ms to 0.55 V). Every start-up run now begins with all nodes at 0 V and a
   generator that rises from 0 V in 10 us.

Finger width changes the switch strength
   In these models an NMOS carries more with wide fingers and a PMOS with narrow ones. M1 of
   40 um reaches only 95.7 % refill of C1 at slow_cold with 5 um fingers, and 99.99 % with 20 um
   fingers. M2 with 20 um fingers carries 2.5 times less than with 10 um fingers at slow_cold.
   The layout must keep the schematic's finger widths.

The odd switch's well is forward biased during the first cycles
   M2's source on P1 sits 0.45 to 0.57 V above its n-well on P2 during the first cycles, and
   47 to 157 mV once settled. The kit's MOS model carries the junction current into the well
   but not the vertical PNP's current into the substrate, so the startup testbench places the
   kit's pnpMPA at both p+ diffusions of each M2 and prints the substrate current.

A full well switch on the odd switch cost 0.23 V at fs 70 C
   M2's source on P1 rises 0.45 to 0.57 V above its n-well on P2 in the first cycles, and the
   kit's vertical PNP then injects into the substrate (up to 10.9 uA at fast_hot with Vin
   0.40 V). A well switch like M3's (two 1 um PMOS, the well to the higher of P1 and P2) took
   the startup output at fs 70 C from 0.785 V to 0.553 V and at typical from 0.786 V to
   0.753 V (schematic, ``signoff sim`` of the startup testbench). In the transfer phase the drop
   is below a threshold, so neither switch conducts, the well floats high and M2 loses the
   forward body bias that carries its small drop. The well is now held at P2 by a 1 um PMOS
   with its gate on VSS, and a 1 um clamp from P1 lifts it only while P1 is a threshold above
   P2. This gives 0.783 V at both fs 70 C and typical, and the mean substrate current over
   1 ms is 0.032 nA at typical and 1.5 nA at fs 70 C.

The extraction carries no n-well junction
   Magic's IHP extraction leaves the n-well to substrate capacitance out, so once the cells
   were drawn their wells lost the 17 to 39 fF that the schematic carried. Ideal capacitors
   in a cell fail LVS, so the top level loads each well of the drawn cells through its
   hierarchical name (``firkick_loads``), with the value taken from the drawn well's area and
   edge. Every testbench post checks that each hierarchical name in its netlist reaches a net
   that exists, because ngspice makes a floating node of one that does not.

The pump-alone testbench starts from a leakage rest state
   ``benches/pump_block.sp`` starts from ngspice's operating point with the generator already
   at VIN and every phase and gate low. There leakage rests OUT and every pump node near one
   level: 0.278 V at typical, 0.239 V at slow_cold, 0.345 V at fast_hot with Vin 0.40 V, and
   0.231 to 0.297 V at the crossings (0.240 V at ss 0 C with bcs passives), not the discharged
   output that the testbench and its rows named. The level hangs on femtoampere balances.
   With a 120 um output switch drawn, the extracted pump rested at 0.190 V where the same
   devices with the junction perimeter of the four outer fingers taken as 10.68 um in place of
   15.68 um rested at 0.245 V, and the gain after three periods moved from 1.636 to 1.447 VIN
   with no change of circuit. From one common start the wider switch always gains: 1.539 and
   1.632 VIN for 80 and 120 um from 0.245 V, 1.321 and 1.447 from 0.190 V (ss 0 C, bcs passives,
   extracted, ``ngspice`` on the configured deck with ``.ic`` on OUT, P1 and P2). At slow_cold
   the present pump gives 1.736 from 0.245 V and 1.602 from 0.190 V, so the ``pump_block_gain``
   row there passes by its rest level as much as by its switches. From a discharged output
   (OUT at 0 V, P1 and P2 at VIN) the output switch barely conducts at VSG = 0.22 V, and OUT
   reaches only 0.105 V in three periods at ss 0 C with bcs passives, for either width. The
   testbench keeps its start, because it is a real case (a clock that starts after the generator
   has rested at VIN) and a defined start would change what its rows measure; its title and both
   rows' descriptions now name the rest state in place of a discharged output. A margin of
   ``pump_block_gain`` or ``crossing_pump_block_gain`` under about 0.2 VIN is read against this
   note.

Record of attempts at the pump-alone gain at ss 0 C with bcs passives
   At the crossing of ss, 0 C and bcs passives the pump alone gives 1.518 VIN after three
   periods (extracted) against the project's bar of 1.6. The bcs passives cost it from two
   sides: the capacitors are 0.9 times typical, so each transfer moves OUT less, and rhigh is
   1020 against 1700 Ohm a square, so RA throttles the odd switch's backward current less. At
   ss 0 C with wcs passives the same pump gives 1.723; with bcs resistors and wcs capacitors
   1.677, with wcs resistors and bcs capacitors 1.598 (extracted). Each attempt below is the
   ``pump_block`` testbench of ``crossings/firkick_crossings.toml`` at ss_cold_bcs, with the
   whole circuit's startup testbench at typical and slow_cold (0, 27 and 70 C) and at
   ss_cold_bcs beside it, on the schematic (``signoff sim --schematic``), against 1.542 for the
   present pump's schematic.

   1. Output switches M3A and M3B 120 um in place of 80 um: 1.633 on the schematic (1.630 with
      16 fingers of 7.5 um in place of 24 of 5 um). The whole circuit gives 0.4 mV less at
      slow_cold 0 C and 5 mV less at typical at 1 ms, and reaches 0.55 V at slow_cold 0 C in
      0.401 ms against 0.466 ms. Drawn with 7.5 um fingers (DRC and
      LVS clean), the extracted pump gave 1.447 at ss_cold_bcs and 1.643 at slow_cold, because
      its rest level fell from 0.240 to 0.190 V (previous note). Not kept.
   2. RA 80 um long in place of 40 um (about 2.6 MOhm): 1.628 on the schematic. The whole
      circuit gives from 1.4 mV more to 6.4 mV less at 1 ms and reaches 0.55 V at typical in
      0.196 ms against 0.190 ms. Not drawn, and not kept: it costs more at 1 ms than the first
      attempt for a smaller gain here.
   3. Second-stage capacitors C2A and C2B 6 pF (63.2 um square) in place of 5 pF: 1.670 on the
      schematic, and the whole circuit gains 4.6 to 12.7 mV at 1 ms everywhere. It adds 1 330 um2
      of MIM and widens the pump by 11 um and heightens it by 5.5 um (2 300 um2 more than its
      17 102 um2 bounding box), against the plan's core budget of 0.035 mm2, where the MIM
      already takes about 26 800 um2. Its 0.07 VIN over the bar is a third of what the
      testbench's rest level alone moves the figure. Not kept.

   The row stays listed with 1.518 on the drawn pump. The whole circuit at that crossing meets
   every start-up row (0.681 V at 1 ms, extracted, ``make crossings``).

Clock driver and booster
------------------------

The ratioed latches hung at sf, 0 C
   Each latch that moves a plate level or CLK onto the doubled rail is a common-gate NMOS at
   VGS = VIN against a 0.15 um by 2 um PMOS with its gate near 0 V. At sf and 0 C the slow
   NMOS could not pull the node down against the fast PMOS, PH2's read-low latch hung at
   mid-rail and the clock testbench stopped at 55.8 us with a timestep too small. The six
   latch PMOS devices are now 4 um long. The clock testbench then runs at every crossing, and
   the slowest phase change at slow_cold grows from 1.58 us to 1.74 us against 2.2 us
   (6 um would give 1.96 us).

The boosted gate level was thin at fast_hot
   With the routes between the cells moved into the top level and 30 fF on each gate route,
   GA ended its window at 1.72 VIN at fast_hot, and the lowest of 30 mismatch samples at
   1.715 VIN, against 1.7. The booster capacitors grew from 3 pF to 3.75 pF (50 um square),
   which gives 1.777 VIN nominal and 1.765 VIN for the lowest of 30 samples on the extracted
   booster and pump.

Logic at VIN is too slow at slow_cold
   An sg13_lv_pmos at VSG = 0.30 V carries only 1.4 to 3.5 nA/um at slow_cold, while a long
   NMOS at the same bias carries about 160 nA/um. Plate drivers built at VIN would need a PMOS
   about 1000 um wide for the 0.8 us plate edge, and each logic stage would take about 0.5 us,
   which misses the 2.2 us change budget several times over. The clock driver therefore makes
   its own rail of about 1.7 VIN with a cross-coupled doubler driven from CLK (two 3.5 pF flying
   capacitors and a 2 pF reservoir), runs the sequencing logic from it, and kicks the gate of
   every VIN pull-up from VIN to about -0.5 VIN through a MIM capacitor. The same PMOS with its
   gate at -VIN carries about 1.3 uA/um.

The doubled rail was too low
   With 2 pF flying capacitors the rail reached only 1.45 VIN at slow_cold under its 28 nA load
   (level shifters 8 nA, gate kicks 12 nA, logic 7 nA). The flying capacitors were raised to
   3.5 pF, the transfer PMOS to 100 um and the refill NMOS to 8 um, which gives 1.68 VIN.

Cross-coupled pairs do not start from 0 V
   The booster's and the doubler's cross-coupled pairs stayed at 0 V at slow_cold, because
   neither side can turn the other on. A small diode-connected NMOS from VIN brings each of
   their nodes to about a threshold below VIN first.

A plate read high at 0.45 VIN
   The common-gate device that senses a plate's low level dragged its node up with the rising
   plate. The sensing path is now enabled only while the driver pulls the plate down, and a
   weak keeper holds the node in between.

A weaker sense device deadlocked the sequence
   A 0.5 um by 4 um sense NMOS never read the plate high at slow_cold, so the change stopped. It
   went back to 1 um by 2 um, which reads high at 0.5 VIN at fast_hot.

Resistors in the pull-down path removed the gate margin
   Series resistors of 8 kOhm and then 3 kOhm in the plate pull-down made the gate-up margins
   zero or negative at fast_hot, and were removed.

The booster pull-down drained a boosted node
   With BK2 as the plain complement of DN1, DN1 turned on while XA was still boosted and
   drained it. BK2 now falls before DN1 rises, and DN1 falls before BK2 rises (and the same for
   BK1 and DN2).

Thin gate margin and plate dip at fast_hot
   With the real pump on its outputs, the time from GA below 0.1 VIN to PH1 at 0.1 VIN is only
   2.4 ns at fast_hot (``clock`` testbench), and the higher plate dips to 0.47 VIN during each
   overlap, because the falling plate pulls the rising one down through the pump capacitors and
   the 8 kOhm pull-up resistor cannot hold it. A wider booster pull-down, a stronger GA input and
   a 5 kOhm resistor barely changed either. Both rows are met, but the margin is small and is
   the first thing to recheck under mismatch and on the extracted layout.

Timestep too small at level-shifter flips
   The logic nodes hold only a few fC, below ngspice's default charge tolerance of 10 fC, so the
   step control ignored them and the run stopped. The testbenches of the whole circuit set
   ``chgtol=1e-15``, and the sign-off's own options ``chgtol=1e-16``.

The clock driver stalls at 200 kHz at ss, 0 C
   At slow_cold and at ss 0 C with bcs passives, with a 2.5 us half period, GA never rises and
   the output is 12 and 15 mV at 1 ms (``make clock-window``). A 150 us run at slow_cold,
   200 kHz, with the driver's nodes saved, showed the doubled rail at 0.17 V at 20 us, 0.34 V at
   60 us and 0.39 V (1.3 VIN) at 140 us, against about 1.67 VIN in normal running, and the
   sequence held with PH1 and GB high, so PH2 was never asked for. The doubled rail is too low at
   this clock rate. Why the doubler falls short was not traced. No change is made to the driver,
   because 200 kHz also leaves the input switch no refill time. An on-chip clock must keep a half
   period of 5.0 us or more at the ss points (about 4.4 us, interpolated).

The window testbench stops at fs 70 C with 0.5 us clock edges
   Every fs 70 C run of the first clock-window testbench stopped with a timestep too small at
   VIN, at 445, 377, 527 and 30 us at 50, 70, 140 and 200 kHz. Rounding the clock's supply draw
   did not help. Driving CLK through 1 kOhm (kept) let the 70 and 100 kHz runs complete, while 50,
   140 and 200 kHz still stopped at 165, 62 and 85 us. Taking the clock's level from the
   generator in place of VIN did not help, and 0.1 us edges ran 200 us at 200 kHz with no stop.
   A 40 us run with the driver's nodes saved stopped 0.15 us into a rising CLK edge, during the
   flip of the CLK level shifter. Whether the level shifter really rings on a slow edge, or only
   the step control fails, is open, and the three fs 70 C points stay listed as incomplete.

Ready detector
--------------

The detector testbench ramps OUT at 5 V/ms and at 0.5 V/ms, and each hysteresis figure in this
section is taken on a fall of OUT from 1.2 V after a 0.2 ms hold.

The threshold leaned on NMOS and PMOS together
   The first detector set its threshold near 3 (|Vtp| - Vtn), which cancels only while both
   device types move together. At sf and 0 C it read 0.318 V on the 5 V/ms ramp and 0.265 V on
   the 0.5 V/ms ramp, and at fs and 70 C 0.564 and 0.550 V. The detector now compares two
   sides of one NMOS pair built from the same 0.6 um by 10 um finger, one gated by OUT / 3 and
   one by VSS, so the threshold voltage cancels in their current ratio. READY sets where
   exp(T1 / n VT) reaches the ratio of the two sides, about 3 n VT ln 45 on OUT, and sf and fs
   then fall between ss and ff. The threshold rises with temperature, about 75 mV from 0 to
   70 C, because no process-stable term that falls with temperature is available from NMOS
   alone.

The release ran on leakage
   The first release comparator set a subthreshold PMOS against an NMOS at VGS = 0, whose
   ratio moves by decades, so READY never fell at ss 0 C and sf 0 C. READY now shorts one of
   three series sections of the OUT / 3 side, which puts the release 3 n VT ln 1.5 below the
   set and makes it track the set. After the set the pair runs on its tail at VGS = 0, a few
   picoamperes at the cold corners, so a 0.94 pF capacitor from OUT drives extra tail current
   through an NMOS while OUT falls. That gives 4.7 nA on the 5 V/ms ramp and nothing at a hold.

Long NMOS are nearly native in this kit
   At L = 10 um an sg13_lv_nmos carries about 100 pA per square at VGS near -0.05 V, and
   0.7 nA per 0.3 um finger at ff 70 C. Any device with its gate at OUT is then in strong
   inversion near 0.4 V, so the comparator works from the OUT / 3 tap.

MOS capacitors made a poor tap divider
   Their capacitance moves with bias and their gate leakage pulled the DC ratio of OUT / 3 to
   0.15 at ss 0 C. A MIM chain of 380 fF a segment now sets the ratio on a ramp, and the three
   diode-connected PMOS devices hold it at DC, so T1 reads 0.333 OUT on both ramps.

A mirror gate that starts at VSG = 0 cannot settle on a 5 V/ms ramp
   Every version whose pull-up mirror copied a reference current set READY near 0.2 V. The
   mirror now copies the side whose current grows with OUT, so a slow mirror only delays the
   set.

READY started high at sf
   While OUT was below 20 mV a short output PMOS leaked more than the short NMOS pulled down.
   Two long NMOS in series from READY to VSS and a 1 um long output PMOS keep READY low.

The testbench shunts are gone
   The detector testbench no longer sets ``rshunt``. With and without the 1 TOhm shunts the
   slow-ramp thresholds at 0 C agree within 7 mV and the supply current within about 3 %, and
   every run still converges.

Record of attempts at the 5 V/ms hysteresis at ss 0 C
   On the 5 V/ms ramp at ss and 0 C both edges lag, because the pair and its mirror carry only
   picoamperes, and the hysteresis exceeds 100 mV. Each attempt below is a ``signoff sim``
   run of the detector testbench on the schematic.

   1. Falling-ramp tail boost, kept: from no release to 152 mV. Raising its capacitor from 0.3
      to 0.94 pF improved it steadily.
   2. Mirror gate capacitor 6 or 6.5 um square in place of 5.5 um: 143 or 119 mV at ss 0 C,
      but the hysteresis at sf 0 C fell to 32 or 10 mV and its threshold towards 0.32 V.
   3. Larger mirror fingers (1.4 um by 2.8 um) with a 6 to 8 um capacitor: no size held both
      ss 0 C and sf 27 C.
   4. First output inverter at 0.6 um by 0.26 um: 108 to 131 mV at ss 0 C, but 27 mV at sf 0 C.
   5. A rising-ramp tail boost mirrored from the same capacitor: 176 mV at ss 0 C, and the
      typical 0 C hysteresis rose from 86 to 113 mV.
   6. First inverter NMOS 0.45 or 0.6 um wide (kept at 0.6 um): 149 and 148 mV at ss 0 C. It
      lowers the mean plus three sigma of the 5 V/ms threshold at ss 0 C from 0.482 V to
      0.472 V, which keeps the locked mismatch row within its 0.48 V.

   The ``ready_hysteresis_fast`` row stays listed as unmet at ss 0 C.

The crossing of ss with bcs passives slows the detector further
   With the smaller MIM capacitors of the bcs corner at ss and 0 C, the hysteresis reads
   200 mV on the 5 V/ms ramp and 108 mV on the 0.5 V/ms ramp (``make crossings``), and the pump
   alone moves only 1.52 VIN in three periods against the project's bar of 1.6. The whole
   circuit there still reaches 0.681 V at 1 ms. The detector's figures there are now rows of
   ``signoff/firkick_ready_bcs.toml`` in CI, listed as unmet with the attempts of the notes that
   follow, and the pump-alone case stays listed.

The comparator's current is bounded by its B side
   At the set the mirror makes the A side carry six times the B side. The B side's gate is at
   VSS and its source cannot fall below VSS, so the pair carries at most seven times the B
   side's leakage at VGS = 0, which is 57 pA a square for the 10 um NMOS at ss 0 C and 11 nA a
   square at ff 70 C. A tail from a reference therefore cannot speed the comparator at the cold
   corners while B is gated at VSS. The current only grows if both gates move above VSS (A on
   T2 and B on T1, which keeps the threshold at 3 n VT ln 45 on OUT), and then the headroom
   runs out, as the next note records.

Record of attempts at a bias for the comparator
   The review of the drawn core asked for a comparator bias that does not scale by three
   decades with the corner, and ``signoff/firkick_ready_bcs.toml`` now holds the 30-sample
   threshold and both hysteresis rows at ss, 0 C with bcs passives. Each attempt is a nominal
   run of the detector testbench on the schematic at that crossing unless another point is
   named. The three attempts at ``ready_hysteresis_fast`` start anew here.

   1. The pair's gates on the taps (A on 2/3 OUT, B on OUT / 3) with a tail mirrored from an
      ideal 0.3, 1 or 3 nA, as a study. The rise fell to 0.444, 0.434 and 0.424 V on the
      5 V/ms ramp, but the fall dropped to 0.243, 0.234 and 0.214 V, so the hysteresis read
      201, 199 and 210 mV on the fast ramp and 118, 103 and 93 mV on the slow one.
   2. The same pair with a self-biased reference powered from OUT: a PMOS mirror of three
      2 um by 2 um devices, a weak-inversion NMOS pair of ratio 8, a self-cascode load, and a
      4 um MIM from OUT that kicks the mirror gate at start-up. Its current at OUT = 0.7 V is
      1.69, 0.77 and 2.77 nA at ss 0 C, tt 27 C and ff 70 C, a factor of 3.6 in place of three
      decades, but it reaches that current only once OUT is 0.36 to 0.40 V at ss 0 C. The
      hysteresis read 204 mV on the fast ramp and 118 mV on the slow one (183 and 111 mV with
      wcs passives), the slow-ramp hysteresis at tt 27 C fell to 4.7 mV, and the supply at
      ff 70 C reached 21.3 nA against 15 nA. Not kept.
   3. Attempt 2 without the falling-ramp tail boost. READY never fell below OUT / 2 on the fast
      ramp, and tt 27 C read 149 mV. Not kept.

   Studies with an ideal 3 nA tail followed: a rebalanced divider with a 2 to 1 mirror gave a
   rise of 0.39 to 0.41 V at ss 0 C bcs but 148 to 158 mV of hysteresis (106 mV at tt 27 C),
   10 nA of tail still gave 130 mV with 19.9 nA of supply, and a current comparator with a
   PMOS source load set at 0.22 V because its tail fell into triode. The cause was the same in
   each. At ss 0 C the release lies near OUT = 0.30 V, where the PMOS mirror needs about
   0.25 V of VSG at a nanoampere and leaves the A side under 60 mV, so Y falls slowly and the
   release on the 5 V/ms ramp lags by 50 to 60 mV however large the tail. No attempt beat the
   present detector at every point, so it is unchanged, and the rows at ss 0 C stay listed.

The threshold near DC is low at 0 C
   Near DC the detector sets where exp(T1 / n VT) reaches 45, about 3 n VT ln 45 on OUT, which
   is only about 0.33 V at 0 C, one and a half sigma of mismatch above 0.32 V. On the locked
   5 V/ms and 0.5 V/ms ramps the comparator, which carries picoamperes at 0 C, reads 30 to
   110 mV higher, so every ramp row met. The ``detector_static`` testbench raises OUT at
   0.005 V/ms from 0.25 V (``signoff/firkick_ready_static.toml``). On the unchanged detector
   its threshold is 0.327 to 0.422 V at fifteen points, and its mean less three sigma of 30
   samples is 0.308 V at fs 0 C and 0.314 to 0.316 V at the other four corners at 0 C, below
   0.32 V; 0.439 V is the highest at 70 C. The row stays listed as unmet.

   At 70 C the locked 5 V/ms row leaves no more room: its mean plus three sigma is already
   0.470 to 0.477 V at the four corners at 70 C. A ratio that lifts the threshold by a fixed
   fraction lifts it more at 70 C than at 0 C, so the cold static row and the hot 5 V/ms row
   close in from both sides. At 0 C the tap divider holds its capacitive ratio through the
   whole 50 ms rise, because its diodes carry femtoamperes, so the divider cannot set the
   near-DC threshold apart from the ramp thresholds.

Record of attempts at the threshold near DC at 0 C
   Each attempt is a ``signoff sim`` run of the detector testbench at slow_cold 0 C, fast_hot
   70 C, sf 0 C, sf 70 C and ss 0 C with bcs passives, and of ``detector_static`` at 0 C, on
   the schematic, with 30 mismatch samples at each point. Two studies came first: a mirror of
   four times the area (XPDA and XPOA with 2 um by 4 um fingers) brought the near-DC sigma at
   tt 0 C from 5.8 to 3.9 mV, so the mirror's output finger is the largest source of mismatch,
   and the mirror capacitor XCDA turned out to set a lead or a lag on a ramp: with that mirror,
   8 um square gave 0.502 V on the 5 V/ms ramp at slow_cold and 11 um square 0.403 V with a
   negative hysteresis.

   1. B side of six fingers (ratio 54, 16 mV higher at 0 C and 20 mV at 70 C), XPOA as four
      fingers (two in series, two in parallel, the same ratio at four times the area), XCDA
      6.9 um square. Near DC the mean less three sigma rose to 0.329 V or more at four corners
      at 0 C (sigma 3.9 to 4.7 mV), but in 4 of 30 samples at sf 0 C READY pulsed high when the
      5 V/ms rise to 0.25 V stopped, so the threshold read 0.25 V, and the 5 V/ms mean plus
      three sigma rose to 0.483 V at fast_hot 70 C and 0.479 V at sf 70 C. Not kept.
   2. B side of six fingers with the unchanged mirror and XCO1 of 6.3, 6.8 or 7.3 um square,
      to raise the tap ratio on the ramps so that they keep their thresholds while the ratio
      54 raises the one near DC. The divider keeps its capacitive ratio through the slow rise
      at 0 C, so the near-DC threshold at fs 0 C fell with it (0.327, 0.320 and 0.313 V), and
      the 5 V/ms hysteresis at sf 0 C fell to 34, 22 and 10 mV. Not kept.
   3. B side of five and a half fingers (a sixth finger as two in series, 8 mV higher at 0 C
      and 10 mV at 70 C) with the four-finger XPOA and XCDA of 6.4, 6.6 or 6.8 um square.
      With 6.6 and 6.8 um READY pulsed at 0.25 V at sf 0 C again; with 6.4 um no sample
      pulsed, but the 5 V/ms mean plus three sigma at slow_cold rose to 0.505 V against 0.48 V.
      Not kept.

   No attempt held every row that holds now, so the detector is unchanged and
   ``ready_threshold_static_mismatch`` stays listed in ``signoff/pending`` at 0.308 V.

The near-DC testbench stopped at READY's edge
   ngspice's default gmin of 1 pS across every junction drains the tap divider near DC: with
   it T1 fell from OUT / 3 to 0.003 V in 0.5 s at a steady 0.25 V at slow_cold 0 C, and READY
   never set below 0.50 V. With gmin at 1e-16 S the divider holds. An operating point at
   0.25 V converged only through ngspice's transient fallback, so OUT now rises from 0 V. With
   largest steps of 25 to 250 us, READY's regenerative edge then stopped one run in 15 to 200
   with a timestep too small, under every set of tolerances, integration method and solver
   tried; each change moved the failures to other samples. Steps of at most 5 us, a voltage
   tolerance of 100 uV and 1 POhm node shunts passed all 465 runs of the first version of the
   configuration, and a stop once READY is past OUT / 2 keeps the run at 1.4 CPU-seconds.

The tail boost comes late on a fall from 0.7 V
   The rise of OUT leaves the boost node Z above VSS, and at slow_cold 0 C it is still at 0.26 V
   at the end of the 0.2 ms hold, since the diode XNZ passes little current there. On a fall, Z must pass VSS and
   reach about -0.2 V before XNFB draws current out of C, so the boost starts only after OUT has
   fallen about 0.45 V. From 1.2 V that happens near OUT = 0.7 V, and C is at 8 mV when OUT
   passes 0.6 V. From 0.7 V, near the level that OUT holds at Vin 0.30 V, it happens only near
   OUT = 0.25 V, below the release, so at slow_cold 0 C READY follows OUT down to 0 V on the
   5 V/ms fall and releases 111 mV below the rise on the 0.5 V/ms fall (hand runs of a copy of
   the detector testbench falling from a 0.2 ms hold at 0.7 V, ``signoff sim``, schematic). Not
   fixed: the rows fall from 1.2 V, no row runs the lower hold yet, and the miss is listed in
   ``signoff/pending``.

Oscillator
----------

The figures marked "alone" come from hand runs of the oscillator by itself on a 1 kOhm
generator, free-running with PH1 and PH2 at VSS and 80 fF on CLK. The others come from the
self-clocked top level with the extracted booster and pump, through ``signoff sim`` of scratch
copies of the oscillator testbench. Vin is 0.30 V unless a note says otherwise.

The self-timed form was chosen over a free-running RC oscillator
   The clock-period window at ss, 0 C allows a half period of 5.0 us to a period of 20 us
   (25 us at slow_cold, Corners and crossings, section Clock-period window), a ratio of 2.0 to
   2.5, while the passives alone move an RC period by 2.04 between wcs and bcs at that
   temperature (RC factors 1.46 and 0.72 of typical), so a free-running RC oscillator has no
   margin there. In the self-timed form each half period is the driver's own change up to the
   fall of the old plate, plus a passive interval. The oscillator senses PH1 and PH2, and the
   self-clocked top level places the leaf cells itself so that both plates reach it.

The passive interval is two excursions on two nodes
   A rising excursion on ramp_up runs to the trip point of an inverter, and then a falling
   excursion on ramp_down (preset to VIN, discharged through rhigh and a long NMOS) runs to the
   trip point of an identical inverter. The sum, RC (ln(1/(1-k)) + ln(1/k)), is flat near a
   trip point k of 0.5 VIN (1.39 RC), 3 % longer at 0.40 or 0.60 VIN and 13 % longer at
   0.30 VIN. The inverter trip at Vin 0.30 V moves from 0.33 VIN (fs, 0 C) to 0.53 VIN (sf,
   70 C), so a delay set by one excursion would move by tens of percent. A toggle flip-flop
   clocked by the end of the falling excursion drives CLK, so both halves have the same
   interval and the duty stays near 50 %. The end of the interval restarts ramp_up itself, so
   the oscillator runs free when no plate moves, which is how it starts.

The timing resistor cannot hang on a PMOS
   The first cut was a two-inverter RC astable whose timing resistor was driven from a
   buffered copy of the first inverter. An sg13_lv_pmos at VSG = VIN carries only 3.1 nA/um at
   slow_cold, so its 24 um pull-up was a 75 nA current source against the 35 to 50 nA that the
   resistor drew, and the free-running half period at slow_cold was 34 us against 11 us at
   typical. Every resistor now ends on VIN or on a long NMOS.

A decision at VIN is slow at ss, 0 C
   With the two excursions in place, the period at slow_cold was 45 us and at ss, 0 C with bcs
   passives 33 us, against 14 us at typical, a ratio of 3.2 where the passives give 1.46. The
   self-clocked start-up at slow_cold then reached only 0.473 V at 1 ms, and its first
   full-swing period ended 93 us after the generator passed 0.25 V. Alone at slow_cold a half
   period split into 6.6 us of restart, 3.1 us of rising excursion, 3.5 us for the up
   decision, 3.8 us of falling excursion and 5.4 us for the down decision. At an inverter's
   trip both devices sit near VGS = VIN/2 and carry about 0.05 nA/um at ss, 0 C, so every
   stage took 0.5 to 1 us, and the ramp passed the trip by 0.1 V before the stage turned over.
   A larger first stage, a Schmitt first stage, a smaller second stage, kicks of 5 % from the
   comparator back onto its ramp, and a lower trip (0.34 VIN) each left the interval at ss,
   0 C above 2.3 times typical. Kicks of 10 and 24 fF lengthened it, because the kick loads the
   stage that drives it.

A common-source comparator was not kept
   Each first stage was replaced by an NMOS on the ramp (0.15 um by 4 um) loaded by a PMOS with
   its gate on VSS (0.15 um by 1 um). The load carries 0.15 nA at slow_cold and 40 nA at Vin
   0.40 V, typical, so it is either too weak at ss, 0 C or costs several nW at 0.40 V. Its
   trip moves with the NMOS and the PMOS together, from 0.22 VIN (fs, 70 C) to 0.75 VIN
   (sf, 0 C), twice the spread of an inverter, and with VIN (0.62 VIN at 0.40 V). Alone, the
   half period at slow_cold went from 22 to 24 us. In the down comparator alone it took the
   first stage from 3.8 to 1.8 us, but put fs_hot at a 14.6 us period (at most 14.29 us) and
   the supply at 0.40 V from 40 to 52 nW. A tail-less differential pair against a divider of
   two long NMOS diodes trips at 0.469 VIN at every point, but its bias current varies 84
   times between slow_cold and 0.40 V, typical, and was not built into the cell.

Forward body bias makes the PMOS fast enough
   Every PMOS of the oscillator has its n-well on VSS. An lv PMOS at VSG = 0.3 V then carries
   24 nA/um at ss, 0 C instead of 3.3 nA/um, and alone the period at slow_cold fell from 34.5
   to 24.3 us and at typical from 12.4 to 10.2 us. The off current of a biased PMOS at ff,
   70 C is 2.3 nA/um against 0.3 nA/um, and with the 24 um preset biased the preset leaked more
   than the resistor's current and the ring stopped at fast_hot and ff_hot_wcs, so every PMOS
   is kept narrow (the preset 2 um, the CLK pull-up 4 um). The source-well junction passes
   0.007 nA per um of width at 0.40 V, typical, and the kit's pnpMPA puts 0.0007 nA per um2 of
   p+ into the substrate there (0.047 nA at 70 C), small against every limit. The oscillator's
   wells cannot share an n-well with a cell whose wells sit at VIN.

The restart ends when ramp_up is below the trip
   The restart lasts from the end of the falling excursion until the up comparator's second
   stage falls, through two series 2 um by 1 um NMOS, and the preset of ramp_down runs during
   the next rising excursion. This took the restart at slow_cold from 6.6 to about 1 us. A
   stack of 0.25 um NMOS settled into a DC state at slow_cold (ramp_up held at 0.134 V),
   because an lv NMOS of 0.25 um carries 23 nA/um at ss, 0 C against 163 nA/um at 1 um, and a
   stack of 0.5 um NMOS stopped ngspice with a timestep too small at 0.40 V, typical. When the
   preset and the release of ramp_up were driven from the same node with a smaller preset,
   the restart fired twice and the ring stopped at slow_cold and ss_cold_bcs, so the preset
   and the discharge switch are driven together from the up decision.

The first stages trade the cold points against the supply
   Alone, with the first stages at one, two and four times 0.3 um / 0.15 um by 3 um, the ratio
   of the slow_cold period to the fast_hot period was 4.28, 4.01 and 3.81, against at most 4.0
   for the window, and the supply at 0.40 V was 31.4 and 36.7 nW at one and four times. The
   cell uses three times, with a trip of 0.37 VIN (fs, 0 C) to 0.58 VIN (sf, 70 C). Each first
   stage is supplied through a PMOS header only while its excursion can end, which took the
   first stages at 0.40 V from 7.3 to 5.2 nW.

The supply was over its limit
   The first cut drew 44.9 nW at 0.40 V, typical, with 0.56 pF on each ramp, and 39.4 nW with
   0.40 pF, against 30 nW, because each half period charged ramp_up to nearly VIN and preset
   ramp_down from about 0.3 VIN. Holding ramp_up at VSS as soon as it tripped drew more (87
   against 61 nA), because the resistor then conducts for the whole falling excursion. Each
   resistor is now as long as the area allows (8.0 MOhm) with 0.33 pF, and a PMOS feed on the
   up resistor stops the charge of ramp_up once its trip is passed (1.9 nW saved alone at
   0.40 V, 2 % of drop at slow_cold). The cell draws 28.6 nW in the scratch testbench.

Leakage at 70 C lengthens the hot points
   Every NMOS on ramp_up leaks at 70 C against a resistor current of about 25 nA. Alone, restart
   NMOS of 4 um instead of 2 um took fast_hot from 6.44 to 8.26 us, and in the self-clocked
   circuit fast_hot runs 5 to 11 % longer than alone, partly through the hold, of which one
   NMOS is always on. The cell keeps 2 um restart NMOS and the 1 um hold.

The plates overlap for tens of nanoseconds only
   Once the driver runs, the old plate is below 0.1 VIN 0.07 us (typical) to 0.57 us (ss, 0 C,
   bcs passives) after the CLK edge, and both plates are above 0.5 VIN together for only 10 to
   80 ns. The hold (two 1 um by 1 um NMOS in series) cannot empty ramp_up in that time, so the
   oscillator is in effect free-running and the self-timed form adds 0.1 to 0.6 us to a half
   period. A hold that acts would add the driver's change (1.5 to 1.9 us at the ss points).
   ss_cold_bcs has 2.7 us of margin on its half period, while slow_cold has 0.7 us on its
   period, so a working hold would put slow_cold out of the window. The hold is left as it is,
   and it guards a change that stalls with both plates high.

chgtol 1e-15 stops the self-clocked start-up at slow_cold
   With chgtol=1e-15, the option of the start-up testbenches, ngspice stopped with a timestep
   too small at VIN in the 1 ms self-clocked start-up at slow_cold, at 156.6 us during a CLK
   edge. The same run with chgtol=1e-16 completes (0.658 V at 1 ms). With the first cut's CLK
   buffer (no body bias, 32 um PMOS) the run at 1e-15 passes 180 us, and a gmin of 1e-15 does
   not help, so the biased CLK buffer is the likely cause. The buffer was kept, because the
   unbiased one draws 1.4 nW more at 0.40 V. The self-clocked start-up testbench takes its
   options from its configuration, 1e-15 in CI at typical and 1e-16 for the records at
   slow_cold and fast_hot (``make self-clocked-records``).

CLK rises with VIN at power-up
   CLK follows VIN up before the oscillator takes a state; at slow_cold it is at 0.085 V when
   the generator reaches 0.25 V, so that first high is not an edge. The oscillator testbench
   reads edges by a comparator at 0.1 and 0.9 VIN whose state is unknown until CLK first
   reaches one of them, and the first full-swing period starts at the first rise from a low.

A slow or stalled CLK printed no period
   With the first cut at slow_cold, 0 C, the 44 us period left no whole period in the 100 us
   run, and every row there read "not measured". The measurement now prints the time from the
   last rising edge (or from the start) to the end of the run as the period, a lower bound, so
   a stalled CLK fails its rows by value.

Mismatch rows without corners ran at typical only
   A row with ``samples`` and no ``corners`` runs at the typical corner alone, so the fast_hot
   samples of the mismatch target were never run. Every mismatch row names its corners.

The 0.20 V run was too short
   At 0.20 V the first cut's period was 32.8 us, and 120 us held only two whole periods after a
   slow start, so the row failed on run length. The run is 160 us.

Model
-----

The fit refused a heavy clock driver
   The fit's ranges took ``c_driver`` and ``c_booster`` up to 50 pF and ``c_plate`` up to 2 pF,
   close to the clean circuit's values. A copy of the circuit with the PH1 pull-down's gate on
   VIN gave ``c_driver`` = 66 pF, and a copy with 50 pF on each PH route gave ``c_plate`` =
   50 pF (``model`` testbench at typical). Both are circuits that work, and the testbench
   stopped on them with a parameter outside its range in place of printing their efficiency.
   The supply charges are direct measurements, so their ranges now run to 500 pF and 200 pF,
   which still refuses a charge read in the wrong unit or with the wrong sign.

The model's fit at typical compensated
   The ``model`` testbench at typical agreed with the transistors within 20.1 mV at 1 ms, but it
   led them by 51 mV at 0.2 ms, trailed them by 20 mV at 1 ms, and reached 0.55 V at 0.158 ms
   against 0.190 ms. Two terms were missing from its equations. At low OUT the output switch
   stops once its source comes within about 0.1 V of its gate, the other branch's stage-2
   node, so during the start-up each output transfer ended 100 to 175 mV above OUT. The fitted
   drop of 0.4 mV, read only at held levels from 1.5 VIN up, could not show this. Below about
   0.13 V the odd switch's current falls by e for every 27 mV instead of stopping at a drop, so
   near the settled output it still moves charge that the fitted 97 mV drop held back, and the
   model settled near 0.76 V while the transistors kept rising. The fit now reads the gate
   drive at a held level of 0.5 VIN and the subthreshold slope from a free discharge of the odd
   switch (``benches/model_odd.sp``), and the model carries both. The output switch's time
   constant is now read on the tail after the change (357 ns), because the old reading of
   2.4 ns timed the fast dump while the plate that lowers its gate falls. At typical the errors
   are now 6.3, 9.1 and 1.4 mV at 0.2, 0.5 and 1 ms (``model`` testbench, ``signoff sim``).

A constant gate drive missed the start-up at slow_cold
   With the gate drive read at 0.5 VIN alone (224 mV), the model missed the transistors at
   slow_cold by 34.5 mV at 0.2 ms and 36.4 mV at 0.5 ms. The transistors rise by 9 mV a period
   up to 0.25 V and by 18 mV a period between 0.3 and 0.45 V, while the model rose by a steady
   11 mV. At 1.5 VIN the transfer there also ends on the gate, at 184 mV. The drive is now a
   straight line in OUT through every held level whose transfer ends 20 mV or more above OUT,
   which gives 13.9 and 23.6 mV. Why the drive falls is not checked. A likely cause is the
   output switch's well, which neither well switch holds near the end of the transfer.

The odd switch run went below zero at fast_hot
   With P2A left free, the off output switch leaked from OUT into P2A at fast_hot, the
   difference went below zero within 20 us, and the slope fit returned a drop of -0.98 V, which
   its range refused. P2A is now held by a source in that run.

The fitted model does not start at slow_cold below 0.27 V
   With the gate drive and the odd switch's subthreshold slope fitted at Vin 0.30 V, the model's
   Vin sweep (``make model-sweeps``) at slow_cold leaves OUT at -62 mV below 0.27 V, where the
   earlier fit gave 0.41 to 0.58 V. A node below VSS shows that the leakage terms act with no
   charge to move, which no circuit does, so the model is not used at slow_cold below 0.30 V. No
   transistor run was made there, so whether the circuit starts at slow_cold and 0.25 V is not
   known.

Testbenches
-----------

The idle testbench read ripple as drift
   Its first settling check took the peak-to-peak change of OUT in the last 0.1 ms and failed at
   142 mV, which is the ripple of the unloaded output (about 0.1 pF on OUT), not a drift. The
   check now compares the one-period mean of OUT at the end of the run with the one 0.1 ms
   earlier, which moved 0.18 mV.

The vertical PNP on a switched well stopped the run
   With the kit's pnpMPA placed at the diffusions of the output switches, whose n-wells hang on
   1 um well switches, every start-up run stopped with a timestep too small at about 40 us. The
   well switch already keeps those junctions off, so the PNPs stay only on the odd switch,
   whose n-well sits on P2 and is forward biased during the first cycles.

The settled state missed its CLK edge by rounding
   The edge time 5 us + 60 x 10 us came out 1e-19 s after the last sample, and the generator
   refused the run. It now allows 1 ps of rounding.

The substrate current average failed on the record's first sample
   The startup post averaged the substrate current over a window from the record's first
   sample to 1 ms, and a rounding of that difference put the window's start a fraction of a
   nanosecond before the record. The run with a 50 ns maximum step failed on it. The average
   is now taken over the record itself.

The first settled gate margin could not go negative
   Its first form looked for the following edge only after the leading one, so an edge out of
   order read as a missed edge rather than as a negative margin. Each edge is now the first
   true crossing of its node after a common start, as in the clock testbench, and a unit test
   holds a case where the plate leads.

The startup runs outgrew their time-out on a loaded machine
   The extracted pump and booster are simulated finger by finger, so one startup run takes about
   11 minutes of an idle core and 12 to 20 of a loaded one, against the 20 minutes that the
   testbench allowed. Runs made beside other work were stopped by signoff. The startup and settle
   testbenches now allow 45 minutes, the idle testbench 30 and the spread testbench 20.

The startup runs took most of the CI time
   With ``chgtol=1e-16`` and a 20 ns largest step, one startup run took 166 000 time points and
   11 minutes, and the eleven of them took 121 of the 255 CPU minutes of a whole sign-off. Most
   points sit in the first 0.5 us after each CLK edge, where the driver's latches flip. A charge
   tolerance of 1 fC and a 50 ns largest step cut the points to 96 000. At all eleven startup
   points the output at 1 ms moved by 0.026 mV at most, and every other startup figure by less
   than its last printed digit but one, so the startup, spread and idle testbenches use both and
   the clock testbench the tolerance alone (its clock figures moved by under 0.2 ns). Looser
   settings stopped with 'timestep too small' at the vertical PNP of M2A within the first 90 us
   at typical: ``reltol=1e-3``, and ``reltol=3e-4`` or ``trtol=20`` together with 1 fC. KLU in
   place of ngspice's sparse solver was slower.

The whole CI run was over 30 minutes
   With the ``model`` testbench and the second circuit fault, a clean-clone ``.ci/run`` took
   40.9 minutes on 8 cores with a 30 ns step in the startup testbench: 32.3 for the whole
   circuit's sign-off and 8.0 for its two faults after it, most of that the efficiency fault's
   rerun of the ``model`` testbench, whose 1 ms transistor run takes about 7.5 minutes alone. With
   50 ns it took 32.8 minutes: 25.6 and 6.7. The attempts so far: the first circuit fault
   moved from the startup row to the 0.2 ms spread row; the charge tolerance and the largest
   step of the long testbenches, of which 1 fC and 50 ns stand (the note above, and the next);
   ``reltol``, ``trtol`` and KLU, which stopped or ran slower (the note above). The next note
   continues the attempts.

The small configurations ran beside the rows, and the fault tail left seven cores idle
   The faults of the whole circuit start only after all its rows, and the efficiency fault's
   rerun of the ``model`` testbench then keeps one core busy for about 7 minutes. The three
   small configurations ran beside the rows and took about 14 of their core-minutes.

   - First the sign-off target started them when the whole circuit's faults had begun (its
     faults folder appears) or its run had ended. A clean-clone ``.ci/run`` then took 31.3
     minutes: 24.1 for the whole circuit's rows and 6.7 for its faults.
   - Then the clock driver's rows, all of them the project's own, moved with the clock
     testbench into a configuration of their own, with the same corners, samples and limits,
     run in the same tail on 6 cores. The run took 30.3 minutes: 22.2 for the rows and 7.5 for
     the tail. The rows' last 3 minutes left cores idle, because signoff hands out the runs in
     the order of the rows, the specification's first, so the three ``model`` runs started at
     13.3 minutes and the project's start-up at 0.40 V at 14.9, each about 7.5 minutes long.
   - Then the start-up rows at fast_hot's own Vin of 0.40 V, whose run no locked row shares,
     joined the clock rows in ``signoff/firkick_project.toml``. The other configurations
     started when the whole circuit's last run (``input_switch_refill``) was handed out, and
     ran one after another at the lowest priority (``nice -n 19``), so they took only the
     cores that the whole circuit left idle. The run took 29.3 minutes: 21.1 for the rows and
     6.7 for the faults, but the skewed corners waited for the 0.40 V start-up, which ran for
     8 minutes, and ended a minute after the faults.
   - Now the project's configuration runs on 5 cores beside the others, which run one after
     another on 3, all at the lowest priority. A clean-clone ``.ci/run`` on revision 6d609ce
     took 28.0 minutes: 20.8 for the whole circuit's rows and 6.7 for its faults, and every
     other configuration ended before the faults did. Every figure was the same as in the run
     before. The next clean-clone run, on 1ff62c1 (documents only), took 31.0 minutes: 22.6 for
     the rows and 7.9 for the faults, with the fault's 1 ms transistor run at 468 s against 396 s
     before. The same work ran about a tenth slower, so the aim is met only in a fast run and
     stays listed with both figures. The lever not yet taken is a 100 ns largest step in the
     startup testbench (6 % of each startup run, the note below), which needs the crossings,
     mismatch samples and fault copies rerun before it can be kept.
   - Then the clock testbench started from each corner's state, the efficiency fault moved to
     ``model_blocks``, and every configuration started at once, the small ones at the lowest
     priority (the notes below). A clean-clone ``.ci/run`` of revision efb16cd took 26.7 minutes
     and 192 CPU-minutes, against 245 CPU-minutes for revision 6bbdf8e on this machine.

Looser steps and tolerances, tried again
   On the first 100 us of the startup testbench at typical (8 580 time points and 37 s on an
   idle core): a 100 ns largest step saved 6 % of the time, ``trtol=10`` 5 %, and
   ``abstol=1e-11`` with ``vntol=1e-5`` 6 %. Removing the four PNPs saved nothing.
   ``chgtol=1e-14`` and trapezoidal integration stopped with 'timestep too small' at the PNP
   of M2A within 65 us. ``reltol=2e-4`` with a 100 ns step saved 21 %, but its full 1 ms run
   at slow_cold, 70 C stopped in the same way at 330 us. Eight runs side by side took 38 s each,
   so the machine's own load does not slow a run. The spread testbench with a 100 ns step saved
   3.5 %, and its output moved by 0.1 uV. None of these is kept. The clock testbench's largest
   step went from 20 to 50 ns. This saves 8 to 12 % of its time. Against 20 ns, at the three
   corners and at sf and fs, 0 and 70 C, no margin moved by more than 0.1 ns, q_back moved by
   0.3 % at most, and the output at the end moved by 0.3 mV at most.

A 50 ns step stopped the startup runs of two patched copies
   With the 50 ns largest step, two copies of the circuit with a patched clock driver (the PH
   drivers' kick capacitors ten times too small, and the PH routes loaded with 50 pF) stopped
   with 'timestep too small' at the vertical PNP of M2A. Both ran with 30 ns and with 20 ns, so
   the startup testbench first took 30 ns. A step that stops on a nearby circuit could also stop
   on a mismatch sample or a crossing of the real one, so 50 ns was then run on those: the eight
   crossings of ``make crossings`` (0.681 to 1.036 V at 1 ms, inner peak 1.098 V at most), the
   ten mismatch samples of ``make startup-mismatch`` (0.70025 V worst), and the copy with the
   planted efficiency fault (0.738364 V against 0.738361 V at 30 ns). Every run completed, within
   1 mV of the 20 ns runs, so the startup testbench takes 50 ns. The two patched copies
   that stopped are not the product, and neither is a planted fault.

The efficiency fault reran the 1 ms transistor run
   The fault was aimed at ``pce_best_load`` on the ``model`` testbench, so every sign-off's
   fault tail reran its 1 ms transistor run, about 8 minutes of one core. The project row
   ``pce_best_load_blocks``, with the same bar and corner, now carries the fault on
   ``model_blocks`` (the same command with ``--blocks-only``). The patched copy fails it at
   8.3 % after about 2 minutes (``signoff sim`` of ``model_blocks`` at typical on a copy with the
   patch applied).

The clock testbench ran 115 us from a discharged output in every run
   The clock rows read one period early in start-up, from 105 to 115 us, and each of their 37
   runs in CI (the three corners, 30 mismatch samples at fast_hot, and sf and fs at 0 and
   70 C) simulated the 10 periods before it too, about 51 s of CPU at typical. The testbench
   now starts from each corner's own state at CLK rising edge 9 (95 us), which ``make
   clock-states`` takes from a start-up run at that corner (``benches/clock_settle.sp``) and
   writes to ``benches/clock_states.ic``, each corner picking its state through its
   ``clock_state`` parameter. It runs one whole period before the measured one, so that a
   mismatch sample leaves the nominal state, and takes about 16 s of CPU at typical. The
   post-processing fails a run whose corner does not own its state, or whose netlist has a
   net that the state does not set. The crossings, whose corners have no state, run the same
   measures after the whole start-up (``benches/clock_from_zero.sp``).

   Against the start-up from a discharged output (``signoff sim`` of the clock testbench on
   revision 6bbdf8e, extracted booster and pump), at the three corners and at sf and fs at 0
   and 70 C, no margin and no change time moved by more than 0.2 ns, ``ga_high`` moved by less
   than 0.0001 VIN, ``q_back`` by 0.5 % at most (fs 70 C), and the output at the end by 1 uV.
   Five mismatch samples at fast_hot moved their margins by 0.09 ns at most, their change
   times by 0.3 ns, ``ga_high`` by 0.0002 VIN and ``q_back`` by 2 % at most. Their output at
   the measured period stays at the nominal level, up to 17 mV above their own from the
   discharged start, because the 50 pF output holds the nominal charge of the state, and this
   moves no row's figure by more than those amounts.

No solver setting makes the whole circuit cheaper
   The self-clocked rows add whole-circuit runs to CI, so the per-run cost was tried once more
   on the startup testbench at typical (extracted booster and pump), in pairs of hand runs of
   its configured deck to 0.25 ms, each pair side by side on the same machine. KLU in place of the default sparse
   solver gave the same output within 0.1 mV and took 131 s of CPU against 127 s, so it saves
   nothing on this circuit. A largest step of 200 ns in place of 50 ns cut the points by 13 %
   and the CPU by 6 %. A relative tolerance of 2e-4 in place of 1e-4 cut the CPU by 23 % and
   moved the output by 0.17 mV at most, but the startup testbench then stopped with a timestep
   too small at the odd switch's PNP at slow_cold, at 0 C after 421 us and at 70 C after
   170 us (``signoff sim`` of a copy of the testbench at slow_cold), as 3e-4 already did at typical after 155 us. None is
   used, and the decks keep their options.

Tools
-----

Inline comments in a cell
   KLayout's SPICE reader stops at a ``$`` comment on a capacitor line, so the cells use ``;``,
   which ngspice also accepts.
