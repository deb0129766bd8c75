Firkick model, pump nodes with every switch off

.option method=gear reltol=1e-4 chgtol=1e-15

* supply, gates low, OUT held near the best load
Vin vin 0 {vdd}
Vga ga 0 0
Vgb gb 0 0
Vout out 0 {2.2*vdd}

* both plates high, as between the two plate edges of a change
Vph1 ph1 0 {vdd}
Vph2 ph2 0 {vdd}
xpump vin ph1 ph2 ga gb out 0 firkick_pump

* Start every pump node at the OUT level with its plate high. No switch then has
* a voltage across it, so the droop is the leakage to the substrate and the
* supply alone, while the reverse current of an off odd switch, which depends on
* its voltage, stays with the odd transfer. The operating point holds the nodes
* there, so the wells and the switch inner nodes start consistent.
.ic v(xpump.p1a)={2.2*vdd} v(xpump.p1b)={2.2*vdd}
+ v(xpump.p2a)={2.2*vdd} v(xpump.p2b)={2.2*vdd}

.control
set wr_singlescale
set wr_vecnames
save v(ph1) v(xpump.p1a) v(xpump.p2a) v(xpump.p1b) v(xpump.p2b)
tran 50n 20u 0 0.2u
wrdata model_hold.txt v(ph1) v(xpump.p1a) v(xpump.p2a) v(xpump.p1b) v(xpump.p2b)
.endc
.end
