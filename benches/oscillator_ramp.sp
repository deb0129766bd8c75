Firkick self-clocked start-up on a slow generator ramp
.include spice/firkick_self_clocked.spice
.param ramp_time=1m
.csparam ramp_time={ramp_time}

* generator rising linearly over the ramp through 1 kOhm
Vgen gen 0 PWL(0 0 {ramp_time} {vdd})
Rgen gen vin 1k

* circuit, with the hand-over inverter and a discharged output
xtop vin out ready 0 firkick_self_clocked
xenable enable ready out 0 sg13g2_inv_1
Cout out 0 50p

.save v(gen) v(vin) v(xtop.clk) v(out)

.control
set wr_singlescale
set wr_vecnames

* Run 50 us past the ramp, so that a start just after its end is still timed.
let stop = ramp_time + 50e-6
tran 50n $&stop uic
wrdata ramp.txt v(gen) v(vin) v(xtop.clk) v(out)
.endc
.include benches/cpu_time.inc
.end
