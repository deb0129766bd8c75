Firkick clock testbench state early in start-up
.param clk_delay=5u
.include benches/clock_fixture.inc

.control
set wr_singlescale
set wr_vecnames

* keep the last 0.1 us before CLK rising edge 9, at 95 us
tran 5n 95u 94.9u 50n uic
wrdata clock_state.txt all
.endc
.end
