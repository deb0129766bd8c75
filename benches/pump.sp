Pump with near-ideal phases

.param vin={vdd}

* generator rising in 10 us
* Every source starts at 0 V, so the operating point leaves every node at 0 V.
vgen gen 0 pwl(0 0 10u {vin})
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

* pump and load
xdut vin ph1 ph2 ga gb out 0 firkick_pump
cload out 0 50p

.option method=gear reltol=1e-4
.tran 20n 1m
.save v(out) v(xdut.p1a) v(xdut.p1b) v(xdut.p2a) v(xdut.p2b) v(xdut.wa) v(xdut.wb)

* output
.meas tran vout_1ms find v(out) at=1m
.meas tran t055 when v(out)=0.55 rise=1
.meas tran time_to_055v param='t055*1e3'

* highest inner node
.meas tran max_p1a max v(xdut.p1a)
.meas tran max_p1b max v(xdut.p1b)
.meas tran max_p2a max v(xdut.p2a)
.meas tran max_p2b max v(xdut.p2b)
.meas tran max_wa max v(xdut.wa)
.meas tran max_wb max v(xdut.wb)
.meas tran max_out max v(out)
.meas tran v_inner_max param='max(max(max(max_p1a,max_p1b),max(max_p2a,max_p2b)),max(max(max_wa,max_wb),max_out))'

* forward bias of the output switch wells, and of the source of M2 on its well
.meas tran fwd_wa max par('max(v(xdut.p2a),v(out))-v(xdut.wa)')
.meas tran fwd_wb max par('max(v(xdut.p2b),v(out))-v(xdut.wb)')
.meas tran fwd_m2a max par('v(xdut.p1a)-v(xdut.p2a)')
.meas tran fwd_m2b max par('v(xdut.p1b)-v(xdut.p2b)')
.meas tran well_forward_mv param='max(fwd_wa,fwd_wb)*1e3'
.meas tran m2_source_forward_mv param='max(fwd_m2a,fwd_m2b)*1e3'
.meas tran late_wa max par('max(v(xdut.p2a),v(out))-v(xdut.wa)') from=0.9m to=1m
.meas tran late_wb max par('max(v(xdut.p2b),v(out))-v(xdut.wb)') from=0.9m to=1m
.meas tran late_m2a max par('v(xdut.p1a)-v(xdut.p2a)') from=0.9m to=1m
.meas tran late_m2b max par('v(xdut.p1b)-v(xdut.p2b)') from=0.9m to=1m
.meas tran well_forward_late_mv param='max(late_wa,late_wb)*1e3'
.meas tran m2_source_forward_late_mv param='max(late_m2a,late_m2b)*1e3'

.end
