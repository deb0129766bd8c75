Firkick efficiency into a resistive load
.include spice/firkick.spice
.param clk_delay=0
.option method=gear reltol=1e-4 chgtol=1e-15

* generator at its final value through 1 kOhm
Vgen gen 0 {vdd}
Rgen gen vin 1k

.include benches/fixture.inc
.include benches/settled_typical.ic

* output capacitor, and the load with its sense source
Cout out 0 50p
Vsense_load out load 0
Rload load 0 {rload}

.save v(vin) i(vgen) v(out) i(vsense_load)

.control
set wr_singlescale
set wr_vecnames
tran 50n 1.2m
wrdata pce.txt v(vin) i(vgen) v(out) i(vsense_load)
.endc
.end
