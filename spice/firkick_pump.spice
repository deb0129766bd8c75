* Firkick hybrid pump
.subckt firkick_pump VIN PH1 PH2 GA GB OUT VSS

* branch A
XM1A P1A GA VIN VSS sg13_lv_nmos w=40u l=1u ng=2 ; refills C1A fully in 2.5 us at slow_cold with GA at 1.7 VIN, 0.08 pF of gate; 5 um fingers reach only 96 %
XC1A P1A PH1 cap_cmim w=57.7u l=57.7u ; 5 pF, bottom plate on the phase
XM2A QA P2A P1A VA sg13_lv_pmos w=100u l=0.5u ng=10 ; widest before its junctions to the well cost more swing than they gain at slow_cold
XRA QA P2A VSS rhigh w=0.5u l=40u b=8 ; 1.1 MOhm; output is flat from 0.55 to 2.2 MOhm, and 2.2 MOhm slows the typical start by a quarter
XC2A P2A PH2 cap_cmim w=57.7u l=57.7u ; 5 pF, bottom plate on the phase
XM3A OUT P2B P2A WA sg13_lv_pmos w=80u l=0.5u ng=16 ; empties C2A into OUT at VSG = VIN; 80 um gives the best slow_cold output, wider only starts faster

* branch A well switches
* M2's source on P1A rises 0.45 to 0.57 V above P2A in the first cycles, which would
* forward bias a well tied to P2A and inject into the substrate. VA follows the higher.
XMVA1 VA P2A P1A VA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to P1A while P1A is the higher, carries only well charge
XMVA2 VA P1A P2A VA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to P2A in the blocking phase
XMWA1 WA OUT P2A WA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to P2A while OUT is low, carries only well charge
XMWA2 WA P2A OUT WA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to OUT once OUT is the higher

* branch B
XM1B P1B GB VIN VSS sg13_lv_nmos w=40u l=1u ng=2 ; as M1A
XC1B P1B PH2 cap_cmim w=57.7u l=57.7u ; as C1A
XM2B QB P2B P1B VB sg13_lv_pmos w=100u l=0.5u ng=10 ; as M2A
XRB QB P2B VSS rhigh w=0.5u l=40u b=8 ; as RA
XC2B P2B PH1 cap_cmim w=57.7u l=57.7u ; as C2A
XM3B OUT P2A P2B WB sg13_lv_pmos w=80u l=0.5u ng=16 ; as M3A

* branch B well switches
XMVB1 VB P2B P1B VB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MVA1
XMVB2 VB P1B P2B VB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MVA2
XMWB1 WB OUT P2B WB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MWA1
XMWB2 WB P2B OUT WB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MWA2

* plate parasitics
* The kit's cap_cmim carries neither plate parasitic. The bottom plate is a Metal5
* sheet of about 60 um square (7.1 aF/um2 and 27.5 aF/um to substrate), and the
* top plate sees substrate only through its TopMetal1 strap.
Cpar_C1A_bot PH1 VSS 35f ; 3600 um2 and 240 um of Metal5 edge
Cpar_C2B_bot PH1 VSS 35f ; as C1A
Cpar_C1B_bot PH2 VSS 35f ; as C1A
Cpar_C2A_bot PH2 VSS 35f ; as C1A
Cpar_C1A_top P1A VSS 10f ; 60 um TopMetal1 strap and via landing
Cpar_C1B_top P1B VSS 10f ; as C1A
Cpar_C2A_top P2A VSS 10f ; as C1A
Cpar_C2B_top P2B VSS 10f ; as C1A

* n-well to substrate
* The PMOS model has no well junction, so each well carries its own estimate at
* 0.07 fF/um2 and 0.47 fF/um.
Cpar_M2A_well VA VSS 40f ; 180 um2 and 54 um of well edge around ten 10 um fingers
Cpar_M2B_well VB VSS 40f ; as M2A
Cpar_WA_well WA VSS 40f ; 180 um2 and 58 um of well edge, M3A and its well switch
Cpar_WB_well WB VSS 40f ; as WA

* wire loads
Cw_P1A P1A VSS 15f ; 150 um of Metal2 to Metal4 at 0.1 fF/um
Cw_P1B P1B VSS 15f ; as P1A
Cw_P2A P2A VSS 15f ; as P1A
Cw_P2B P2B VSS 15f ; as P1A
Cw_QA QA VSS 5f ; local strap from M2A to RA
Cw_QB QB VSS 5f ; as QA

.ends firkick_pump
