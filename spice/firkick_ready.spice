* Firkick ready detector
.subckt firkick_ready OUT READY VSS

* tap divider, OUT/3 at T1
* The MIM chain sets the ratio on a ramp and the diodes hold it at DC, so the two agree after a hold.
* Every MIM bottom plate (second pin) sits on OUT or VSS except that of XMB, whose substrate
* capacitance on T1 must be balanced again once the layout is extracted.
XDA T2 T2 OUT OUT sg13_lv_pmos w=0.7u l=70u   ; picoamperes at 0.7 V, enough to beat the junction leakage on the taps
XDB T1 T1 T2 T2 sg13_lv_pmos w=0.7u l=70u     ; same as XDA so the DC ratio is exactly 1/3
XDC VSS VSS T1 T1 sg13_lv_pmos w=0.7u l=70u   ; same as XDA
XMA T2 OUT cap_cmim w=16u l=16u               ; 380 fF, large against the gate loads on the taps, whose capacitance moves with bias
XMB T2 T1 cap_cmim w=16u l=16u                ; same as XMA
XMC T1 VSS cap_cmim w=16u l=16u               ; same as XMA
XCO1 T1 OUT cap_cmim w=5u l=5u                ; balances the pair gates and the n-well of XDC, trimmed for T1/OUT = 0.333 on both ramps
XCO2 T2 OUT cap_cmim w=5u l=5u                ; balances the n-well of XDB
Cpar_T1 T1 VSS 20f                            ; n-well of XDC, about 8 x 11 um
Cpar_T2 T2 VSS 20f                            ; n-well of XDB, same estimate

* pair and tail
* Every device is the same 0.6 x 10 um NMOS finger, so the threshold voltage cancels in the current
* ratio and Y flips where exp(T1 / n VT) reaches 6 S_B / S_A. The threshold is 3 n VT ln 45, PTAT.
XNA1 DA T1 NA VSS sg13_lv_nmos w=1.2u l=10u ng=2  ; A side, three in series: S_A = 0.04, 36 um2 for 0.65 mV of offset
XNA2 NA T1 NB VSS sg13_lv_nmos w=1.2u l=10u ng=2  ; as XNA1
XNA3 NB T1 C VSS sg13_lv_nmos w=1.2u l=10u ng=2   ; as XNA1, shorted by XNAS while READY is high
XNAS NB READY C VSS sg13_lv_nmos w=0.3u l=0.13u    ; raises S_A by 1.5 after the set, which puts the release 3 n VT ln 1.5 lower
XNB Y VSS C VSS sg13_lv_nmos w=3u l=10u ng=5       ; B side, gate at VSS: S_B = 0.3, ratio 7.5 sets 0.39 V at 27 C
XNT1 C VSS VSS VSS sg13_lv_nmos w=4.2u l=10u ng=7  ; tail at VGS = 0: 6 nA at ff 70 C, most of what idd_07 allows

* tail boost on a falling OUT
* A falling OUT pulls Z below VSS and XNFB passes the whole capacitor current out of C, so the pair has
* nanoamperes to release with on the 5 V/ms ramp at every corner, and nothing at a hold.
XCZ Z OUT cap_cmim w=25u l=25u                ; 0.94 pF: 4.7 nA at 5 V/ms, 0.47 nA at 0.5 V/ms
XNZ Z Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u   ; returns Z to VSS on a rising OUT; short L for little leakage at a hold
XNFB C VSS Z VSS sg13_lv_nmos w=0.6u l=0.13u  ; carries the boost with Z no lower than about -0.2 V

* mirror load
XPDA DA DA OUT OUT sg13_lv_pmos w=6u l=2u ng=6  ; six 1 x 2 um fingers against one in XPOA, so Y compares I_A / 6 with I_B
XPOA Y DA OUT OUT sg13_lv_pmos w=1u l=2u        ; one finger; small so DA can follow a 5 V/ms ramp at 0 C
XCDA DA VSS cap_cmim w=5.5u l=5.5u              ; lets DA fall 2/3 as fast as OUT while I_A grows, so the mirror keeps up on the fast ramp

* output
XP1 YB Y OUT OUT sg13_lv_pmos w=0.3u l=0.13u
XN1 YB Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u    ; twice the PMOS width lowers the trip on Y, where ss 0 C set late on the 5 V/ms ramp
XP2 READY YB OUT OUT sg13_lv_pmos w=0.3u l=1u      ; L 1 leaks a seventh of a short PMOS at VSG = 0, so it loses to XLA and XLB at start-up
XN2 READY YB VSS VSS sg13_lv_nmos w=0.3u l=0.5u    ; L 0.5 for a lower threshold, so READY stays low while OUT is tens of mV
XCR READY VSS READY VSS sg13_lv_nmos w=4u l=0.13u  ; junction capacitance to VSS, so READY divides low in the first microseconds
XLA READY VSS LA VSS sg13_lv_nmos w=0.3u l=1u      ; leaky at VGS = 0, so READY stays below OUT/2 while OUT is under 50 mV at sf
XLB LA VSS VSS VSS sg13_lv_nmos w=0.3u l=1u        ; second in series halves the leak at 0.7 V, about 1 nA at ff 70 C

* wire loads, about 10 um of local metal each
Cw_C C VSS 1f
Cw_NA NA VSS 1f
Cw_NB NB VSS 1f
Cw_DA DA VSS 1f
Cw_Y Y VSS 1f
Cw_YB YB VSS 1f
Cw_Z Z VSS 1f
Cw_LA LA VSS 1f
.ends firkick_ready
