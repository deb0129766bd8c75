* Clock driver sequencing over one period
* The deck sets t_edge, the rising CLK edge that starts the measured period, and period,
* both as .csparam, and runs the transient before this control block.

.control

* times of the measured period
let t_before = t_edge - 1e-6
let t_half = t_edge + period / 2
let t_half_before = t_half - 1e-6
let t_next = t_edge + period
let t_prev = t_edge - period
let t_ga_low = t_half - 2e-6
let t_gb_low = t_next - 2e-6

* derived waveforms
let back = i(Vgen) * (i(Vgen) gt 0)
let plates_high = v(ph1) * (v(ph1) ge v(ph2)) + v(ph2) * (v(ph2) gt v(ph1))
let plate_charge = i(Vload_ph1) * (i(Vload_ph1) gt 0) + i(Vload_ph2) * (i(Vload_ph2) gt 0)
let booster_charge = i(Vsense_bk1) * (i(Vsense_bk1) gt 0) + i(Vsense_bk2) * (i(Vsense_bk2) gt 0)
let power_clock = v(vin) * i(Vsense_clock)
let power_booster = v(vin) * i(Vsense_booster)

* levels
meas tran level find v(gen) at=$&t_edge
let low = 0.1 * level
let half = 0.5 * level
let high = 0.9 * level

* change to phase 1 at the edge
meas tran t_clk_rise when v(clk)=$&half rise=1 td=$&t_before
meas tran t_ga_off when v(ga)=$&low fall=1 td=$&t_edge
meas tran t_ph1_on when v(ph1)=$&low rise=1 td=$&t_edge
meas tran t_ph1_top when v(ph1)=$&high rise=1 td=$&t_edge
meas tran t_ph2_drop when v(ph2)=$&high fall=1 td=$&t_edge
meas tran t_ph2_off when v(ph2)=$&low fall=1 td=$&t_edge
meas tran t_gb_on when v(gb)=$&low rise=1 td=$&t_edge

* change to phase 2 half a period later
meas tran t_clk_fall when v(clk)=$&half fall=1 td=$&t_half_before
meas tran t_gb_off when v(gb)=$&low fall=1 td=$&t_half
meas tran t_ph2_on when v(ph2)=$&low rise=1 td=$&t_half
meas tran t_ph2_top when v(ph2)=$&high rise=1 td=$&t_half
meas tran t_ph1_drop when v(ph1)=$&high fall=1 td=$&t_half
meas tran t_ph1_off when v(ph1)=$&low fall=1 td=$&t_half
meas tran t_ga_on when v(ga)=$&low rise=1 td=$&t_half

* gate levels at the end of their windows
meas tran ga_end find v(ga) at=$&t_edge
meas tran gb_end find v(gb) at=$&t_half
meas tran ga_next find v(ga) at=$&t_next
meas tran ga_prev find v(ga) at=$&t_prev
meas tran ga_low_max max v(ga) from=$&t_ga_low to=$&t_half
meas tran gb_low_max max v(gb) from=$&t_gb_low to=$&t_next
let gb_target = 0.9 * gb_end
let ga_target = 0.9 * ga_next
meas tran t_gb_done when v(gb)=$&gb_target rise=1 td=$&t_edge
meas tran t_ga_done when v(ga)=$&ga_target rise=1 td=$&t_half

* supply over the period
meas tran q_back_c integ back from=$&t_edge to=$&t_next
meas tran q_plates integ plate_charge from=$&t_edge to=$&t_next
meas tran q_booster integ booster_charge from=$&t_edge to=$&t_next
meas tran p_clock avg power_clock from=$&t_edge to=$&t_next
meas tran p_booster avg power_booster from=$&t_edge to=$&t_next
meas tran vin_avg avg v(vin) from=$&t_edge to=$&t_next
meas tran vin_min min v(vin) from=$&t_edge to=$&t_next
meas tran doubled_avg avg v(xclock.doubled) from=$&t_edge to=$&t_next
meas tran plates_low min plates_high from=$&t_edge to=$&t_next

* figures: times in us, charge in pC, power in nW, dip in mV, levels in VIN
let margin_ga = (t_ph1_on - t_ga_off) * 1e6
let margin_gb = (t_gb_on - t_ph2_off) * 1e6
let margin_gb_off = (t_ph2_on - t_gb_off) * 1e6
let margin_ga_on = (t_ga_on - t_ph1_off) * 1e6
let ga_high = ga_end / level
let gb_high = gb_end / level
let ga_settling = (ga_end - ga_prev) / level
let ga_low = ga_low_max / level
let gb_low = gb_low_max / level
let ph1_rise = (t_ph1_top - t_ph1_on) * 1e6
let ph2_rise = (t_ph2_top - t_ph2_on) * 1e6
let ph1_fall = (t_ph1_off - t_ph1_drop) * 1e6
let ph2_fall = (t_ph2_off - t_ph2_drop) * 1e6
let change_to_phase1 = (t_gb_done - t_clk_rise) * 1e6
let change_to_phase2 = (t_ga_done - t_clk_fall) * 1e6
let q_back = q_back_c * 1e12
let clock_power = p_clock * 1e9
let plate_load_power = q_plates * vin_avg / period * 1e9
let booster_drive_power = q_booster * vin_avg / period * 1e9
let driver_own_power = clock_power - plate_load_power - booster_drive_power
let booster_power = p_booster * 1e9 + booster_drive_power
let vin_dip = (vin_avg - vin_min) * 1e3
let doubled_level = doubled_avg / level
let plates_overlap = plates_low / level
meas tran out_end find v(out) at=$&t_next
echo "out_end = $&out_end"
echo "margin_ga = $&margin_ga"
echo "margin_gb = $&margin_gb"
echo "margin_gb_off = $&margin_gb_off"
echo "margin_ga_on = $&margin_ga_on"
echo "ga_high = $&ga_high"
echo "gb_high = $&gb_high"
echo "ga_settling = $&ga_settling"
echo "ga_low = $&ga_low"
echo "gb_low = $&gb_low"
echo "ph1_rise = $&ph1_rise"
echo "ph2_rise = $&ph2_rise"
echo "ph1_fall = $&ph1_fall"
echo "ph2_fall = $&ph2_fall"
echo "change_to_phase1 = $&change_to_phase1"
echo "change_to_phase2 = $&change_to_phase2"
echo "q_back = $&q_back"
echo "clock_power = $&clock_power"
echo "plate_load_power = $&plate_load_power"
echo "booster_drive_power = $&booster_drive_power"
echo "driver_own_power = $&driver_own_power"
echo "booster_power = $&booster_power"
echo "vin_dip = $&vin_dip"
echo "doubled_level = $&doubled_level"
echo "plates_overlap = $&plates_overlap"
.endc
