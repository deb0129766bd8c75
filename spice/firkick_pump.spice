* Firkick hybrid pump
.subckt firkick_pump VIN PH1 PH2 GA GB OUT VSS

* branch A
XM1A P1A GA VIN VSS sg13_lv_nmos w=40u l=1u ng=2 ; refills C1A fully in 2.5 us at slow_cold with GA at 1.7 VIN, 0.08 pF of gate; 5 um fingers reach only 96 %
XC1A P1A PH1 cap_cmim w=57.7u l=57.7u ; 5 pF, bottom plate on the phase
XM2A QA P2A P1A VA sg13_lv_pmos w=100u l=0.5u ng=10 ; widest before its junctions to the well cost more swing than they gain at slow_cold
XRA QA P2A VSS rhigh w=0.5u l=40u b=8 ; 1.1 MOhm; output is flat from 0.55 to 2.2 MOhm, and 2.2 MOhm slows the typical start by a quarter
XC2A P2A PH2 cap_cmim w=57.7u l=57.7u ; 5 pF, bottom plate on the phase
XM3A OUT P2B P2A WA sg13_lv_pmos w=80u l=0.5u ng=16 ; empties C2A into OUT at VSG = VIN; 80 um gives the best slow_cold output, wider only starts faster

* branch A well ties
* M2 needs its well near P2A, because the forward body bias carries its small drop.
* A full well switch left VA floating between them and cost 0.23 V of output at fs 70 C.
* In the first cycles P1A rises 0.45 to 0.57 V above P2A, so a clamp then lifts VA
* towards P1A and bounds the injection into the substrate.
XMVA1 VA P2A P1A VA sg13_lv_pmos w=1u l=0.5u ng=1 ; clamp, on only while P1A is a threshold above P2A
XMVA2 VA VSS P2A VA sg13_lv_pmos w=1u l=0.5u ng=1 ; holds VA at P2A, weaker than the clamp while P2A is low
XMWA1 WA OUT P2A WA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to P2A while OUT is low, carries only well charge
XMWA2 WA P2A OUT WA sg13_lv_pmos w=1u l=0.5u ng=1 ; ties the well to OUT once OUT is the higher

* branch B
XM1B P1B GB VIN VSS sg13_lv_nmos w=40u l=1u ng=2 ; as M1A
XC1B P1B PH2 cap_cmim w=57.7u l=57.7u ; as C1A
XM2B QB P2B P1B VB sg13_lv_pmos w=100u l=0.5u ng=10 ; as M2A
XRB QB P2B VSS rhigh w=0.5u l=40u b=8 ; as RA
XC2B P2B PH1 cap_cmim w=57.7u l=57.7u ; as C2A
XM3B OUT P2A P2B WB sg13_lv_pmos w=80u l=0.5u ng=16 ; as M3A

* branch B well ties
XMVB1 VB P2B P1B VB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MVA1
XMVB2 VB VSS P2B VB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MVA2
XMWB1 WB OUT P2B WB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MWA1
XMWB2 WB P2B OUT WB sg13_lv_pmos w=1u l=0.5u ng=1 ; as MWA2

.ends firkick_pump
