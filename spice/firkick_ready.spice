* Firkick ready detector
.subckt firkick_ready OUT READY VSS

* tap divider, OUT/3 at T1
* The MIM chain sets the ratio on a ramp and the diodes hold it at DC, so both agree after a hold.
XDA T2 T2 OUT OUT sg13_lv_pmos w=0.7u l=70u   ; picoamperes at 0.7 V, only has to beat junction leakage on the taps
XDB T1 T1 T2 T2 sg13_lv_pmos w=0.7u l=70u     ; same as XDA so the DC ratio is exactly 1/3
XDC VSS VSS T1 T1 sg13_lv_pmos w=0.7u l=70u   ; same as XDA
XMA OUT T2 cap_cmim w=16u l=16u               ; 380 fF, large against the gate loads on the taps, whose capacitance moves with bias
XMB T2 T1 cap_cmim w=16u l=16u                ; same as XMA
XMC T1 VSS cap_cmim w=16u l=16u               ; same as XMA
XCO1 OUT T1 cap_cmim w=5u l=5u                ; balances the pair gates and the n-well of XDC on T1, trimmed for T1/OUT = 0.333 on both ramps
XCO2 OUT T2 cap_cmim w=5u l=5u                ; balances the n-well of XDB on T2
Cpar_T1 T1 VSS 20f                            ; n-well of XDC, about 8 x 11 um
Cpar_T2 T2 VSS 20f                            ; n-well of XDB, same estimate

* pair and tail
* Both sides are the same 0.6 x 10 um finger, so the threshold voltage cancels in the current ratio and
* READY sets where exp(T1 / n VT) reaches 6 S_B / S_A, about 3 n VT ln 60 on OUT (PTAT).
XNA1 DA T1 NA VSS sg13_lv_nmos w=1.2u l=10u ng=2  ; A side, three in series: S_A = 0.04, 36 um2 for 0.65 mV of offset
XNA2 NA T1 NB VSS sg13_lv_nmos w=1.2u l=10u ng=2  ; as XNA1
XNA3 NB T1 C VSS sg13_lv_nmos w=1.2u l=10u ng=2   ; as XNA1, shorted by XNAS once READY is high
XNAS NB READY C VSS sg13_lv_nmos w=0.3u l=0.13u    ; raises S_A by 1.5 after the set, which puts the release 3 n VT ln 1.5 lower
XNB Y VSS C VSS sg13_lv_nmos w=3.6u l=10u ng=6     ; B side, gate at VSS: S_B = 0.36, ratio 9 to S_A
XNT1 C VSS VSS VSS sg13_lv_nmos w=4.2u l=10u ng=7  ; tail at VGS = 0, seven fingers: 6 nA at ff 70 C, the most that idd_07 allows

* mirror load
XPDA DA DA OUT OUT sg13_lv_pmos w=12u l=4u ng=6  ; six 2 x 4 um fingers against one in XPOA, so Y compares I_A / 6 with I_B
XPOA Y DA OUT OUT sg13_lv_pmos w=2u l=4u         ; 8 um2, 0.8 mV of offset; L 4 keeps its DIBL small at Y = OUT
XCDA DA VSS cap_cmim w=8u l=8u                   ; lets DA fall 2/3 as fast as OUT while I_A grows, so the mirror keeps up on the 5 V/ms ramp

* output
XP1 YB Y OUT OUT sg13_lv_pmos w=0.3u l=0.13u
XN1 YB Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2 READY YB OUT OUT sg13_lv_pmos w=0.3u l=0.13u
XN2 READY YB VSS VSS sg13_lv_nmos w=0.3u l=0.5u    ; L 0.5 for a lower threshold, so READY stays low while OUT is tens of mV
XCR READY VSS READY VSS sg13_lv_nmos w=4u l=0.13u  ; junction capacitance to VSS, so READY divides low in the first microseconds

* wire loads, about 10 um of local metal each
Cw_C C VSS 1f
Cw_NA NA VSS 1f
Cw_NB NB VSS 1f
Cw_DA DA VSS 1f
Cw_Y Y VSS 1f
Cw_YB YB VSS 1f
.ends firkick_ready
