Input switch refill

.param vin={vdd}
.param wm1=40u lm1=1u ngm1=2
.param tstart=0.2u tedge=0.3u twindow=2.5u

* generator and plate
vgen gen 0 {vin}
rgen gen vin 1k
vph1 ph1 0 0

* gate at the booster's slow_cold level, 1.7 VIN, through 5 kOhm
vga gadrive 0 pwl(0 0 {tstart} 0 {tstart+tedge} {1.7*vin})
rga gadrive ga 5k

* switch and pump capacitor
* C1 starts 0.2 VIN short of VIN. The window is half of the 5 us half period,
* because a change of phase may take 2.2 us at slow_cold. Sizes are those of M1A.
xm1 vin ga p1 0 sg13_lv_nmos w={wm1} l={lm1} ng={ngm1}
xc1 p1 ph1 cap_cmim w=57.7u l=57.7u
.ic v(p1)={0.8*vin} v(vin)={vin} v(ga)=0

.option method=gear reltol=1e-4
.tran 10n {tstart+twindow+0.1u} uic
.save v(p1) v(vin) v(ga) i(vga)

.meas tran p1_end find v(p1) at={tstart+twindow}
.meas tran vin_end find v(vin) at={tstart+twindow}
.meas tran q_gate integ i(vga) from=0 to={tstart+twindow}
.meas tran ga_end find v(ga) at={tstart+twindow}
.meas tran refill param='(p1_end-0.8*vin)/(vin_end-0.8*vin)'
.meas tran c_ga param='-q_gate/ga_end*1e12'

.include benches/cpu_time.inc
.end
