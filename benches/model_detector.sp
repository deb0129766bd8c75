Firkick model, ready detector alone

* The default abstol of 1 pA stops Newton early on picoampere nodes, as in the
* detector testbench, so current and charge tolerances are tightened.
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18

* ramp up, hold at five levels from 0.9 V down, ramp down
* The ramps run at 5 V/ms, as in the locked threshold row. The hold at 0.9 V
* only lets the divider settle after the rising ramp, and the supply current is
* read at the four holds after it.
.param slope=5e3
.param hold=100u
.param step={0.1/slope}
.param t1={0.9/slope}
.param t2={t1 + hold}
.param t3={t2 + step + hold}
.param t4={t3 + step + hold}
.param t5={t4 + step + hold}
.param t6={t5 + step + hold}
.param tend={t6 + 0.5/slope}
.csparam tend={tend}
Vout out 0 PWL(0 0 {t1} 0.9 {t2} 0.9 {t2 + step} 0.8 {t3} 0.8 {t3 + step} 0.7 {t4} 0.7
+ {t4 + step} 0.6 {t5} 0.6 {t5 + step} 0.5 {t6} 0.5 {tend} 0)
xready out ready 0 firkick_ready

.control
set wr_singlescale
set wr_vecnames
save v(out) v(ready) i(Vout)
tran 0.2u $&tend 0 1u
wrdata model_detector.txt v(out) v(ready) i(Vout)
.endc
.end
