* Firkick ready detector
.subckt firkick_ready OUT READY VSS

* tap divider, OUT/3 at T1 and 2/3 OUT at T2
* On a ramp the taps follow the capacitive division, so the three diodes are identical and
* every extra load on a tap is balanced by a matching load to the other rail.
XDA T2 T2 OUT OUT sg13_lv_pmos w=0.7u l=70u        $ W/L 0.01: 3 nA at 1.2 V typical; 49 um2 of gate dominates the tap capacitance
XDB T1 T1 T2 T2 sg13_lv_pmos w=0.7u l=70u          $ same as XDA so the DC and capacitive ratios are both 1/3
XDC VSS VSS T1 T1 sg13_lv_pmos w=0.7u l=70u        $ same as XDA
XCO1 OUT T1 OUT OUT sg13_lv_pmos w=2u l=1u         $ tap balance: T1 needs half its load to VSS again towards OUT
XCO2 OUT T2 OUT OUT sg13_lv_pmos w=12u l=1u        $ tap balance: T2 needs twice its load to VSS towards OUT
Cpar_T1 T1 VSS 20f                                 $ n-well of XDC folded to about 8 x 11 um, 0.07 fF/um2 plus 0.47 fF/um edge (kit n-well diode values)
Cpar_T2 T2 VSS 20f                                 $ n-well of XDB, same estimate

* rising comparator, sets XR
* Threshold 3 (|Vtp| - Vtn) plus a PTAT term from the P3/N2 ratio, which trims the temperature slope.
XP3A PA T1 OUT OUT sg13_lv_pmos w=1.5u l=2u        $ VSG = 2/3 OUT; twice the W/L of N2 puts the trip near 0.40 V with flat temperature
XP3B XR T1 PA OUT sg13_lv_pmos w=1.5u l=2u         $ second segment gives 6 um2 of gate for about 1 mV of Vth mismatch
XNSA XR Y SN2 VSS sg13_lv_nmos w=0.6u l=1u         $ cuts N2 when Y falls, so XR latches high; L 1 still conducts at low Y at ss 0 C
XNSB SN2 Y SN VSS sg13_lv_nmos w=0.6u l=1u         $ stacked to cut its off current after the trip
XN2A SN T1 NA VSS sg13_lv_nmos w=1.5u l=2u         $ VGS = OUT/3; 2 um segments keep the short-channel Vth that tracks the PMOS over corners
XN2B NA T1 NB VSS sg13_lv_nmos w=1.5u l=2u         $ four segments: W/L 0.19 and 12 um2 of gate
XN2C NB T1 NC VSS sg13_lv_nmos w=1.5u l=2u         $ as XN2A
XN2D NC T1 VSS VSS sg13_lv_nmos w=1.5u l=2u        $ as XN2A
XPY Y XR OUT OUT sg13_lv_pmos w=1u l=0.3u          $ Y = not XR; strong pull-up keeps Y high while OUT is still tens of mV
XNY Y XR VSS VSS sg13_lv_nmos w=0.3u l=0.13u       $ minimum L: 100 times less leakage per square than L 1

* falling comparator, clears XR
XP4A QA T2 OUT OUT sg13_lv_pmos w=2u l=0.5u        $ VSG = OUT/3 against the leakage of N4; ratio puts the release 40 to 110 mV below the set
XP4B XF T2 QA OUT sg13_lv_pmos w=2u l=0.5u         $ as XP4A
XN4 XF VSS VSS VSS sg13_lv_nmos w=1.5u l=6u        $ leakage pull-down, about 2 nA at ff 70 C and 0.7 V
XPH XF READY OUT OUT sg13_lv_pmos w=0.3u l=0.13u   $ holds XF high while READY is low, so the slow F comparator never has to rise
XPR RST XF OUT OUT sg13_lv_pmos w=0.5u l=0.3u      $ RST = not XF
XNR RST XF VSS VSS sg13_lv_nmos w=0.3u l=0.13u     $ minimum L for low leakage
XNC XR RST RC VSS sg13_lv_nmos w=0.5u l=0.3u       $ pulls XR low against P3 once OUT is below the release level
XNG RC READY VSS VSS sg13_lv_nmos w=0.5u l=0.3u    $ enables the clear only while READY is high

* output
XPO READY Y OUT OUT sg13_lv_pmos w=0.5u l=0.3u     $ drives the converter enable input
XNO READY Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u    $ minimum L for low leakage when READY is high
XLA READY VSS LA VSS sg13_lv_nmos w=0.3u l=1u      $ leaky at zero bias, so READY stays below OUT/2 under 0.15 V
XLB LA VSS LB VSS sg13_lv_nmos w=0.3u l=1u         $ three in series cut the leakage at 0.7 V
XLC LB VSS VSS VSS sg13_lv_nmos w=0.3u l=1u        $ as XLA
XCR READY VSS READY VSS sg13_lv_nmos w=4u l=0.13u  $ junction capacitance to VSS, so READY divides low in the first microseconds

* wire loads, about 10 um of local metal each
Cw_PA PA VSS 1f
Cw_XR XR VSS 1f
Cw_Y Y VSS 1f
Cw_SN2 SN2 VSS 1f
Cw_SN SN VSS 1f
Cw_NA NA VSS 1f
Cw_NB NB VSS 1f
Cw_NC NC VSS 1f
Cw_QA QA VSS 1f
Cw_XF XF VSS 1f
Cw_RST RST VSS 1f
Cw_RC RC VSS 1f
Cw_LA LA VSS 1f
Cw_LB LB VSS 1f
.ends firkick_ready
