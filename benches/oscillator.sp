Firkick oscillator driving the self-clocked circuit
.include spice/firkick_self_clocked.spice
.csparam osc_time={osc_time}

* generator rising in 10 us through 1 kOhm
Vgen gen 0 PWL(0 0 10u {vdd})
Rgen gen vin 1k

* cells wired as in the self-clocked top level, the oscillator supplied through its own sense source
Vsupply_oscillator vin vin_oscillator 0
xoscillator vin_oscillator ph1 ph2 clk 0 firkick_oscillator
xclock vin clk ga gb ph1 ph2 bk1 bk2 dn1 dn2 0 firkick_clock_driver
xbooster vin bk1 bk2 dn1 dn2 ga gb 0 firkick_booster
xpump vin ph1 ph2 ga gb out 0 firkick_pump
xready out ready 0 firkick_ready
xloads vin ph1 ph2 bk1 bk2 dn1 dn2 ga gb out xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb 0 firkick_loads
xclock_loads clk ph1 ph2 0 firkick_self_clocked_loads

* main converter enable input, powered from OUT
xenable enable ready out 0 sg13g2_inv_1

* discharged output capacitor
Cout out 0 50p

.save v(gen) v(vin) v(clk) i(vsupply_oscillator)

.control
set wr_singlescale
set wr_vecnames
tran 50n $&osc_time uic
wrdata oscillator.txt v(gen) v(vin) v(clk) i(vsupply_oscillator)
.endc
.include benches/cpu_time.inc
.end
