Design notes
============

Each note records a design failure met while building Firkick, with its cause and its fix. The
figures come from schematic runs of the named testbench, through ``signoff sim``.

Pump
----

The NMOS is the weaker switch in this kit
   The plan took the PMOS as the weaker device, as the reference design does. The
   ``weak_device`` testbench compares an NMOS and a PMOS of 5 um / 0.5 um by the switch ratio of
   the reference design (Section II, equation (4)). At 50 mV forward and 2 VIN backward the NMOS
   ratio is 0.60 at typical and 0.35 at fast_hot, against 4.99 and 3.89 for the PMOS. The NMOS
   loses on its DIBL coefficient (0.044 against 0.006 at typical) and on its body, which sits at
   VSS while its source is at 2 VIN. The odd switch therefore keeps a PMOS (M2, from P1 to Q,
   gate and n-well on P2) and the resistor takes the place of the NMOS (R, from Q to P2). The
   feedback is unchanged: backward current in R drives VSG of M2 below zero.

The resistor cannot reach 2 nVT of backward drop
   The plan sized R so that the backward current times R reaches 2 nVT at fast_hot. With the
   PMOS the backward current is 9.8 nA at fast_hot, so 2 nVT needs about 10 MOhm. The same
   resistor carries the forward current, and at slow_cold 10 MOhm starves the transfer. R is
   therefore sized by the pump's output instead. The output is flat from 0.55 to 2.2 MOhm, and
   1.2 MOhm (rhigh, 0.5 um by 40 um, 8 bends) is used. A 30 kOhm resistor leaves the backward
   current where it is (12.35 nA against 12.47 nA without it, at fast_hot).

The first pump testbench started from a charged state
   The first pump run began from the operating point with the generator already at VIN, and
   leakage precharged every node to about VIN. Start-up at slow_cold then looked twice as fast
   (0.30 ms against 0.61 ms to 0.55 V). Every start-up run now begins with all nodes at 0 V and a
   generator that rises from 0 V in 10 us.

Finger width changes the switch strength
   In these models an NMOS carries more with wide fingers and a PMOS with narrow ones. M1 of
   40 um reaches only 95.7 % refill of C1 at slow_cold with 5 um fingers, and 99.99 % with 20 um
   fingers. M2 with 20 um fingers carries 2.5 times less than with 10 um fingers at slow_cold.
   The layout must keep the schematic's finger widths.

The odd switch's well is forward biased during the first cycles
   M2's source on P1 sits 0.45 to 0.57 V above its n-well on P2 during the first cycles, and
   47 to 157 mV once settled. The kit's MOS model carries the junction current into the well
   but not the vertical PNP's current into the substrate, so the startup testbench places the
   kit's pnpMPA at every p+ diffusion of M2 and M3 and prints the substrate current.

Tools
-----

Inline comments in a cell
   KLayout's SPICE reader stops at a ``$`` comment on a capacitor line, so the cells use ``;``,
   which ngspice also accepts.
