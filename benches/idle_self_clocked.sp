Firkick self-clocked input power, unloaded and settled
.include spice/firkick_self_clocked.spice
.option method=gear reltol=1e-4 chgtol=1e-15

* generator at its final value through 1 kOhm
Vgen gen 0 {vdd}
Rgen gen vin 1k

* blocks wired as in the self-clocked top level, each supply through its own sense source
Vsupply_oscillator vin vin_oscillator 0
Vsupply_clock vin vin_clock 0
Vsupply_booster vin vin_booster 0
Vsupply_pump vin vin_pump 0
xoscillator vin_oscillator ph1 ph2 clk 0 firkick_oscillator
xclock vin_clock clk ga gb ph1 ph2 bk1 bk2 dn1 dn2 0 firkick_clock_driver
xbooster vin_booster bk1 bk2 dn1 dn2 ga gb 0 firkick_booster
xpump vin_pump ph1 ph2 ga gb out 0 firkick_pump
xready out ready 0 firkick_ready
xloads vin ph1 ph2 bk1 bk2 dn1 dn2 ga gb out xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb 0 firkick_loads
xclock_loads clk ph1 ph2 0 firkick_self_clocked_loads

* main converter enable input, powered from OUT
xenable enable ready out 0 sg13g2_inv_1

.save v(vin) i(vgen) v(out) v(clk) i(vsupply_oscillator) i(vsupply_clock) i(vsupply_booster)
+ i(vsupply_pump)

.control
set wr_singlescale
set wr_vecnames
tran 50n 600u uic
wrdata idle.txt v(vin) i(vgen) v(out) v(clk) i(vsupply_oscillator) i(vsupply_clock)
+ i(vsupply_booster) i(vsupply_pump)
.endc
.include benches/cpu_time.inc
.end
