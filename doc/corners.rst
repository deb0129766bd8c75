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
   * - Hysteresis at 5 V/ms
     - 30 to 100 mV
     - 62 to 200 mV
     - ss_cold_bcs
     - missed at ss_cold_bcs (200 mV) and ss_cold_high (148 mV, the slow_cold detector)
   * - Hysteresis at 0.5 V/ms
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
hysteresis on the 5 V/ms ramp misses at slow_cold too (148 mV), and its attempts are recorded
in the design notes.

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
