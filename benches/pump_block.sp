Pump block, three clock periods from the pump's rest state

.param vin={vdd}

* generator, already up
* The run starts from the operating point, where leakage holds OUT and every pump node at
* 0.77 to 0.99 VIN over the corners: a clock that starts after the generator has rested.
* That level hangs on femtoampere balances, so the gain moves with it (Design notes,
* section Pump).
vgen gen 0 {vin}
rgen gen vin 1k

* plates, 0 to VIN through 2 kOhm
* Each change runs gate down, plate up, plate down, gate up, with 0.3 us edges and
* 0.3 us gaps. Phase 1 (PH1 and GB high) starts at 0.9 us, phase 2 at 5.9 us.
vph1 ph1drive 0 pulse(0 {vin} 0.6u 0.3u 0.3u 5.3u 10u)
vph2 ph2drive 0 pulse(0 {vin} 5.6u 0.3u 0.3u 5.3u 10u)
rph1 ph1drive ph1 2k
rph2 ph2drive ph2 2k

* gates, 0 to 2 VIN through 5 kOhm
vga gadrive 0 pulse(0 {2*vin} 6.8u 0.3u 0.3u 2.9u 10u)
vgb gbdrive 0 pulse(0 {2*vin} 1.8u 0.3u 0.3u 2.9u 10u)
rga gadrive ga 5k
rgb gbdrive gb 5k

* pump into a small load
* The load is twice the pump capacitance, so the output after three periods still
* depends on the charge that both branches deliver.
xdut vin ph1 ph2 ga gb out 0 firkick_pump
cload out 0 10p

.tran 20n 30u
.save v(out) v(xdut.p2a) v(xdut.p2b)

* output over VIN after three periods
.meas tran vout find v(out) at=30u
.meas tran gain param='vout/vin'

.include benches/cpu_time.inc
.end
