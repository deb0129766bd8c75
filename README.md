# Firkick

Firkick is a cold-start charge pump for the thermoelectric harvesting front end of a sensor
microcontroller on IHP SG13G2. From a 0.30 to 0.40 V generator with 1 kOhm of source
resistance and an external 100 kHz clock, it lifts a discharged 50 pF output above 0.55 V within
1 ms at every corner from 0 to 70 C. A ready detector, powered from the output, then hands over
to the main boost converter.

The pump is a dual-branch, two-stage hybrid cross-coupled Dickson pump with an ideal gain of
three. In each odd charge-transfer switch the weaker device (in this kit the NMOS) is replaced by
an rhigh resistor, which conducts in both phases. A Nakagome-cell booster drives the gates of the
input switches at about twice the input. A self-timed clock driver runs every change in the order
gate down, plate up, plate down, gate up, each step sensed on the node that it drives.

```
 generator               +------------------+ PH1 PH2 (0..VIN)     +------------+
 Vg --[1 kOhm]--+--VIN-->| clock_driver     |--------------------->|            |
                |        |  doubled rail,   | BK1 BK2 DN1 DN2      |   pump     |--OUT--+--[50 pF]
 CLK (100 kHz) --------->|  sequencing      |------+               |            |       |
                         +------------------+      |  +---------+  |            |       +--> ready --> READY
                                  ^  GA GB         +->| booster |->| GA GB      |
                                  +-------------------|         |  | (0..2 VIN) |
                                                      +---------+  +------------+
```

| Cell | Ports | Supplied from |
|---|---|---|
| firkick | VIN CLK OUT READY VSS | VIN |
| firkick_clock_driver | VIN CLK GA GB PH1 PH2 BK1 BK2 DN1 DN2 VSS | VIN |
| firkick_booster | VIN BK1 BK2 DN1 DN2 GA GB VSS | VIN |
| firkick_pump | VIN PH1 PH2 GA GB OUT VSS | VIN |
| firkick_ready | OUT READY VSS | OUT |

The cells are hand-written SPICE in `spice/`, one flat subcircuit a file, on the kit's sg13_lv
MOS, rhigh and cap_cmim devices. The top level (`spice/firkick.spice`) also carries the estimated
loads that no cell holds: the routes between the cells, and the n-well junctions of the drawn
cells, which the extraction leaves out. The testbenches are plain ngspice decks in `benches/`.

The booster and the pump are drawn by the klayout.db scripts in `layout/`, which place the kit's
PCells and draw every wire. Both pass DRC and LVS, and every row of the whole circuit simulates
their extracted netlists. The clock driver and the ready detector are not drawn and run on their
schematics.

| Drawn cell | Area | Script |
|---|---|---|
| firkick_pump | 17 102 um2 | `layout/firkick_pump.py` |
| firkick_booster | 6 870 um2 | `layout/firkick_booster.py` |

![Drawn pump](doc/firkick_pump.png)

## Results

Every figure below comes from one clean-clone run of `.ci/run` (revision efb16cd; the later
revisions changed only documents, the reading of command logs in `make cpu-table` and the
descriptions of the pump-alone rows, and a clean-clone run of revision 4abc2c9 gave the same
figure for every row), that is the whole `signoff run` of each configuration in `signoff/`. The
column "From" says what was simulated: "whole, extracted" is the whole circuit with the
booster and the pump extracted from their layout and the clock driver and the detector on their
schematics; "detector" is the detector's schematic alone; "model" is the real-number model,
whose parameters the `model` testbench fits at that corner from runs of the same whole,
extracted circuit. The corners are typical (tt, 27 C), slow_cold (ss, 0 C, wcs passives) and
fast_hot (ff, 70 C, bcs passives), and each locked row on the whole circuit or the detector is
also run at 0, 27 and 70 C at every process corner. The Firkick datasheet (section Electrical characteristics) lists
every row with its least, typical and greatest value.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| Output at 1 ms, Vin 0.30 V, typical | at least 0.65 V | 0.778 V | typical, 27 C | whole, extracted |
| Output at 1 ms, Vin 0.30 V, every corner | at least 0.55 V | 0.701 V worst, 0.794 V best | slow_cold, 0 C | whole, extracted |
| Time to 0.55 V, Vin 0.30 V, typical | at most 0.5 ms | 0.190 ms | typical, 27 C | whole, extracted |
| READY at 1 ms over OUT, every corner | at least 0.9 | 0.9997 worst | fast_hot, 70 C | whole, extracted |
| Input power, Vin 0.40 V, unloaded, settled | at most 0.6 uW | 0.110 uW | typical, 27 C | whole, extracted |
| Rising ready threshold at 5 V/ms, every corner | 0.32 to 0.48 V | 0.375 to 0.450 V | nine points | detector |
| Rising ready threshold, 3 sigma of 30 samples | 0.32 to 0.48 V | 0.363 to 0.472 V | three corners | detector |
| Spread of the unloaded output, sigma over mean, 30 samples | at most 5 % | 0.053 % | typical, 27 C | whole, extracted |
| Model output against the transistors at 1 ms, every corner | at most 30 mV | 6.7 mV worst, 1.4 mV at typical, 5.7 mV at slow_cold | fast_hot | model and whole, extracted |
| Efficiency at the best resistive load | at least 15 % | 37.8 % at 5.12 MOhm | typical | model |
| Output at 1 ms, Vin 0.25 V (stretch) | at least 0.50 V | 0.637 V | typical, 27 C | whole, extracted |
| Efficiency at the best resistive load (stretch) | at least 25 % | 37.8 % | typical | model |

The detector rows here and below ramp OUT at 5 V/ms unless they name 0.5 V/ms or 0.005 V/ms.
A slower rise of OUT sets READY lower: on the 0.005 V/ms rise the rising threshold is 0.327 to
0.422 V, and its mean less three sigma of 30 samples is 0.308 V at fs 0 C, below the
specification's 0.32 V and listed as unmet (the two rows on that rise below). The hysteresis rows
fall from 1.2 V after a 0.2 ms hold. From a hold at 0.7 V, near the level that OUT holds at Vin
0.30 V, the release is lower, and at slow_cold on a 5 V/ms fall READY stays asserted until OUT is
near 0 V; no row runs that fall yet, and the misses of a hand run are listed in `signoff/pending`
(Firkick datasheet, section What is not covered).

At the model's best load at typical, the whole circuit settled on transistors gives 39.6 %
(`make pce-transistor` at 5.12 MOhm, 147.1 nW in, 58.2 nW out at 0.546 V; whole, extracted).

Project rows from the design reviews, from the same run (the clock driver's rows are in
`signoff/firkick_project.toml`, the rows at sf and fs in `signoff/firkick_skew.toml`, and the
detector at ss, 0 C with bcs passives in `signoff/firkick_ready_bcs.toml`):

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| First crossing of READY during start-up | 0.32 to 0.48 V | 0.363 to 0.448 V | nine points | whole, extracted |
| Output at 1 ms, fast_hot at its own Vin of 0.40 V | at least 0.55 V | 1.020 V | fast_hot, 70 C | whole, extracted |
| Highest inner node, fast_hot, Vin 0.40 V | at most 1.26 V | 1.091 V | fast_hot, 70 C | whole, extracted |
| Mean substrate current over the start-up | at most 10 nA | 1.74 nA | fast_hot, 70 C, Vin 0.40 V | whole, extracted |
| Rising ready threshold at 0.5 V/ms, every corner and with mismatch | 0.32 to 0.48 V | 0.334 to 0.448 V | nine points | detector |
| Hysteresis on the 0.5 V/ms ramp, falling from 1.2 V after a 0.2 ms hold | 30 to 100 mV | 58 to 76 mV | nine points | detector |
| Hysteresis on the 5 V/ms ramp, falling from 1.2 V after a 0.2 ms hold | 30 to 100 mV | 72 to 96 mV, 148 mV at ss 0 C | unmet, listed | detector |
| Detector supply at OUT = 0.7 V | at most 15 nA | 12.2 nA | fast_hot, 70 C | detector |
| Rising ready threshold on a 0.005 V/ms rise, every corner and sf, fs | 0.32 to 0.48 V | 0.327 to 0.422 V | fifteen points, 0 to 70 C | detector |
| The same, 3 sigma of 30 samples at 0 and 70 C | 0.32 to 0.48 V | 0.308 V at fs 0 C, 0.314 to 0.316 V at the other 0 C points, 0.439 V highest | unmet, listed | detector |
| GA below 0.1 VIN before PH1 reaches 0.1 VIN | positive | 2.4 ns, 2.3 ns lowest of 30 samples | fast_hot | driver, booster and pump, extracted |
| GA at the end of its window | at least 1.7 VIN | 1.774 VIN, 1.763 VIN lowest of 30 samples | fast_hot | driver, booster and pump, extracted |
| Phase change, CLK to the rising gate | at most 2.2 us | 1.57 us | slow_cold | driver, booster and pump, extracted |
| Charge returned to the generator per period | at most 0.1 pC | 0.033 pC, 0.0073 pC highest of 30 samples at fast_hot | slow_cold | driver, booster and pump, extracted |
| Threshold at sf and fs, 3 sigma of 30 samples, both ramps | 0.32 to 0.48 V | 0.330 to 0.478 V | sf 0 C, sf 70 C | detector |
| Hysteresis at sf and fs, both ramps, falling from 1.2 V after a 0.2 ms hold | 30 to 100 mV | 57 to 92 mV | sf and fs, 0 to 70 C | detector |
| Clock driver rows at sf and fs, 0 and 70 C | as above | all met, GA at 1.830 VIN or more | `signoff/firkick_skew.toml` | driver, booster and pump, extracted |
| Booster alone, GA at the end of its window | at least 1.7 VIN | 1.785 VIN | fast_hot | booster, extracted |
| Pump alone, output over VIN after three periods | at least 1.6 | 1.723 | slow_cold | pump, extracted |
| Rising threshold at 5 V/ms, 3 sigma of 30 samples, ss 0 C, bcs passives | 0.32 to 0.48 V | 0.507 V | unmet, listed | detector |
| Hysteresis at ss 0 C, bcs passives, 5 V/ms and 0.5 V/ms, falling from 1.2 V after a 0.2 ms hold | 30 to 100 mV | 199.5 and 107.7 mV | unmet, listed | detector |
| Model output against the transistors at 0.2 and 0.5 ms, every corner | at most 30 mV | 13.9 and 23.6 mV worst | slow_cold | model and whole, extracted |
| Efficiency at the best load from the block runs alone | at least 15 % | 37.8 % | typical | model |

The two rows on the 0.005 V/ms rise are newer than that run: their figures come from a
`signoff run` of `signoff/firkick_ready_static.toml` alone on the detector's schematic (315 runs,
6.9 CPU-minutes of ngspice), which CI now runs too. Three recorded attempts at the detector
did not hold that row at 0 C together with every other row (Design notes, section Ready
detector).

At the crossings outside CI (`make crossings`, recorded in Corners and crossings) every startup run
completes and meets its rows, and the misses are the detector's hysteresis and the pump-alone
row at ss, 0 C with bcs passives, both listed in `signoff/pending` with their attempts. The
pump-alone testbench starts from the pump's rest state with the generator up, where leakage
holds every node at 0.77 to 0.99 VIN; that level moves its figure by up to 0.2 VIN with
femtoampere changes of leakage (Design notes, section Pump). Ten mismatch samples of the
start-up at slow_cold give 0.700 V at 1 ms at worst. Those runs were made with the earlier
options of the startup testbench (20 ns largest step, charge tolerance 1e-16); its startup runs
were made again with the present ones, 50 ns and 1e-15, and moved by less than 1 mV.

The three planted faults are caught: the gate phases of the input switches exchanged at the top
level move the unloaded output by 28 mV in the spread testbench's 0.2 ms (limit 5 mV); the
output switch wells strapped to OUT in the pump's layout fail its LVS; and the PH1 pull-down of
the clock driver with its gate on VIN, on under the pull-up, brings the model's efficiency at
the best load from the block runs alone (`pce_best_load_blocks`, testbench `model_blocks`) to
8.3 % (limit 15 %; Real-number model, section The planted fault).

`.ci/run` took 26.7 minutes on 8 cores (1603 s) in that clean-clone run, with an empty HOME, and
192 CPU-minutes in all (user and system time of `.ci/run` and everything it started). The same
measure of revision 6bbdf8e on this machine gave 245 CPU-minutes, taken while other work ran
beside it, so its wall time (60.1 minutes) says nothing. The CPU went down because the clock
testbench starts from each corner's state 95 us into the start-up (Design notes, section
Testbenches), and the efficiency fault reruns the `model_blocks` testbench, about 2 minutes, in
place of the whole `model` testbench with its 1 ms transistor run. Every configuration starts at
once (Makefile, target `signoff`): the whole circuit's on the 8 cores, the two drawn cells beside
it on one, and the clock rows, the skewed corners and the detector's crossing at the lowest
priority, so they take only the cores that the whole circuit leaves idle near its end. The
schedule reads nothing that signoff writes. The whole circuit's rows took 23.2 minutes and its
two faults 2.0 minutes after them. The time of one run varies by about 10 % between runs on
this machine.

Every testbench in CI prints its own CPU seconds (`cpu_seconds`, from `benches/cpu_time.inc`,
or the `model` command's own count of the runs it waited for), and `make cpu-table`, which CI
runs, sums them. Read from the logs of the run above, the simulations took 188.9 CPU-minutes
(DRC, LVS, extraction, the post-processing and signoff itself are not in it):

| Configuration | Testbench | Runs | CPU minutes |
|---|---|---|---|
| `firkick` | `startup` | 11 | 77.4 |
| `firkick` | `spread` | 31 | 44.1 |
| `firkick` | `model` | 3 | 26.8 |
| `firkick` | `detector` | 369 | 15.5 |
| `firkick` | `idle` | 1 | 4.5 |
| `firkick` | `model_blocks` | 1 | 2.0 |
| `firkick` | `input_switch` | 1 | 0.0 |
| `firkick`, faults | `model_blocks` and `spread` | 2 | 3.3 |
| `firkick_project` | `clock` | 33 | 5.7 |
| `firkick_skew` | `detector` and `clock` | 190 | 8.3 |
| `firkick_ready_bcs` | `detector` | 31 | 1.2 |
| `firkick_booster`, `firkick_pump` | `booster_block`, `pump_block` | 6 | 0.0 |

![Start-up at typical](doc/startup_typical.png)

The plot is the startup testbench at typical, 27 C, Vin 0.30 V, from the same run.

## Self-clocked mode

A cold system has no 100 kHz clock to give Firkick. The second top level,
`firkick_self_clocked` (`spice/firkick_self_clocked.spice`), adds an oscillator on VIN that drives
the clock driver's CLK input, so that a discharged 50 pF starts from the generator alone. It
places the four cells of `firkick` itself, so that PH1 and PH2 reach the oscillator, and it
carries the estimated CLK route. `firkick` with its external clock and every row on it are
unchanged.

| Cell | Ports | Supplied from |
|---|---|---|
| firkick_self_clocked | VIN OUT READY VSS | VIN |
| firkick_oscillator | VIN PH1 PH2 CLK VSS | VIN |

| Pin of firkick_self_clocked | Direction | Level | Load or drive |
|---|---|---|---|
| VIN | supply in | 0.30 to 0.40 V open circuit, behind 1 kOhm | the whole circuit, oscillator included |
| OUT | out | as `firkick` | 50 pF and the main converter's start-up load |
| READY | out | 0 or OUT | one inverter powered from OUT (sg13g2_inv_1) |
| VSS | ground | 0 V | substrate |

Each half period of the oscillator starts when the plate that the driver's change drops has
fallen, and then runs two RC excursions, a rising one and a falling one, to the trip of two
identical inverters. Their sum follows rhigh and cap_cmim and hardly the trip point, and a toggle
on the end of the falling excursion gives both halves the same interval. Every PMOS of the
oscillator has its n-well on VSS, which makes it fast enough at ss, 0 C. The measured window of
clock periods at each point (Corners and crossings, section Clock-period window) is the limit of
the oscillator's rows. The design, its attempts and why the plates' overlap leaves the
oscillator in effect free-running are in the design notes (section Oscillator).

Figures of the oscillator rows come from `signoff sim` of `signoff/firkick_self_clocked.toml`
and `signoff/firkick_self_clocked_skew.toml` at revision 1fdfa0f, with the booster and the pump
extracted and the oscillator, the clock driver and the detector on their schematics. Every
oscillator run starts from a discharged output with the generator rising in 10 us and runs to
about three periods after the first full-swing one. Those of the start-up and idle rows come
from `signoff sim` of `signoff/firkick_self_clocked_startup.toml` (typical, in CI) and of `crossings/firkick_self_clocked_records.toml` (the other points, `make self-clocked-records`, charge tolerance 1e-16) at the same revision.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Period, three corners at 0, 27 and 70 C, Vin 0.30 and 0.40 V | inside the window of the corner | 8.87 to 13.81 us; 11.96 to 25.87 us; 6.80 to 8.15 us | typical; slow_cold (25.87 us at 0 C, Vin 0.30 V, against 25 us, unmet and listed); fast_hot |
| Shortest half period, the same points | inside the window of the corner | 4.37 us; 5.90 us; 3.35 us | typical, slow_cold, fast_hot (each at 70 C, Vin 0.40 V) |
| Period and shortest half period at the crossings | inside each crossing's window | 16.61 and 7.87 us; 13.82 and 6.83 us; 12.93 and 6.06 us; 10.53 and 5.04 us | ss 0 C bcs, ff 70 C wcs, sf 0 C, fs 70 C |
| Duty, every point | 45 to 55 % | 48.2 to 51.6 % | every point |
| Second CLK edge within a half period | none | none | every point |
| CLK edge, 10 to 90 % | at most 0.5 us | 0.38 us | slow_cold, 0 C |
| First full-swing period, from the generator at 0.25 V | at most 50 us | 14.0 to 26.8 us; 25.4 to 51.2 us; 11.1 to 14.9 us | typical; slow_cold (51.2 us at 0 C, unmet and listed); fast_hot |
| Period under mismatch, mean plus three sigma of 30 samples | at most 25 us | 29.0 us (mean 26.1 us, sigma 0.96 us), unmet and listed | slow_cold, 0 C |
| Shortest half period under mismatch, mean less three sigma | at least 5.0 us | 10.38 us | slow_cold, 0 C |
| Duty under mismatch, mean and three sigma | 45 to 55 % | 42.0 to 57.3 %, unmet and listed | slow_cold, 0 C |
| Full swing at Vin 0.20 V | oscillates | 8 full-swing periods in 160 us | typical, 27 C |
| Oscillator supply, Vin 0.40 V | at most 30 nW | 28.8 nW | typical, 27 C |
| Oscillator area by schematic sizes | at most 3 000 um2 | 2 941 um2 | |
| Output at 1 ms, Vin 0.30 V | at least 0.65 V at typical, 0.55 V elsewhere | 0.775 V; 0.634 V; 0.768 V; 0.645 V; 0.760 V | typical; slow_cold 0 C; fast_hot 70 C; ss 0 C bcs; ff 70 C wcs |
| Time to 0.55 V | at most 0.5 ms | 0.204 ms | typical, 27 C |
| READY at 1 ms over OUT | at least 0.9 | 0.9997 worst | fast_hot, 70 C |
| Input power, Vin 0.40 V, unloaded, settled | at most 0.6 uW | 0.142 uW (oscillator 29.0 nW, clock driver 102.2 nW) | typical, 27 C |
| CLK at full swing within a 1 ms generator ramp | within the ramp | at 0.60, 0.89 and 0.51 of the ramp | typical, slow_cold, fast_hot |
| CLK at full swing within a 10 ms generator ramp | within the ramp | at 0.82 of the ramp at slow_cold; typical and fast_hot not completed | slow_cold |

The oscillator's period at slow_cold, 0 C lies just outside the longest period measured in the
window there (25 us). The window at that point was not measured beyond 25 us, where the output
at 1 ms was still 0.655 V, and the self-clocked start-up at slow_cold meets its own rows
(0.634 V at 1 ms, READY equal to OUT). Making the interval shorter would take fs 70 C under its shortest half period,
whose margin is 0.04 us.

![Self-clocked start-up at the three corners](doc/self_clocked_startup.png)

![Oscillator against the window of clock periods](doc/self_clocked_window.png)

CPU minutes of the new testbenches, from the `cpu_seconds` of the runs above on a shared machine:
`oscillator` 0.3 to 1.7 a run (about 26 for the 49 runs of `signoff/firkick_self_clocked.toml`
and 3 for the skewed points), `startup_self_clocked` 9.5 at typical (6.5 to 19.4 at the other
points), `idle_self_clocked` 7.3, `oscillator_ramp` 1.6 to 8.9 for a 1 ms ramp and 15 for a
10 ms ramp at slow_cold.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, KLayout, Icarus Verilog (`iverilog` and
`vvp`, for the model), and the `signoff` command, which the project uses for every corner run
and for its sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. From a fresh clone:

```
make layout     # build/gds/firkick_booster.gds and build/gds/firkick_pump.gds from the scripts
make startup    # start-up at typical, plot of OUT and READY in build/startup_typical.png
make test       # the measurement tests (pytest), then signoff run on every configuration
```

`make test` is what continuous integration runs. It draws the layout first. The items that are
not met or not built yet are listed in `signoff/pending`, which `signoff run` reads and CI
prints.

| Configuration | What it signs off |
|---|---|
| `signoff/firkick.toml` | every locked row, and the project rows on the start-up (also at fast_hot's own Vin of 0.40 V), the spread, the detector, the input switch and the efficiency from the block runs alone, at typical, slow_cold and fast_hot |
| `signoff/firkick_project.toml` | the clock driver's sequencing at the three corners and with 30 mismatch samples at fast_hot, each corner with the number of its state in `benches/clock_states.ic` |
| `signoff/firkick_skew.toml` | the detector and the clock driver at sf and fs, 0 to 70 C |
| `signoff/firkick_ready_bcs.toml` | the detector at ss, 0 C with bcs passives: the 30-sample rising threshold and the hysteresis on both ramps |
| `signoff/firkick_ready_static.toml` | the detector's rising threshold on a 0.005 V/ms rise of OUT, near DC, at the three corners and at sf and fs, 0 to 70 C, and with 30 mismatch samples at 0 and 70 C |
| `signoff/firkick_pump.toml` | the drawn pump: DRC, LVS, extraction, one row on the pump alone, the layout fault |
| `signoff/firkick_booster.toml` | the drawn booster: DRC, LVS, extraction, one row on the booster alone |
| `signoff/firkick_self_clocked.toml` | the oscillator in the self-clocked circuit at the three corners, 0 to 70 C, Vin 0.30 and 0.40 V, 30 mismatch samples at slow_cold, Vin 0.20 V and its supply, and the oscillator fault |
| `signoff/firkick_self_clocked_skew.toml` | the oscillator at ss 0 C with bcs passives, ff 70 C with wcs passives, sf 0 C and fs 70 C |
| `signoff/firkick_self_clocked_startup.toml` | the self-clocked start-up and idle power at typical |

Every testbench is a plain ngspice deck in `benches/` (the `model` testbench is a command), run
by `signoff` at each corner that a row names. The post-processing is in `firkick/post.py`.

| Testbench | What it runs | What it prints |
|---|---|---|
| `startup` | the whole circuit from a discharged 50 pF for 1 ms, with the vertical PNPs of the odd switches | `vout_1ms`, `time_to_055v`, `ready_1ms`, `threshold_first`, `vmax_inner`, `i_substrate_mean_na` |
| `idle` | the whole circuit settled and unloaded, Vin 0.40 V | `input_power`, `out_drift_mv`, and `power_clock_nw`, `power_booster_nw`, `power_pump_nw` |
| `detector` | the ready detector alone, OUT ramped at 5 V/ms and again at 0.5 V/ms to 0.8 V, held 0.2 ms at 0.7 V and 0.2 ms at 1.2 V, and ramped down from 1.2 V at the same slope | `threshold_rise`, `threshold_fall`, `hysteresis_mv` (each also `_slow`), `idd_07`, `idd_12` |
| `detector_static` | the ready detector alone while OUT rises at 0.005 V/ms from 0.25 V | `threshold_rise_static` |
| `spread` | the whole circuit for 0.2 ms from the settled state in `benches/settled_typical.ic` | `vout`, `drift_mv` |
| `clock` | the clock driver, booster and pump with the generator for two periods from the corner's state 95 us into a start-up (`benches/clock_states.ic`), measuring the period from 105 to 115 us | the gate margins, `ga_high`, `change_to_phase1`, `change_to_phase2`, `q_back`, and the driver's and booster's power |
| `clock_settle`, `clock_from_zero` | the same circuit from a discharged output, to 95 us for `make clock-states`, and to 115 us with the clock testbench's measures for the crossings (outside CI) | the state, and the clock testbench's figures |
| `model` | block runs with OUT held at five levels, the fit, the real-number model in Icarus, and the whole circuit for 1 ms beside it | `vout_transistor`, `vout_model`, `vout_error` (each also at 0.2 and 0.5 ms), `time_to_055v_transistor`, `time_to_055v_model`, `pce_best`, `r_best_mohm`, `speedup`, every `param_*` |
| `model_blocks` | the `model` testbench without its 1 ms transistor run, for the efficiency fault | `vout_model`, `pce_best`, `r_best_mohm`, every `param_*` |
| `pce` | the whole circuit settled into a resistive load for 1.2 ms (outside CI) | `pce_pct`, `p_in_nw`, `p_out_nw`, `vout_v`, `r_load_ohm`, `out_drift_mv` |
| `settle` | the whole circuit unloaded for 0.6 ms (outside CI) | the settled node voltages, for `make settle` |
| `pump`, `weak_device`, `odd_switch`, `input_switch` | the pump with near-ideal phases, and the odd and input switches alone | the figures that sized them |
| `booster_block`, `pump_block` | each drawn cell alone, in its own configuration | `ga_high`, `gain` |

While designing, run one testbench at one corner, for example
`signoff sim signoff/firkick.toml startup --corner slow_cold --at temp=0 --at vdd=0.3`.
The longer records run outside CI, each as a make target:

| Target | What it runs |
|---|---|
| `make settle` | regenerates the settled node voltages of the spread testbench (`benches/settled_typical.ic`) after a change to any cell |
| `make clock-states` | regenerates the clock testbench's state at each of its corners (`benches/clock_states.ic`) after a change to any cell |
| `make cpu-table` | the CPU minutes of each testbench in the last `make test` run, from the `cpu_seconds` that every run prints (CI runs it too) |
| `make budget` | the terms of the output equation at the three corners |
| `make crossings` | each block's shortest testbench and the startup testbench at the crossings of process, supply, temperature and passives |
| `make clock-window` | the whole circuit with an external clock of 50 to 200 kHz at seven points, for the window of clock periods that an on-chip oscillator must hold (about 240 CPU-minutes) |
| `make startup-mismatch` | 10 mismatch samples of the startup testbench at slow_cold, 0 C |
| `make pictures` | the PNG of each drawn cell in `doc/` |
| `make model-params` | the `model` testbench at the three corners, leaving each corner's fitted parameters in `build/model/` |
| `make model-sweeps` | the model's output and PCE against load, output at 1 ms against Vin, and the time to 0.55 V against load, written to `doc/model/` (needs `make model-params`) |
| `make pce-transistor` | the whole circuit settled into the model's best load at typical; its figures go to `doc/model/transistor_pce.txt` |
| `make datasheet-table` | the datasheet's electrical table (`doc/datasheet_table.rst`) from the last `make test` run in `build/signoff/` |
| `make self-clocked-records` | the self-clocked start-up at slow_cold, fast_hot and the two passive crossings |
| `make self-clocked-ramps-1ms`, `make self-clocked-ramps-10ms` | the self-clocked circuit on generator ramps of 1 ms and 10 ms at the three corners |
| `make oscillator-mismatch` | 30 mismatch samples of the oscillator at typical and fast_hot (not run on the present cell) |
| `make self-clocked-plots` | the two self-clocked plots in `doc/` |
| `make datasheet-plots` | the datasheet's plots in `doc/`, from the last `make test` run in `build/signoff/` and the model sweeps |

## Documents

- `doc/datasheet.rst`, the datasheet: pins, operating conditions, limits, the electrical table over the corners, and the plots.
- `doc/model.rst`, the real-number model: its equations, its parameters and how the `model` testbench fits them, and its agreement with the transistors.
- `doc/design_review.rst`, the review of the plan and the test or run that covers each finding.
- `doc/error_budget.rst`, the terms of the Dickson output equation at the three corners.
- `doc/design_notes.rst`, the design failures met so far, with their causes and fixes.
- `doc/corners.rst`, the crossings of the corners, the start-up under mismatch, and the window of clock periods.
