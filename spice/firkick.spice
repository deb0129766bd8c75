* Firkick cold-start charge pump, top level

.include firkick_clock_driver.spice
.include firkick_booster.spice
.include firkick_pump.spice
.include firkick_ready.spice

* Loads that no cell carries
* The routes between the cells stay when a cell is drawn, since its extraction
* covers only its own wires. The extraction carries no n-well junction either,
* so each well of the drawn cells is loaded here through its hierarchical name.
.subckt firkick_loads VIN PH1 PH2 BK1 BK2 DN1 DN2 GA GB OUT VA VB WA WB XA XB VSS

* routes, Metal2 to Metal4 at about 0.1 fF/um
Cw_PH1 PH1 VSS 50f ; 500 um from the driver to two plates
Cw_PH2 PH2 VSS 50f ; as PH1
Cw_BK1 BK1 VSS 15f ; 150 um from the driver to the booster
Cw_BK2 BK2 VSS 15f ; as BK1
Cw_DN1 DN1 VSS 10f ; 100 um from the driver to the booster
Cw_DN2 DN2 VSS 10f ; as DN1
Cw_GA GA VSS 30f ; booster to the input switch and to the driver's sense gates, 300 um
Cw_GB GB VSS 30f ; as GA
Cw_OUT OUT VSS 20f ; output switches, detector and pin
Cw_VIN VIN VSS 20f ; supply of three cells

* n-well junctions at 0.07 fF/um2 and 0.47 fF/um, from the drawn wells
Cj_VA VA VSS 39f ; odd switch well, 180 um2 and 55 um of edge
Cj_VB VB VSS 39f ; as VA
Cj_WA WA VSS 34f ; output switch well, 125 um2 and 55 um of edge
Cj_WB WB VSS 34f ; as WA
Cj_XA XA VSS 17f ; booster pull-up well, 49 um2 and 29 um of edge
Cj_XB XB VSS 17f ; as XA

.ends firkick_loads

.subckt firkick VIN CLK OUT READY VSS
xclock VIN CLK GA GB PH1 PH2 BK1 BK2 DN1 DN2 VSS firkick_clock_driver
xbooster VIN BK1 BK2 DN1 DN2 GA GB VSS firkick_booster
xpump VIN PH1 PH2 GA GB OUT VSS firkick_pump
xready OUT READY VSS firkick_ready
xloads VIN PH1 PH2 BK1 BK2 DN1 DN2 GA GB OUT xpump.va xpump.vb xpump.wa xpump.wb
+ xbooster.xa xbooster.xb VSS firkick_loads
.ends firkick
