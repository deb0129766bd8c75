Firkick start-up at one clock period
.include spice/firkick.spice
.param clk_delay=5u
.param clk_edge=0.5u
.param refill_window=2.5u
.param run_time=1m
.csparam clk_period={clk_period}
.csparam clk_delay={clk_delay}
.csparam refill_window={refill_window}
.csparam run_time={run_time}
.option method=gear reltol=1e-4 chgtol=1e-15

* generator rising in 10 us through 1 kOhm
Vgen gen 0 PWL(0 0 10u {vdd})
Rgen gen vin 1k

* clock at 50 % duty, high level at VIN
* The clock's own supply current is drawn from VIN, as an oscillator on VIN would draw it.
* Drive CLK through 1 kOhm and take the positive part with a 1 nA rounding, because a stiff
* source and max() stopped the fs 70 C runs with a timestep too small at VIN. The rounding
* draws 0.5 nA at zero current.
Vshape shape 0 PULSE(0 1 {clk_delay} {clk_edge} {clk_edge} {clk_period/2-clk_edge} {clk_period})
Bclk clk_drive 0 V = v(vin) * v(shape)
Vsense_clk clk_drive clk_series 0
Rclk_series clk_series clk 1k
Bclk_supply vin 0 I = 0.5 * (i(Vsense_clk) + sqrt(i(Vsense_clk) * i(Vsense_clk) + 1e-18))

* circuit, with a sense source on its output
xtop vin clk out_pin ready 0 firkick
Vsense_out out out_pin 0

* main converter enable input, powered from OUT
xenable enable ready out 0 sg13g2_inv_1

* discharged output capacitor
Cout out 0 50p

.save v(out) v(gen) v(clk) v(xtop.ga) v(xtop.gb) v(xtop.ph1) v(xtop.ph2) i(Vgen)

.control
tran 50n $&run_time uic

* derived waveforms
let back = i(Vgen) * (i(Vgen) gt 0)

* levels
meas tran level find v(gen) at=20u
let low = 0.1 * level
let half = 0.5 * level
let high = 0.9 * level

* period that starts nearest to 105 us
let period = clk_period
let period_count = floor((105e-6 - clk_delay) / period + 0.5)
let t_start = clk_delay + period_count * period
let half_period = period / 2
let t_middle = t_start + half_period
let t_end = t_start + period
let t_start_guard = t_start - 1e-6
let t_middle_guard = t_middle - 1e-6

* Preset every edge to -1 because a failed measure keeps the value that its name held.
let t_clk_rise = -1
let t_ga_off = -1
let t_ph1_on = -1
let t_ph2_off = -1
let t_gb_on = -1
let t_clk_fall = -1
let t_gb_off = -1
let t_ph2_on = -1
let t_ph1_off = -1
let t_ga_on = -1
let t_gb_done = -1
let t_ga_done = -1
let vout_end = -1

* change to phase 1
meas tran t_clk_rise when v(clk)=$&half rise=1 td=$&t_start_guard
meas tran t_ga_off when v(xtop.ga)=$&low fall=1 td=$&t_start
meas tran t_ph1_on when v(xtop.ph1)=$&low rise=1 td=$&t_start
meas tran t_ph2_off when v(xtop.ph2)=$&low fall=1 td=$&t_start
meas tran t_gb_on when v(xtop.gb)=$&low rise=1 td=$&t_start

* change to phase 2
meas tran t_clk_fall when v(clk)=$&half fall=1 td=$&t_middle_guard
meas tran t_gb_off when v(xtop.gb)=$&low fall=1 td=$&t_middle
meas tran t_ph2_on when v(xtop.ph2)=$&low rise=1 td=$&t_middle
meas tran t_ph1_off when v(xtop.ph1)=$&low fall=1 td=$&t_middle
meas tran t_ga_on when v(xtop.ga)=$&low rise=1 td=$&t_middle

* gate levels at the end of their windows
meas tran ga_end find v(xtop.ga) at=$&t_start
meas tran ga_next find v(xtop.ga) at=$&t_end
meas tran gb_end find v(xtop.gb) at=$&t_middle
let gb_target = 0.9 * gb_end
let ga_target = 0.9 * ga_next
meas tran t_gb_done when v(xtop.gb)=$&gb_target rise=1 td=$&t_start
meas tran t_ga_done when v(xtop.ga)=$&ga_target rise=1 td=$&t_middle

* supply over the period
meas tran q_back_c integ back from=$&t_start to=$&t_end

* output at 1 ms
meas tran vout_end find v(out) at=1m

* figures: times in us, charge in pC, levels in VIN
let period_us = period * 1e6
let t_start_us = t_start * 1e6
echo "period_us = $&period_us"
echo "t_start_us = $&t_start_us"
if vout_end > -1
  echo "vout_1ms = $&vout_end"
end
let ga_high = ga_end / level
echo "ga_high = $&ga_high"
let q_back = q_back_c * 1e12
echo "q_back = $&q_back"

* Print a figure only when both of its edges were found, so a missing edge fails its row.
if (t_ga_off > 0) & (t_ph1_on > 0)
  let margin_ga = (t_ph1_on - t_ga_off) * 1e6
  echo "margin_ga = $&margin_ga"
end
if (t_ph2_off > 0) & (t_gb_on > 0)
  let margin_gb = (t_gb_on - t_ph2_off) * 1e6
  echo "margin_gb = $&margin_gb"
end
if (t_gb_off > 0) & (t_ph2_on > 0)
  let margin_gb_off = (t_ph2_on - t_gb_off) * 1e6
  echo "margin_gb_off = $&margin_gb_off"
end
if (t_ph1_off > 0) & (t_ga_on > 0)
  let margin_ga_on = (t_ga_on - t_ph1_off) * 1e6
  echo "margin_ga_on = $&margin_ga_on"
end
if (t_clk_rise > 0) & (t_gb_done > 0)
  let change_to_phase1 = (t_gb_done - t_clk_rise) * 1e6
  let refill_left_phase1 = (half_period - refill_window - (t_gb_done - t_clk_rise)) * 1e6
  echo "change_to_phase1 = $&change_to_phase1"
  echo "refill_left_phase1 = $&refill_left_phase1"
end
if (t_clk_fall > 0) & (t_ga_done > 0)
  let change_to_phase2 = (t_ga_done - t_clk_fall) * 1e6
  let refill_left_phase2 = (half_period - refill_window - (t_ga_done - t_clk_fall)) * 1e6
  echo "change_to_phase2 = $&change_to_phase2"
  echo "refill_left_phase2 = $&refill_left_phase2"
end

* cost of the run
rusage time tranpoints
.endc
.end
