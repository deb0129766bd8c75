Firkick settled node voltages, unloaded, nominal
.include spice/firkick.spice
.param clk_delay=5u
.option method=gear reltol=1e-4 chgtol=1e-16

* generator at its final value through 1 kOhm
Vgen gen 0 {vdd}
Rgen gen vin 1k

.include benches/fixture.inc

.control
set wr_singlescale
set wr_vecnames
* keep the last period before CLK rising edge 60
tran 10n 605u 594.9u uic
wrdata settled_run.txt all
meas tran vout_settled find v(out) at=605u
meas tran vout_earlier find v(out) at=604.9u
.endc
.end
