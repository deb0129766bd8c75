Firkick self-clocked start-up from a discharged output
.include spice/firkick_self_clocked.spice

* generator rising in 10 us through 1 kOhm
Vgen gen 0 PWL(0 0 10u {vdd})
Rgen gen vin 1k

* circuit, with a sense source on its output
xtop vin out_pin ready 0 firkick_self_clocked
Vsense_out out out_pin 0

* main converter enable input, powered from OUT
xenable enable ready out 0 sg13g2_inv_1

* discharged output capacitor
Cout out 0 50p

* vertical PNP of each p+ diffusion in the odd switch n-well, collector on the substrate
* Emitter areas are the drawn source and drain areas: W times 0.34 um.
Vsense_substrate substrate 0 0
xpnp_m2a_p1a substrate xtop.xpump.va xtop.xpump.p1a pnpMPA a=34p p=200u
xpnp_m2a_qa substrate xtop.xpump.va xtop.xpump.qa pnpMPA a=34p p=200u
xpnp_m2b_p1b substrate xtop.xpump.vb xtop.xpump.p1b pnpMPA a=34p p=200u
xpnp_m2b_qb substrate xtop.xpump.vb xtop.xpump.qb pnpMPA a=34p p=200u

.save v(out) v(ready) i(vsense_out) i(vsense_substrate)
+ v(xtop.xpump.p1a) v(xtop.xpump.p1b) v(xtop.xpump.qa) v(xtop.xpump.qb)
+ v(xtop.xpump.p2a) v(xtop.xpump.p2b) v(xtop.ga) v(xtop.gb)
+ v(xtop.xbooster.xa) v(xtop.xbooster.xb)
+ v(xtop.xpump.wa) v(xtop.xpump.wb) v(xtop.xpump.va) v(xtop.xpump.vb)
+ v(gen) v(vin) v(xtop.clk)

.control
set wr_singlescale
set wr_vecnames
tran 50n 1m uic
wrdata startup.txt v(out) v(ready) i(vsense_out) i(vsense_substrate)
+ v(xtop.xpump.p1a) v(xtop.xpump.p1b) v(xtop.xpump.qa) v(xtop.xpump.qb)
+ v(xtop.xpump.p2a) v(xtop.xpump.p2b) v(xtop.ga) v(xtop.gb)
+ v(xtop.xbooster.xa) v(xtop.xbooster.xb)
+ v(xtop.xpump.wa) v(xtop.xpump.wb) v(xtop.xpump.va) v(xtop.xpump.vb)
wrdata clock.txt v(gen) v(vin) v(xtop.clk)
.endc
.include benches/cpu_time.inc
.end
