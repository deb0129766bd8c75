Firkick clock driver sequencing from a discharged start

* The whole start-up to the measured period, for the crossings, whose corners have no
* state in benches/clock_states.ic. It measures the same period as the clock testbench.
.param clk_delay=5u
.csparam t_edge=105u
.csparam period=10u
.include benches/clock_fixture.inc

.control

* run 10 periods of start-up, then the measured one from 105 us to 115 us
save v(out) v(gen) v(vin) v(clk) v(ga) v(gb) v(ph1) v(ph2) v(xclock.doubled)
+ i(Vgen) i(Vload_ph1) i(Vload_ph2) i(Vsense_clock) i(Vsense_booster) i(Vsense_bk1) i(Vsense_bk2)
tran 5n 115.2u 0 50n uic
.endc

.include benches/clock_measures.inc
.include benches/cpu_time.inc
.end
