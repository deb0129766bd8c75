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
MOS, rhigh and cap_cmim devices. The testbenches are plain ngspice decks in `benches/`.

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the whole
`signoff run signoff/firkick.toml` of this revision, at the corner and temperature named. The
corners are typical (tt, 27 C), slow_cold (ss, 0 C, wcs passives) and fast_hot (ff, 70 C, bcs
passives), and each locked row is also run at 0, 27 and 70 C at every process corner.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output at 1 ms, Vin 0.30 V, typical | at least 0.65 V | 0.781 V | typical, 27 C |
| Output at 1 ms, Vin 0.30 V, every corner | at least 0.55 V | 0.703 V worst, 0.797 V best | slow_cold, 0 C |
| Time to 0.55 V, Vin 0.30 V, typical | at most 0.5 ms | 0.175 ms | typical, 27 C |
| READY at 1 ms over OUT, every corner | at least 0.9 | 0.99998 worst | fast_hot, 70 C |
| Input power, Vin 0.40 V, unloaded, settled | at most 0.6 uW | 0.108 uW | typical, 27 C |
| Rising ready threshold at 5 V/ms, every corner | 0.32 to 0.48 V | 0.366 to 0.444 V | ff 0 C, ss 0 C |
| Rising ready threshold, 3 sigma of 30 samples | 0.32 to 0.48 V | 0.381 to 0.454 V | three corners |
| Spread of the unloaded output, sigma over mean, 30 samples | at most 5 % | 0.033 % | typical, 27 C |
| Output at 1 ms, Vin 0.25 V (stretch) | at least 0.50 V | 0.639 V | typical, 27 C |
| Model agreement, efficiency at the best load | 30 mV, 15 % | not built yet | |

Project rows from the design review, also from that run:

| Row | Limit | Figure | Where |
|---|---|---|---|
| First crossing of READY during start-up | 0.32 to 0.48 V | 0.366 to 0.425 V | nine points |
| Output at 1 ms, fast_hot at its own Vin of 0.40 V | at least 0.55 V | 1.027 V | fast_hot, 70 C |
| Highest inner node, fast_hot, Vin 0.40 V | at most 1.26 V | 1.071 V | fast_hot, 70 C |
| Rising ready threshold at 0.5 V/ms, every corner and with mismatch | 0.32 to 0.48 V | 0.355 to 0.430 V | nine points |
| Detector supply at OUT = 0.7 V | at most 15 nA | 10.2 nA | fast_hot, 70 C |
| Hysteresis on the 0.5 V/ms ramp | 30 to 100 mV | 37 to 113 mV, no release at ss 0 C | unmet, listed |
| GA below 0.1 VIN before PH1 reaches 0.1 VIN | positive | 2.4 ns | fast_hot |
| GA at the end of its window | at least 1.7 VIN | 1.74 VIN | fast_hot |
| Phase change, CLK to the rising gate | at most 2.2 us | 1.49 us | slow_cold |

`.ci/run` took 32 minutes on 8 cores (176 CPU minutes): 24 minutes for the rows and 8 for the
planted fault, which reruns one startup testbench. One startup run takes about 8 minutes of one
core. The planted fault (the gate phases of the input switches
exchanged at the top level) takes the typical output at 1 ms to 0.509 V and is caught.

![Start-up at typical](doc/startup_typical.png)

The plot is the startup testbench at typical, 27 C, Vin 0.30 V, on the schematic
(`make startup`).

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, and the `signoff` command, which the
project uses for every corner run and for its sign-off. Only a run whose last line is
`SIGNOFF PASS` is signed off. From a fresh clone:

```
make startup    # start-up at typical, plot of OUT and READY in build/startup_typical.png
make test       # the measurement tests (pytest), then signoff run signoff/firkick.toml
```

`make test` is what continuous integration runs. The items that are not met or not built yet are
listed in `signoff/pending`, which `signoff run` reads and CI prints.

While designing, run one testbench at one corner, for example
`signoff sim signoff/firkick.toml startup --corner slow_cold --at temp=0 --at vdd=0.3`.
`make settle` regenerates the settled node voltages of the spread testbench
(`benches/settled_typical.ic`) after a change to any cell.

## Documents

- `doc/design_review.rst`, the review of the plan and the test or run that covers each finding.
- `doc/error_budget.rst`, the terms of the Dickson output equation at typical.
- `doc/design_notes.rst`, the design failures met so far, with their causes and fixes.
