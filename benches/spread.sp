Firkick unloaded output from the settled state
.include spice/firkick.spice
.param clk_delay=0
.option method=gear reltol=1e-4 chgtol=1e-15

* generator at its final value through 1 kOhm
Vgen gen 0 {vdd}
Rgen gen vin 1k

.include benches/fixture.inc
.include benches/settled_typical.ic

.control
set wr_singlescale
set wr_vecnames

* list the netlist's nodes for the check of the settled file
save all
tran 1n 2n
wrdata nodes.txt all
destroy all
delete all

save v(out) v(vin) v(xtop.ga) v(xtop.gb) v(xtop.ph1) v(xtop.ph2)
tran 50n 200u
meas tran vout find v(out) at=200u
meas tran vout_start find v(out) at=0
let drift_mv = 1000 * abs(vout - vout_start)
echo "drift_mv = $&drift_mv"
wrdata spread.txt v(vin) v(xtop.ga) v(xtop.gb) v(xtop.ph1) v(xtop.ph2)
.endc
.include benches/cpu_time.inc
.end
