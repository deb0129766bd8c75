* Ready detector thresholds and supply current

* ramp 0 to 0.8 V, settle to 0.7 V, step to 1.2 V, ramp back to 0 V, all at one slope
.param slope=5e3
.param tr1={0.8/slope}
.param tr2={tr1 + 0.1/slope}
.param th1={tr2 + 200u}
.param tr3={th1 + 0.5/slope}
.param th2={tr3 + 200u}
.param tr4={th2 + 1.2/slope}
.param tend={tr4 + 100u}
.csparam tend={tend}
.csparam th1={th1}
.csparam th2={th2}

* output of the pump and its hold capacitor
vgen gen 0 pwl(0 0 {tr1} 0.8 {tr2} 0.7 {th1} 0.7 {tr3} 1.2 {th2} 1.2 {tr4} 0 {tend} 0)
rgen gen out 1k
cout out 0 50p

* detector and the converter enable input it drives
xdut out ready 0 firkick_ready
xload enable ready out 0 sg13g2_inv_1
cenable enable 0 5f

* The default abstol of 1 pA stops Newton early on picoampere nodes and ends the run with
* a timestep too small at the switching edges, so current and charge tolerances are tightened.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18
.save v(out) v(ready) i(vgen)

.control
set wr_singlescale
set wr_vecnames

* run the fast ramp
tran 0.2u $&tend

* average the supply current over the last 50 us of each hold
let supply = -i(vgen)
let t07 = th1 - 50u
let t12 = th2 - 50u
meas tran supply_07 avg supply from=$&t07 to=$&th1
meas tran supply_12 avg supply from=$&t12 to=$&th2
let idd_07 = supply_07*1e9
let idd_12 = supply_12*1e9
echo "idd_07 = $&idd_07"
echo "idd_12 = $&idd_12"
wrdata ramp_fast.txt v(out) v(ready)

* run the slow ramp
alterparam slope=5e2
reset
tran 0.5u $&tend 0 1u
wrdata ramp_slow.txt v(out) v(ready)
.endc
.include benches/cpu_time.inc
.end
