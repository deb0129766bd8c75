Firkick clock driver and booster sequencing

* Each corner's state at CLK rising edge 9, 95 us into the start-up from a discharged
* output, is set from benches/clock_states.ic by the corner's clock_state. One whole
* period runs before the measured one, so that a mismatch sample leaves the nominal
* state before it is measured.
.param clk_delay=0
.csparam clock_state={clock_state}
.csparam t_edge=10u
.csparam period=10u
.include benches/clock_fixture.inc
.include benches/clock_states.ic

.control
set wr_singlescale
set wr_vecnames

* list the netlist's nodes for the check of the state file
save all
tran 1n 2n
wrdata nodes.txt all
destroy all
delete all

* run the period before and the measured one, CLK rising edges 9 to 11
* The 50 ns largest step moved no margin by more than 0.1 ns against 20 ns, at the three
* corners and at sf and fs, 0 and 70 C, and takes 8 to 12 % less time.
save v(out) v(gen) v(vin) v(clk) v(ga) v(gb) v(ph1) v(ph2) v(xclock.doubled)
+ i(Vgen) i(Vload_ph1) i(Vload_ph2) i(Vsense_clock) i(Vsense_booster) i(Vsense_bk1) i(Vsense_bk2)
tran 5n 20.2u 0 50n
.endc

.include benches/clock_measures.inc
.include benches/cpu_time.inc
.end
