* Ready detector threshold on a slow rise of OUT, near DC

* OUT rises to 0.25 V at 5 V/ms, below every release level, and then at 0.005 V/ms (5 V/s)
* towards 0.50 V. That is a thousand times slower than the locked 5 V/ms ramp, as where a
* warming generator or a loaded output lifts OUT over seconds. The tap divider keeps its
* capacitive ratio through the 50 ms rise at 0 C, and the threshold at slow_cold reads about
* 7 mV lower again at 0.0005 V/ms, so this is near DC but not DC.
.param v0=0.25
.param v1=0.50
.param slope=5
.param t0={v0/5e3}
.param tend={t0 + (v1 - v0)/slope}
.csparam tend={tend}

* OUT from a source: so slow a rise draws no current worth a source resistance
vgen out 0 pwl(0 0 {t0} {v0} {tend} {v1})

* detector and the converter enable input it drives
xdut out ready 0 firkick_ready
xload enable ready out 0 sg13g2_inv_1
cenable enable 0 5f

* The default gmin of 1 pS across every junction drains the tap divider, which carries
* femtoamperes near DC at ss 0 C: with it T1 falls from OUT / 3 to 0.003 V in 0.5 s at a
* steady 0.25 V. With 25 to 250 us steps READY's regenerative edge stopped one run in 15 to
* 200 with a timestep too small under every set of tolerances tried; 5 us steps, the 100 uV
* voltage tolerance and the 1 POhm node shunts passed all 465 runs of this configuration with
* 27 C under mismatch too.
.option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 vntol=1e-4 gmin=1e-16 rshunt=1e15
.save v(out) v(ready)

.control
set wr_singlescale
set wr_vecnames
* 25 uV of OUT at most between points on the slow rise
* end the run once READY is past OUT / 2, which OUT / 2 <= 0.25 V makes sure of
stop when v(ready) > 0.26
tran 1u $&tend 0 5u
wrdata ramp_static.txt v(out) v(ready)
.endc
.include benches/cpu_time.inc
.end
