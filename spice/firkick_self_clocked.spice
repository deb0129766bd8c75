* Firkick, self-clocked top level

.include firkick.spice
.include firkick_oscillator.spice

* Loads of the self-clocked top level that firkick does not carry
.subckt firkick_self_clocked_loads CLK PH1 PH2 VSS
Cw_CLK CLK VSS 15f ; 150 um from the oscillator to the driver's CLK gates
Cw_PH1 PH1 VSS 15f ; 150 um from the driver to the oscillator's sense gates
Cw_PH2 PH2 VSS 15f ; as PH1
.ends firkick_self_clocked_loads

* The leaf cells are placed here rather than through firkick, so that PH1 and PH2
* reach the oscillator, which times each half period from the falling plate.
.subckt firkick_self_clocked VIN OUT READY VSS
xoscillator VIN PH1 PH2 CLK VSS firkick_oscillator
xclock VIN CLK GA GB PH1 PH2 BK1 BK2 DN1 DN2 VSS firkick_clock_driver
xbooster VIN BK1 BK2 DN1 DN2 GA GB VSS firkick_booster
xpump VIN PH1 PH2 GA GB OUT VSS firkick_pump
xready OUT READY VSS firkick_ready
xloads VIN PH1 PH2 BK1 BK2 DN1 DN2 GA GB OUT xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb VSS firkick_loads
xclock_loads CLK PH1 PH2 VSS firkick_self_clocked_loads
.ends firkick_self_clocked
