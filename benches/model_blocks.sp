Firkick model, block runs with OUT held

* Lower chgtol because the logic nodes hold a few fC, as in the clock testbench.
.option method=gear reltol=1e-4 chgtol=1e-15

* generator, settled from the start
Vgen gen 0 {vdd}
Rgen gen vin 1k

* clock, 100 ns edges through 100 kOhm
Vclk clk_source 0 PULSE(0 {vdd} 5u 100n 100n 4.9u 10u)
Rclk clk_source clk 100k

* blocks, each supply and each driven line through a sense source
Vsense_clock vin vin_clock 0
Vsense_booster vin vin_booster 0
Vsense_pump vin vin_pump 0
xclock vin_clock clk ga gb ph1_drive ph2_drive bk1_drive bk2_drive dn1 dn2 0 firkick_clock_driver
Vsense_ph1 ph1_drive ph1 0
Vsense_ph2 ph2_drive ph2 0
Vsense_bk1 bk1_drive bk1 0
Vsense_bk2 bk2_drive bk2 0
xbooster vin_booster bk1 bk2 dn1 dn2 ga gb 0 firkick_booster
xpump vin_pump ph1 ph2 ga gb out 0 firkick_pump
Vsense_ready out out_ready 0
xready out_ready ready 0 firkick_ready

* routes and wells
xloads vin ph1 ph2 bk1 bk2 dn1 dn2 ga gb out xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb 0 firkick_loads

* OUT held at five levels, 1.5 to 2.3 VIN, then at 0.5 VIN
* The first level also covers the start of the driver and the booster, so it is
* held for seven periods. Each later step comes in the middle of a phase 1 and
* is held for two more whole periods, because at slow_cold the pump nodes take
* a second period to settle. Below 1.5 VIN the output switches are short of
* gate drive and the nodes take tens of periods to settle at slow_cold, so the
* last level is read only for the gate drive at which the output switch stops.
Vout out 0 PWL(0 {1.5*vdd} 77.5u {1.5*vdd} 77.7u {1.7*vdd} 107.5u {1.7*vdd} 107.7u {1.9*vdd}
+ 137.5u {1.9*vdd} 137.7u {2.1*vdd} 167.5u {2.1*vdd} 167.7u {2.3*vdd} 197.5u {2.3*vdd}
+ 197.7u {0.5*vdd})

.control
set wr_singlescale
set wr_vecnames
save v(gen) v(clk) v(vin) v(out) v(ph1) v(ph2) v(ga) v(gb)
+ v(xpump.p1a) v(xpump.p2a) v(xpump.p1b) v(xpump.p2b)
+ i(Vgen) i(Vout) i(Vsense_clock) i(Vsense_booster) i(Vsense_pump)
+ i(Vsense_ph1) i(Vsense_ph2) i(Vsense_bk1) i(Vsense_bk2) i(Vsense_ready)
tran 5n 236u 0 20n uic
wrdata model_blocks.txt v(gen) v(clk) v(vin) v(out) v(ph1) v(ph2) v(ga) v(gb)
+ v(xpump.p1a) v(xpump.p2a) v(xpump.p1b) v(xpump.p2b)
+ i(Vgen) i(Vout) i(Vsense_clock) i(Vsense_booster) i(Vsense_pump)
+ i(Vsense_ph1) i(Vsense_ph2) i(Vsense_bk1) i(Vsense_bk2) i(Vsense_ready)
.endc
.end
