Firkick model, odd switch discharging alone

.option method=gear reltol=1e-4 chgtol=1e-16

* supply, gates low, OUT held near the settled level
Vin vin 0 {vdd}
Vga ga 0 0
Vgb gb 0 0
Vout out 0 {2.6*vdd}

* plates as in phase 1, PH1 high and PH2 low
Vph1 ph1 0 {vdd}
Vph2 ph2 0 0
xpump vin ph1 ph2 ga gb out 0 firkick_pump

* P1A starts 0.8 VIN above P2A and discharges into it through M2A and RA alone.
* P2A is held by a source, because at fast_hot the off M3A leaks enough from OUT
* into a free P2A to drive the difference below zero within the run. P2B sits at
* OUT, so M3A stays off, and branch B moves no charge. The run lasts six phases,
* long enough for the odd switch to reach the subthreshold tail that sets the
* settled output.
Vp2a xpump.p2a 0 {2.0*vdd}
.ic v(xpump.p1a)={2.8*vdd} v(xpump.p1b)={2.0*vdd} v(xpump.p2b)={2.6*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xpump.p1a) v(xpump.p2a)
tran 20n 30u 0 20n
wrdata model_odd.txt v(xpump.p1a) v(xpump.p2a)
.endc
.end
