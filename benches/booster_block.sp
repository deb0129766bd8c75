Booster alone with the clock driver's drive sequence

.param vin={vdd}
.param vdn={1.7*vin}

* generator
vgen gen 0 {vin}
rgen gen vin 1k

* plates, 0 to VIN through 20 kOhm as from the driver's rhigh
* Each change runs plate down, pull-down on, other pull-down off, other plate up,
* so BK2 falls before DN1 rises and DN1 falls before BK2 rises. GA's window is
* 1.75 us to 5 us of each 10 us period, GB's 6.75 us to 10 us.
vbk2 bk2drive 0 pulse(0 {vin} 1.7u 50n 50n 3.25u 10u)
vbk1 bk1drive 0 pulse(0 {vin} 6.7u 50n 50n 3.25u 10u)
rbk2 bk2drive bk2 20k
rbk1 bk1drive bk1 20k

* pull-down gates, 0 to the doubled rail through 10 kOhm
vdn1 dn1drive 0 pulse(0 {vdn} 5.2u 50n 50n 6.25u 10u)
vdn2 dn2drive 0 pulse(0 {vdn} 0.2u 50n 50n 6.25u 10u)
rdn1 dn1drive dn1 10k
rdn2 dn2drive dn2 10k

* booster
xdut vin bk1 bk2 dn1 dn2 ga gb 0 firkick_booster

* loads, the pump's input switch gate and 30 fF of route on each output
xm1a vin ga vin 0 sg13_lv_nmos w=40u l=1u ng=2
xm1b vin gb vin 0 sg13_lv_nmos w=40u l=1u ng=2
cwa ga 0 30f
cwb gb 0 30f

* eight periods from the operating point
.tran 10n 80.1u
.save v(ga) v(gb) v(vin) v(xdut.xa) v(xdut.xb)

* levels at the end of each window, the last period and the one before
.meas tran ga_end find v(ga) at=74.99u
.meas tran ga_prev find v(ga) at=64.99u
.meas tran gb_end find v(gb) at=79.99u
.meas tran ga_low_max max v(ga) from=76.7u to=80u
.meas tran xa_max max v(xdut.xa) from=70u to=80u

* figures in VIN
.meas tran ga_high param='ga_end/vin'
.meas tran gb_high param='gb_end/vin'
.meas tran ga_settling param='(ga_end-ga_prev)/vin'
.meas tran ga_low param='ga_low_max/vin'
.meas tran xa_peak param='xa_max/vin'

.include benches/cpu_time.inc
.end
