Corners and crossings
=====================

Firkick is signed off at typical (tt, 27 C), slow_cold (ss, 0 C, wcs passives) and fast_hot
(ff, 70 C, bcs passives), and its detector and clock driver also at sf and fs from 0 to 70 C
(``signoff/firkick_skew.toml``). A wafer can also land where process, supply, temperature and
passives cross. This page records the runs at those crossings, which are made outside CI. Every
figure here comes from the extracted booster and pump with the clock driver and the detector on
their schematics.

Crossings
---------

``make crossings`` runs ``signoff run crossings/firkick_crossings.toml``: the startup testbench
and each block's shortest testbench (clock, detector, booster alone, pump alone) at eight
crossings. In that run the detector rows could not run, because they lacked the reason that
signoff needs for a bench without a supply, and the pump-alone row was missing. Those rows were
added and run once by ``signoff sim crossings/firkick_crossings.toml detector pump_block
booster_block`` on the same revision. The startup and clock figures come from ``make crossings``.

These runs used the earlier options of the long testbenches: a charge tolerance of 1e-16 and a
largest step of 20 ns in the startup testbench. The startup testbench now runs with 1e-15 and
50 ns. Its runs at the eight crossings and its ten mismatch samples below were made again with
those options (``signoff sim crossings/firkick_crossings.toml startup`` and
``make startup-mismatch``): every run completed, and no startup figure in the tables here
moved by 1 mV (0.681 to 1.036 V at 1 ms against 1.037 V at the top before, READY at 0.9997 or
more, first crossing 0.358 to 0.453 V, inner peak 0.730 to 1.098 V, mismatch worst 0.70025 V).
The tables keep the figures of the earlier runs. The other testbenches of the crossings do not
use those options and were not rerun.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, Vin, temperature, passives
   * - sf_cold, sf_hot
     - sf, 0.30 V, 0 and 70 C, typical
   * - fs_cold, fs_hot
     - fs, 0.30 V, 0 and 70 C, typical
   * - ff_hot_low
     - ff, 0.30 V, 70 C, bcs
   * - ss_cold_high
     - ss, 0.40 V, 0 C, wcs
   * - ss_cold_bcs
     - ss, 0.30 V, 0 C, bcs
   * - ff_hot_wcs
     - ff, 0.40 V, 70 C, wcs

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range over the eight crossings
     - Worst at
     - Result
   * - Output at 1 ms
     - at least 0.55 V
     - 0.681 to 1.037 V
     - ss_cold_bcs
     - met
   * - READY at 1 ms over OUT
     - at least 0.9
     - 0.9997 to 1
     - ff_hot_low
     - met
   * - First crossing of READY during start-up
     - 0.32 to 0.48 V
     - 0.358 to 0.453 V
     - ff_hot_wcs
     - met
   * - Highest inner node
     - at most 1.26 V
     - 0.730 to 1.098 V
     - ff_hot_wcs
     - met
   * - Gate margins, four gaps
     - positive
     - 2.3 ns and more
     - ff_hot_wcs
     - met
   * - GA at the end of its window
     - at least 1.7 VIN
     - 1.776 to 1.877 VIN
     - ff_hot_low
     - met
   * - Phase change, both directions
     - at most 2.2 us
     - 0.09 to 1.73 us
     - ss_cold_bcs
     - met
   * - Charge returned per period
     - at most 0.1 pC
     - 0.002 to 0.050 pC
     - ss_cold_high
     - met
   * - Rising threshold at 5 V/ms
     - 0.32 to 0.48 V
     - 0.361 to 0.477 V
     - ss_cold_bcs
     - met
   * - Rising threshold at 0.5 V/ms
     - 0.32 to 0.48 V
     - 0.346 to 0.430 V
     - fs_cold
     - met
   * - Hysteresis at 5 V/ms, falling from 1.2 V after a 0.2 ms hold
     - 30 to 100 mV
     - 62 to 200 mV
     - ss_cold_bcs
     - missed at ss_cold_bcs (200 mV) and ss_cold_high (148 mV, the slow_cold detector)
   * - Hysteresis at 0.5 V/ms, falling from 1.2 V after a 0.2 ms hold
     - 30 to 100 mV
     - 53 to 108 mV
     - ss_cold_bcs
     - missed at ss_cold_bcs
   * - Detector supply at OUT = 0.7 V
     - at most 15 nA
     - 0.07 to 12.2 nA
     - ff_hot_wcs
     - met
   * - Booster alone, GA at the end of its window
     - at least 1.7 VIN
     - 1.781 to 1.882 VIN
     - ff_hot_low
     - met
   * - Pump alone, output over VIN after three periods
     - at least 1.6
     - 1.518 to 2.060
     - ss_cold_bcs
     - missed at ss_cold_bcs

Every startup run completes at every crossing, so the stops of the first circuit at sf 0 C and
fs 70 C are gone. The crossing of ss with bcs passives is the weak one. Its smaller MIM
capacitors slow the detector's divider and mirror, whose hysteresis on both ramps then exceeds
100 mV, and they lower the charge that the pump alone moves in three periods. The whole circuit
there still reaches 0.681 V at 1 ms. These misses are listed in ``signoff/pending``. The ss 0 C
hysteresis on the 5 V/ms ramp misses at slow_cold too (148 mV on the same fall), and its
attempts are recorded in the design notes. So are three attempts at the pump-alone row (a wider
output switch, a longer RA, larger second-stage capacitors; none kept) and the finding that the
pump-alone testbench starts from a leakage rest state of every node, at 0.77 to 0.99 VIN, which
moves its figure by up to 0.2 VIN with femtoampere changes of leakage (Design notes, section
Pump).

Start-up under mismatch
-----------------------

``make startup-mismatch`` runs 10 fixed-seed mismatch samples of the startup testbench at
slow_cold, 0 C, Vin 0.30 V (``crossings/firkick_startup_mismatch.toml``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Mean
     - Worst
   * - Output at 1 ms
     - at least 0.55 V
     - 0.7009 V
     - 0.7002 V
   * - READY at 1 ms over OUT
     - at least 0.9
     - 1.000
     - 1.000

The nominal output at the same point is 0.701 V in the CI run, so mismatch moves it by about
1 mV.

Clock-period window
-------------------

An on-chip oscillator will later replace the external clock, and it must hold the window of
clock periods in which the pump and its clock driver work. ``make clock-window`` measures that
window on the whole circuit. It runs ``signoff run -j 3 crossings/firkick_clock_window.toml``
under ``nice -n 10`` and then ``python -m firkick.clock_window``, which writes the tables below
to ``build/clock_window.rst``. The run takes about 240 CPU-minutes, so the target is outside CI.

The testbench, ``benches/clock_window.sp``, is the startup testbench with another clock: a
discharged 50 pF output, the 1 kOhm generator rising in 10 us, the hand-over inverter on READY,
and 1 ms of start-up. The clock has 50 % duty, 0.5 us edges and a high level at VIN (the node
after the 1 kOhm), as the oscillator will have. It drives CLK through 1 kOhm, and its supply
current is drawn from VIN, as an oscillator on VIN would draw it. The clock runs at 50, 70, 100,
140 and 200 kHz at seven points, every point at Vin 0.30 V.

.. list-table::
   :header-rows: 1

   * - Point
     - Process, temperature, passives
   * - typical
     - tt, 27 C, typical
   * - slow_cold
     - ss, 0 C, wcs
   * - fast_hot
     - ff, 70 C, bcs
   * - ss_cold_bcs
     - ss, 0 C, bcs
   * - ff_hot_wcs
     - ff, 70 C, wcs
   * - sf_cold
     - sf, 0 C, typical
   * - fs_hot
     - fs, 70 C, typical

Each run prints the output at 1 ms and the rows of the clock testbench, measured in the same way
on the period that starts nearest to 105 us. At each of the five frequencies 100 us is a whole
number of periods, so that period starts at 105 us, with the rising edge of CLK, in every run.
A change of phase must also leave the input switch the 2.5 us in which it refills C1 to 95 % at
slow_cold (row input_switch_refill), so the half period less 2.5 us less the change must not be
negative. A period is inside the window of a point when every row below holds there.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
   * - vout_1ms
     - output at 1 ms
     - at least 0.60 V
   * - margin_ga, margin_gb, margin_gb_off, margin_ga_on
     - the four gate margins
     - at least 0
   * - ga_high
     - GA at the end of its window
     - at least 1.7 VIN
   * - change_to_phase1, change_to_phase2
     - CLK to the rising gate
     - at most 2.2 us
   * - refill_left_phase1, refill_left_phase2
     - half period less 2.5 us less the change
     - at least 0
   * - q_back
     - charge returned to the generator in the period
     - at most 0.1 pC

Some rows of the configuration fail by design at the edges of the window, so the make target
does not use the verdict of the run. The table script judges every run from its log, and it
fails on a run that is missing or garbled. A run that stops with a timestep too small, or ends
without its figures, is recorded as such. A driver that never lifts GA is recorded as stalled,
because its edge and change figures then time noise crossings.

Runs
~~~~

Every figure below comes from the extracted booster and pump with the clock driver and the
detector on their schematics. The points other than fs_hot come from the ``signoff run`` of
``make clock-window`` at revision b40675b, in which the clock drove CLK directly and drew its
supply through max(). In that run every fs_hot run stopped with a timestep too small at VIN (at
445, 377, 527 and 30 us at 50, 70, 140 and 200 kHz), and its 100 kHz run was stopped by hand.
The fs_hot rows come from the present testbench (revision 976c4b3), run by ``signoff sim -j 3
crossings/firkick_clock_window.toml clock_window --corner fs_hot --at
clk_period=20u,14.2857u,10u,7.14286u,5u --out build/clock_window_fs_hot``. The tables are
written by ``python -m firkick.clock_window build/clock_window/spec/clock_window
build/clock_window_fs_hot/spec/clock_window``, which takes each run from the last folder that
holds it. At fs_hot 50 and 70 kHz, where both testbenches measured the clock rows, they agree
within 1 ns and 0.1 fC, so the series 1 kOhm and the rounded supply draw move no clock row. The
present testbench at typical, 100 kHz (``signoff sim crossings/firkick_clock_window.toml
clock_window --corner typical --at clk_period=10u``) gives 0.790293 V at 1 ms against 0.790294 V
in the first run, and every clock row within 0.2 ns and 0.04 fC of it, in 7.4 CPU-minutes.

The CPU minutes are ngspice's analysis time of each run, which counts wall time, on a machine
shared with other work, so they bound the CPU time from above. A run
costs 3.8 to 5.4 CPU-minutes at 50 kHz, 6.7 to 9.0 at 100 kHz and 13.0 to 15.6 at 200 kHz (a
run that stalls costs about 4), and the 30 runs that completed in the first run took 236
CPU-minutes in all.

.. csv-table::
   :header: "Point", "kHz", "vout_1ms (V)", "margin_ga (us)", "margin_gb (us)", "margin_gb_off (us)", "margin_ga_on (us)", "ga_high (VIN)", "change_to_phase1 (us)", "change_to_phase2 (us)", "q_back (pC)", "CPU min", "Misses"

   typical, 50, 0.770, 0.006, 0.124, 0.006, 0.136, 1.861, 0.339, 0.522, 0.0282, 4.6, none
   typical, 70, 0.783, 0.006, 0.123, 0.006, 0.135, 1.862, 0.338, 0.520, 0.0285, 5.8, none
   typical, 100, 0.790, 0.006, 0.122, 0.006, 0.133, 1.863, 0.337, 0.517, 0.0298, 7.6, none
   typical, 140, 0.795, 0.006, 0.120, 0.006, 0.131, 1.863, 0.331, 0.511, 0.0323, 10.8, none
   typical, 200, 0.797, 0.006, 0.118, 0.006, 0.130, 1.862, 0.325, 0.505, 0.0325, 15.6, "refill_left_phase1, refill_left_phase2"
   slow_cold, 50, 0.684, 0.013, 0.302, 0.013, 0.319, 1.883, 1.496, 1.691, 0.0351, 4.6, none
   slow_cold, 70, 0.705, 0.013, 0.292, 0.014, 0.318, 1.882, 1.486, 1.692, 0.0358, 6.2, none
   slow_cold, 100, 0.716, 0.015, 0.311, 0.015, 0.336, 1.880, 1.522, 1.726, 0.0333, 9.0, none
   slow_cold, 140, 0.721, 0.026, 0.442, 0.024, 0.486, 1.876, 1.757, 1.997, 0.0233, 11.1, "refill_left_phase1, refill_left_phase2"
   slow_cold, 200, 0.012, , , , , -0.000, , 2.265, 0.0000, 4.1, "stalled, GA never lifted, vout_1ms"
   fast_hot, 50, 0.728, 0.016, 0.160, 0.006, 0.075, 1.725, 0.175, 0.392, 0.0006, 3.8, none
   fast_hot, 70, 0.759, 0.009, 0.119, 0.005, 0.069, 1.754, 0.104, 0.374, 0.0016, 5.4, none
   fast_hot, 100, 0.774, 0.007, 0.093, 0.005, 0.064, 1.776, 0.071, 0.358, 0.0032, 7.2, none
   fast_hot, 140, 0.786, 0.005, 0.081, 0.004, 0.061, 1.791, 0.058, 0.346, 0.0066, 10.2, none
   fast_hot, 200, 0.792, 0.004, 0.073, 0.004, 0.060, 1.801, 0.052, 0.336, 0.0084, 14.2, "refill_left_phase1, refill_left_phase2"
   ss_cold_bcs, 50, 0.639, 0.015, 0.339, 0.016, 0.366, 1.860, 1.620, 1.838, 0.0317, 5.4, none
   ss_cold_bcs, 70, 0.679, 0.015, 0.327, 0.015, 0.363, 1.859, 1.612, 1.838, 0.0320, 7.3, none
   ss_cold_bcs, 100, 0.699, 0.017, 0.350, 0.017, 0.386, 1.857, 1.660, 1.882, 0.0299, 9.0, none
   ss_cold_bcs, 140, 0.708, 0.029, 0.493, 0.027, 0.557, 1.852, 1.940, 2.191, 0.0216, 12.5, "refill_left_phase1, refill_left_phase2"
   ss_cold_bcs, 200, 0.015, , -8.569, 0.029, , -0.000, 1.736, 1.988, 0.0000, 4.3, "stalled, GA never lifted, vout_1ms"
   ff_hot_wcs, 50, 0.752, 0.011, 0.127, 0.006, 0.074, 1.767, 0.123, 0.403, 0.0017, 3.8, none
   ff_hot_wcs, 70, 0.774, 0.007, 0.097, 0.005, 0.069, 1.792, 0.085, 0.383, 0.0037, 4.9, none
   ff_hot_wcs, 100, 0.785, 0.005, 0.081, 0.005, 0.065, 1.810, 0.070, 0.366, 0.0085, 6.7, none
   ff_hot_wcs, 140, 0.793, 0.005, 0.073, 0.005, 0.063, 1.822, 0.064, 0.354, 0.0112, 9.3, none
   ff_hot_wcs, 200, 0.798, 0.004, 0.068, 0.004, 0.062, 1.831, 0.061, 0.343, 0.0128, 13.0, "refill_left_phase1, refill_left_phase2"
   sf_cold, 50, 0.759, 0.006, 0.139, 0.006, 0.161, 1.869, 0.471, 0.617, 0.0368, 3.9, none
   sf_cold, 70, 0.773, 0.006, 0.140, 0.006, 0.163, 1.869, 0.468, 0.614, 0.0373, 5.2, none
   sf_cold, 100, 0.780, 0.006, 0.143, 0.006, 0.165, 1.869, 0.471, 0.617, 0.0373, 7.5, none
   sf_cold, 140, 0.785, 0.006, 0.137, 0.006, 0.158, 1.869, 0.463, 0.606, 0.0388, 9.8, none
   sf_cold, 200, 0.787, 0.006, 0.130, 0.006, 0.151, 1.866, 0.449, 0.594, 0.0390, 13.5, "refill_left_phase1, refill_left_phase2"
   fs_hot, 50, , 0.009, 0.187, 0.012, 0.139, 1.809, 0.246, 0.585, 0.0031, 0.6, timestep too small at 165 us
   fs_hot, 70, 0.788, 0.008, 0.163, 0.010, 0.138, 1.822, 0.220, 0.562, 0.0049, 5.2, none
   fs_hot, 100, 0.794, 0.007, 0.146, 0.009, 0.138, 1.832, 0.204, 0.546, 0.0082, 7.1, none
   fs_hot, 140, , , , , , , , , , 0.5, timestep too small at 62 us
   fs_hot, 200, , , , , , , , , , 1.1, timestep too small at 85 us

Window
~~~~~~

Each window is bracketed by the measured frequencies only. The shortest half period is the
shortest at which every row held, with the half period next below it, which failed, beside it.
The longest period is given in the same way.

.. list-table::
   :header-rows: 1

   * - Point
     - Frequencies that hold (kHz)
     - Shortest half period (us)
     - Longest period (us)
   * - typical
     - 50, 70, 100, 140
     - 3.57 (fails at 2.50)
     - 20.0 or more (longest measured)
   * - slow_cold
     - 40, 50, 70, 100
     - 5.00 (fails at 3.57)
     - 25.0 or more (longest measured)
   * - fast_hot
     - 50, 70, 100, 140, 160
     - 3.125 (fails at 2.50)
     - 20.0 or more (longest measured)
   * - ss_cold_bcs
     - 50, 70, 100
     - 5.00 (fails at 3.57)
     - 20.0 or more (longest measured)
   * - ff_hot_wcs
     - 50, 70, 100, 140
     - 3.57 (fails at 2.50)
     - 20.0 or more (longest measured)
   * - sf_cold
     - 50, 70, 100, 140
     - 3.57 (fails at 2.50)
     - 20.0 or more (longest measured)
   * - fs_hot
     - incomplete, 3 runs stopped
     - incomplete
     - incomplete

Findings
~~~~~~~~

Every point whose runs completed holds every row at 50 kHz, so the longest period is not
bracketed: it is 20 us or more. The output at 1 ms falls as the period grows, and is lowest at
ss_cold_bcs (0.639 V at 50 kHz, 39 mV above the bound). At fast_hot the high level of GA falls
as the period grows (1.725 VIN at 50 kHz), so a longer period there would likely miss that row
before the output row. That was not run.

The shortest half period is set by the refill rule. At 200 kHz the half period equals the 2.5 us
refill window, so that frequency fails at every point. At slow_cold and ss_cold_bcs the driver
also stalls there: GA never rises, and the output is 12 and 15 mV at 1 ms. A 150 us run of
slow_cold at 200 kHz, from a copy of the first testbench that also saved the driver's nodes,
showed the doubled rail at 0.17 V at 20 us, 0.34 V at 60 us and 0.39 V (1.3 VIN) at 140 us, and
the sequence held with PH1 and GB high, so PH2 was never requested.

At 140 kHz slow_cold and ss_cold_bcs miss the refill rule alone. Their change grows with the
frequency (the change to phase 2 at slow_cold takes 1.69 us at 50 kHz, 1.73 us at 100 kHz and
2.00 us at 140 kHz), and at ss_cold_bcs it reaches 2.19 us at 140 kHz, against the 2.2 us row. A
straight line through the refill margins at 100 and 140 kHz crosses zero at a half period of
about 4.35 us (115 kHz) at slow_cold and 4.49 us (111 kHz) at ss_cold_bcs. These two figures are
interpolated, not run.

At fs_hot the runs with 0.5 us edges stop with a timestep too small at VIN, at times that differ
from run to run and between the two testbenches. A 40 us run at 200 kHz from the same copy
stopped 0.15 us into a rising CLK edge, while the CLK level shifter flipped (clk_high_n falling
through 0.26 V). The present testbench at the same point with 0.1 us edges (``--at clk_edge=0.1u
--at run_time=200u``) ran 200 us without a stop. Whether the slow edge makes the level shifter
ring or only defeats the step control was not traced. At fs_hot, 70 and 100 kHz hold every row.
At 50 kHz every clock row held in the measured period, and the output at 1 ms was not reached.
At 140 kHz only the first testbench reached the measured period, and every clock row held there
(gate margins of 6 ns and more, GA at 1.838 VIN, changes of 0.195 and 0.536 us, 0.0121 pC
returned).

Over the seven points, every row holds from 50 to 100 kHz, that is a half period of 5.0 us or
more and a period of 20 us or less, with fs_hot's output at 1 ms measured only at 70 and 100
kHz.

Two runs were added where the oscillator's range of periods is decided, the longest period at
slow_cold and the shortest half period at fast_hot. They use the present testbench, ``signoff sim
crossings/firkick_clock_window.toml clock_window --corner slow_cold --at clk_period=25u`` and
``--corner fast_hot --at clk_period=6.25u``, on revision 1b7d050, and their rows are read from the
run logs (the table script reads only the five periods of the sweep). Every row holds in both.

.. csv-table::
   :header: "Point", "kHz", "vout_1ms (V)", "margin_ga (us)", "margin_gb (us)", "margin_gb_off (us)", "margin_ga_on (us)", "ga_high (VIN)", "change_to_phase1 (us)", "change_to_phase2 (us)", "refill_left_phase1 (us)", "refill_left_phase2 (us)", "q_back (pC)"

   slow_cold, 40, 0.655, 0.015, 0.335, 0.014, 0.330, 1.884, 1.545, 1.710, 8.455, 8.290, 0.0334
   fast_hot, 160, 0.789, 0.005, 0.077, 0.004, 0.061, 1.795, 0.055, 0.342, 0.570, 0.283, 0.0074

So the window at slow_cold reaches a period of 25 us or more (output 0.655 V at 1 ms), and at
fast_hot a half period of 3.125 us or less holds, with 0.28 us of refill time left. The window
table above includes both runs.
