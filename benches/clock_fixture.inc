* Clock driver, booster and pump with the generator

* Lower chgtol because the logic nodes hold a few fC. At the default 10 fC the
* step control ignores them and the run stops with a too-small timestep at a
* level-shifter flip.
.option method=gear reltol=1e-4 chgtol=1e-15

.include spice/firkick.spice

* generator and clock
Vgen gen 0 {vdd}
Rgen gen vin 1k
Vclk clk_source 0 PULSE(0 {vdd} {clk_delay} 100n 100n 4.9u 10u)
Rclk clk_source clk 100k

* blocks, each supply and booster drive through a sense source
Vsense_clock vin vin_clock 0
Vsense_booster vin vin_booster 0
xclock vin_clock clk ga gb ph1 ph2 bk1_clock bk2_clock dn1 dn2 0 firkick_clock_driver
Vsense_bk1 bk1_clock bk1 0
Vsense_bk2 bk2_clock bk2 0
xbooster vin_booster bk1 bk2 dn1 dn2 ga gb 0 firkick_booster

* real pump with a discharged 50 pF output
Vload_ph1 ph1 ph1_load 0
Vload_ph2 ph2 ph2_load 0
xpump vin ph1_load ph2_load ga gb out 0 firkick_pump
Cout out 0 50p

* routes and wells
xloads vin ph1 ph2 bk1 bk2 dn1 dn2 ga gb out xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb 0 firkick_loads
