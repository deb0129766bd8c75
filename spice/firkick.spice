* Firkick cold-start charge pump, top level

.include firkick_clock_driver.spice
.include firkick_booster.spice
.include firkick_pump.spice
.include firkick_ready.spice

.subckt firkick VIN CLK OUT READY VSS
xclock VIN CLK GA GB PH1 PH2 BK1 BK2 DN1 DN2 VSS firkick_clock_driver
xbooster VIN BK1 BK2 DN1 DN2 GA GB VSS firkick_booster
xpump VIN PH1 PH2 GA GB OUT VSS firkick_pump
xready OUT READY VSS firkick_ready
.ends firkick
