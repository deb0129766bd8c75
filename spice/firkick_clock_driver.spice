* Firkick clock driver

.subckt firkick_clock_driver VIN CLK GA GB PH1 PH2 BK1 BK2 DN1 DN2 VSS

* Run the sequencing logic from a doubled rail. At VSG = VIN the lv PMOS gives
* only 1.5 to 3.5 nA/um at slow_cold, so logic and plate drivers built at VIN
* alone would miss the edge and change budgets several times over.

* doubler plate drivers
* These run from CLK alone, so the doubled rail starts before any logic does.
Xclk_inv_p clk_n CLK VIN VIN sg13_lv_pmos w=12u l=0.25u ng=2               ; turns the plate inverter over in about 1 us at slow_cold
Xclk_inv_n clk_n CLK VSS VSS sg13_lv_nmos w=2u l=1u ng=1                   ; long NMOS, 50 times the short one at slow_cold
Xclk_buffer_p clk_buffered clk_n VIN VIN sg13_lv_pmos w=12u l=0.25u ng=2   ; as clk_inv_p
Xclk_buffer_n clk_buffered clk_n VSS VSS sg13_lv_nmos w=2u l=1u ng=1       ; as clk_inv_n
Xplate_a_p plate_a_drive clk_n VIN VIN sg13_lv_pmos w=120u l=0.25u ng=12   ; swings 3.5 pF in about 2.5 us at slow_cold
Xplate_a_n plate_a_drive clk_n VSS VSS sg13_lv_nmos w=12u l=1u ng=4        ; as clk_inv_n, matched to the PMOS at slow_cold
Xplate_b_p plate_b_drive clk_buffered VIN VIN sg13_lv_pmos w=120u l=0.25u ng=12 ; as plate_a_p
Xplate_b_n plate_b_drive clk_buffered VSS VSS sg13_lv_nmos w=12u l=1u ng=4 ; as plate_a_n

* Limit the plate current at fast_hot, where these inverters would draw
* hundreds of uA through the 1 kOhm source and dip VIN under a high plate.
Xplate_a_res plate_a_drive plate_a VSS rhigh w=0.5u l=10u                  ; 27 kOhm, 0.1 us with 3.5 pF
Xplate_b_res plate_b_drive plate_b VSS rhigh w=0.5u l=10u                  ; as plate_a_res

* doubler
Xfly_a fly_a plate_a cap_cmim w=48.3u l=48.3u                              ; 3.5 pF, rail 1.67 VIN at slow_cold with its 30 nA load
Xfly_b fly_b plate_b cap_cmim w=48.3u l=48.3u                              ; as fly_a
Xfill_a VIN fly_b fly_a VSS sg13_lv_nmos w=8u l=1u ng=2                    ; refills 150 fC well within a half period at slow_cold
Xfill_b VIN fly_a fly_b VSS sg13_lv_nmos w=8u l=1u ng=2                    ; as fill_a
Xtransfer_a doubled fly_b fly_a doubled sg13_lv_pmos w=100u l=0.25u ng=10  ; keeps the rail within 10 mV of the boosted fly node at slow_cold
Xtransfer_b doubled fly_a fly_b doubled sg13_lv_pmos w=100u l=0.25u ng=10  ; as transfer_a
Xreservoir doubled VSS cap_cmim w=36.5u l=36.5u                            ; 2 pF, 25 mV dip per 50 fC kick

* start-up diodes
* The cross-coupled pairs cannot lift nodes that all start at 0 V, so each
* node is first brought to about 0.1 V below VIN.
Xstart_rail VIN VIN doubled VSS sg13_lv_nmos w=1u l=1u ng=1                ; 1 um keeps the back-leak from the rail to a few nA at fast_hot
Xstart_a VIN VIN fly_a VSS sg13_lv_nmos w=2u l=1u ng=1                     ; lifts 3.5 pF within a few periods at slow_cold
Xstart_b VIN VIN fly_b VSS sg13_lv_nmos w=2u l=1u ng=1                     ; as start_a

* CLK level shifter
* The low side senses through a common-gate device with its source on CLK,
* so no inverter at VIN is needed for the complement.
Xclk_high clk_high_n CLK VSS VSS sg13_lv_nmos w=2u l=1u ng=1               ; beats the 0.15 um pull-up several times over at slow_cold
Xclk_low clk_low_n VIN CLK VSS sg13_lv_nmos w=2u l=1u ng=1                 ; as clk_high
Xclk_high_p clk_high_n clk_low_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1 ; L 4 um so the 1 um common-gate reader still wins at sf 0 C, where 2 um hung the latch
Xclk_low_p clk_low_n clk_high_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1  ; as clk_high_p
Xphase1_p phase1 clk_high_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; logic gate, PMOS three times the NMOS width
Xphase1_n phase1 clk_high_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1       ; logic gate, L=0.25 um is four times stronger than 0.13 um
Xphase2_p phase2 phase1 doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1     ; logic gate
Xphase2_n phase2 phase1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1           ; logic gate

* PH1 level sensing
* The low side senses through a common-gate device with its source on the
* plate, so PH1 reads low only below about 0.2 VIN. That path is enabled
* only while the driver pulls down, because otherwise it drags ph1_low_n up
* with a rising plate and PH1 reads high at 0.45 VIN. A weak keeper holds
* ph1_low_n at 0 V meanwhile, where it would float below ground.
Xph1_high_in ph1_high_n PH1 VSS VSS sg13_lv_nmos w=1u l=2u ng=1            ; reads high at 0.8 VIN at slow_cold, 0.5 VIN at fast_hot
Xph1_low_in ph1_low_mid VIN PH1 VSS sg13_lv_nmos w=1u l=2u ng=1            ; reads low at 0.15 VIN at slow_cold, 0.45 VIN at fast_hot
Xph1_low_enable ph1_low_n ph1_down ph1_low_mid VSS sg13_lv_nmos w=1u l=0.25u ng=1 ; switch only, gate at the doubled rail
Xph1_low_keep ph1_low_n ph1_high_n VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1  ; keeper, far weaker than ph1_low_p
Xph1_high_p ph1_high_n ph1_low_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1 ; as clk_high_p
Xph1_low_p ph1_low_n ph1_high_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1  ; as clk_high_p
Xph1_sensed_p ph1_high ph1_high_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; logic gate
Xph1_sensed_n ph1_high ph1_high_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 ; logic gate

* PH2 level sensing
Xph2_high_in ph2_high_n PH2 VSS VSS sg13_lv_nmos w=1u l=2u ng=1            ; as ph1_high_in
Xph2_low_in ph2_low_mid VIN PH2 VSS sg13_lv_nmos w=1u l=2u ng=1            ; as ph1_low_in
Xph2_low_enable ph2_low_n ph2_down ph2_low_mid VSS sg13_lv_nmos w=1u l=0.25u ng=1 ; as ph1_low_enable
Xph2_low_keep ph2_low_n ph2_high_n VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1  ; as ph1_low_keep
Xph2_high_p ph2_high_n ph2_low_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1 ; as clk_high_p
Xph2_low_p ph2_low_n ph2_high_n doubled doubled sg13_lv_pmos w=0.15u l=4u ng=1  ; as clk_high_p
Xph2_sensed_p ph2_high ph2_high_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; logic gate
Xph2_sensed_n ph2_high ph2_high_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 ; logic gate

* PH1 request, NOT (GA OR (phase2 AND ph2_high))
Xph1_up_gp ph1_up_mid GA doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1    ; logic gate, series PMOS doubled
Xph1_up_ap ph1_up phase2 ph1_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; logic gate
Xph1_up_bp ph1_up ph2_high ph1_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; logic gate
Xph1_up_gn ph1_up GA VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1              ; holds PH1 off until GA is near 0 V
Xph1_up_an ph1_up phase2 ph1_up_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 ; logic gate, series NMOS doubled
Xph1_up_bn ph1_up_stack ph2_high VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1  ; logic gate
Xph1_down_p ph1_down ph1_up doubled doubled sg13_lv_pmos w=4u l=0.25u ng=1 ; kicks about 0.15 pF of gate in under 10 ns
Xph1_down_n ph1_down ph1_up VSS VSS sg13_lv_nmos w=1.5u l=0.25u ng=1       ; as ph1_down_p

* PH2 request, NOT (GB OR (phase1 AND ph1_high))
Xph2_up_gp ph2_up_mid GB doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1    ; as ph1_up_gp
Xph2_up_ap ph2_up phase1 ph2_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; as ph1_up_ap
Xph2_up_bp ph2_up ph1_high ph2_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; as ph1_up_bp
Xph2_up_gn ph2_up GB VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1              ; as ph1_up_gn
Xph2_up_an ph2_up phase1 ph2_up_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 ; as ph1_up_an
Xph2_up_bn ph2_up_stack ph1_high VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1  ; as ph1_up_bn
Xph2_down_p ph2_down ph2_up doubled doubled sg13_lv_pmos w=4u l=0.25u ng=1 ; as ph1_down_p
Xph2_down_n ph2_down ph2_up VSS VSS sg13_lv_nmos w=1.5u l=0.25u ng=1       ; as ph1_down_n

* GA hold, phase1 OR PH1
Xhold1_ap hold1_mid phase1 doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1  ; logic gate, series PMOS doubled
Xhold1_bp hold1_n ph1_high hold1_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; logic gate
Xhold1_an hold1_n phase1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1          ; logic gate
Xhold1_bn hold1_n ph1_high VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1        ; logic gate
Xhold1_p hold1 hold1_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1      ; logic gate
Xhold1_n hold1 hold1_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1            ; logic gate

* GB hold, phase2 OR PH2
Xhold2_ap hold2_mid phase2 doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1  ; as hold1_ap
Xhold2_bp hold2_n ph2_high hold2_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; as hold1_bp
Xhold2_an hold2_n phase2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1          ; as hold1_an
Xhold2_bn hold2_n ph2_high VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1        ; as hold1_bn
Xhold2_p hold2 hold2_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1      ; as hold1_p
Xhold2_n hold2 hold2_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1            ; as hold1_n

* BK2 and DN1 without overlap
* BK2 falls before DN1 rises, and DN1 falls before BK2 rises, so the pull-up
* of GA never meets its pull-down while XA is still boosted.
Xbk2_up_ap bk2_up_mid hold1 doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; logic gate, series PMOS doubled
Xbk2_up_bp bk2_up DN1 bk2_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1    ; logic gate
Xbk2_up_an bk2_up hold1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1           ; logic gate
Xbk2_up_bn bk2_up DN1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1             ; logic gate
Xbk2_down_p bk2_down bk2_up doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; kicks about 60 fF of gate in under 10 ns
Xbk2_down_n bk2_down bk2_up VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1         ; as bk2_down_p
Xbk2_late1_p bk2_late_n bk2_down doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; logic gate, gives BK2 its head start on DN1
Xbk2_late1_n bk2_late_n bk2_down VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1  ; logic gate
Xbk2_late2_p bk2_late bk2_late_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; logic gate
Xbk2_late2_n bk2_late bk2_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1  ; logic gate
Xdn1_ap dn1_n hold1 doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1         ; logic gate
Xdn1_bp dn1_n bk2_late doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1      ; logic gate
Xdn1_an dn1_n hold1 dn1_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1         ; logic gate, series NMOS doubled
Xdn1_bn dn1_stack bk2_late VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1        ; logic gate
Xdn1_p DN1 dn1_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1            ; drives the booster pull-down, 10 fF
Xdn1_n DN1 dn1_n VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1                  ; as dn1_p

* BK1 and DN2 without overlap
Xbk1_up_ap bk1_up_mid hold2 doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; as bk2_up_ap
Xbk1_up_bp bk1_up DN2 bk1_up_mid doubled sg13_lv_pmos w=2u l=0.25u ng=1    ; as bk2_up_bp
Xbk1_up_an bk1_up hold2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1           ; as bk2_up_an
Xbk1_up_bn bk1_up DN2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1             ; as bk2_up_bn
Xbk1_down_p bk1_down bk1_up doubled doubled sg13_lv_pmos w=2u l=0.25u ng=1 ; as bk2_down_p
Xbk1_down_n bk1_down bk1_up VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1         ; as bk2_down_n
Xbk1_late1_p bk1_late_n bk1_down doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; as bk2_late1_p
Xbk1_late1_n bk1_late_n bk1_down VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1  ; as bk2_late1_n
Xbk1_late2_p bk1_late bk1_late_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1 ; as bk2_late2_p
Xbk1_late2_n bk1_late bk1_late_n VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1  ; as bk2_late2_n
Xdn2_ap dn2_n hold2 doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1         ; as dn1_ap
Xdn2_bp dn2_n bk1_late doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1      ; as dn1_bp
Xdn2_an dn2_n hold2 dn2_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1         ; as dn1_an
Xdn2_bn dn2_stack bk1_late VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1        ; as dn1_bn
Xdn2_p DN2 dn2_n doubled doubled sg13_lv_pmos w=1u l=0.25u ng=1            ; as dn1_p
Xdn2_n DN2 dn2_n VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1                  ; as dn1_n

* PH1 driver
* The pull-up gate is kicked from VIN to about -0.5 VIN through a coupling
* capacitor while ph1_down is low, and the clamp restores it to VIN between
* kicks. The gate sits below ground for the whole high phase.
Xph1_pulldown PH1 ph1_down VSS VSS sg13_lv_nmos w=8u l=0.25u ng=2           ; 10.5 pF in about 0.1 us at slow_cold, gate at the doubled rail
Xph1_pullup ph1_pull ph1_gate VIN VIN sg13_lv_pmos w=40u l=0.25u ng=8      ; 0.45 us edge at slow_cold with the gate at -0.5 VIN
Xph1_res ph1_pull PH1 VSS rhigh w=1u l=5.9u                                ; 8 kOhm, holds the VIN dip near 50 mV at fast_hot
Xph1_kick ph1_gate ph1_down cap_cmim w=18u l=18u                           ; 0.49 pF, about four times the gate it kicks
Xph1_clamp ph1_gate ph1_up VIN VIN sg13_lv_pmos w=1u l=0.25u ng=1          ; restores only the leakage between kicks

* PH2 driver
Xph2_pulldown PH2 ph2_down VSS VSS sg13_lv_nmos w=8u l=0.25u ng=2           ; as ph1_pulldown
Xph2_pullup ph2_pull ph2_gate VIN VIN sg13_lv_pmos w=40u l=0.25u ng=8      ; as ph1_pullup
Xph2_res ph2_pull PH2 VSS rhigh w=1u l=5.9u                                ; as ph1_res
Xph2_kick ph2_gate ph2_down cap_cmim w=18u l=18u                           ; as ph1_kick
Xph2_clamp ph2_gate ph2_up VIN VIN sg13_lv_pmos w=1u l=0.25u ng=1          ; as ph1_clamp

* BK1 driver
Xbk1_pulldown BK1 bk1_down VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1           ; 3 pF in about 50 ns at slow_cold
Xbk1_pullup bk1_pull bk1_gate VIN VIN sg13_lv_pmos w=16u l=0.25u ng=4      ; 3 pF in under 0.1 us at slow_cold
Xbk1_res bk1_pull BK1 VSS rhigh w=0.5u l=7.2u                              ; 20 kOhm, about 30 uA at most at fast_hot
Xbk1_kick bk1_gate bk1_down cap_cmim w=13u l=13u                           ; 0.25 pF, four to five times the gate it kicks
Xbk1_clamp bk1_gate bk1_up VIN VIN sg13_lv_pmos w=1u l=0.25u ng=1          ; as ph1_clamp

* BK2 driver
Xbk2_pulldown BK2 bk2_down VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1           ; as bk1_pulldown
Xbk2_pullup bk2_pull bk2_gate VIN VIN sg13_lv_pmos w=16u l=0.25u ng=4      ; as bk1_pullup
Xbk2_res bk2_pull BK2 VSS rhigh w=0.5u l=7.2u                              ; as bk1_res
Xbk2_kick bk2_gate bk2_down cap_cmim w=13u l=13u                           ; as bk1_kick
Xbk2_clamp bk2_gate bk2_up VIN VIN sg13_lv_pmos w=1u l=0.25u ng=1          ; as ph1_clamp

* plate parasitics
* The kit's cap_cmim carries neither plate parasitic. The Metal5 bottom plate
* is taken at 7.1 aF/um2 and 27.5 aF/um to substrate with its access wire, and
* the top plate at its TopMetal1 strap alone.
Cpar_fly_a_bot plate_a VSS 25f                                             ; 2330 um2 and 193 um of edge, with access wire
Cpar_fly_a_top fly_a VSS 10f                                               ; strap and via landing
Cpar_fly_b_bot plate_b VSS 25f                                             ; as fly_a
Cpar_fly_b_top fly_b VSS 10f                                               ; as fly_a
Cpar_reservoir_top doubled VSS 10f                                         ; strap and via landing, bottom plate on VSS
Cpar_ph1_kick_bot ph1_down VSS 5f                                          ; 324 um2 and 72 um of edge
Cpar_ph1_kick_top ph1_gate VSS 3f                                          ; strap
Cpar_ph2_kick_bot ph2_down VSS 5f                                          ; as ph1_kick
Cpar_ph2_kick_top ph2_gate VSS 3f                                          ; as ph1_kick
Cpar_bk1_kick_bot bk1_down VSS 3f                                          ; 169 um2 and 52 um of edge
Cpar_bk1_kick_top bk1_gate VSS 2f                                          ; strap
Cpar_bk2_kick_bot bk2_down VSS 3f                                          ; as bk1_kick
Cpar_bk2_kick_top bk2_gate VSS 2f                                          ; as bk1_kick

* n-well to substrate
* The PMOS model has no well junction. Wells on the doubled rail are taken at
* 0.07 fF/um2 and 0.47 fF/um.
Cpar_doubled_well doubled VSS 150f                                         ; both transfer wells and one 60 um logic strip

* wire loads
Cw_doubled doubled VSS 30f                                                 ; rail across the block, about 300 um of Metal2

.ends firkick_clock_driver
