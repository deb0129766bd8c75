* Firkick oscillator

.subckt firkick_oscillator VIN PH1 PH2 CLK VSS

* Each half period is timed from the fall of the old plate. A rising RC excursion
* on ramp_up and a falling one on ramp_down run one after the other to the same
* trip point, so their sum follows the passives and hardly the trip point. Every
* resistor ends on VIN or on a long NMOS, because an lv PMOS at VSG = VIN is only
* a 3 nA/um current source at slow_cold, no stiffer than the resistor.

* rising excursion, held at VSS while both plates are high or the interval ends
Xup_res VIN ramp_up VSS rhigh w=0.5u l=1920u                                 ; 6.2 MOhm, 3.3 us of RC with the cap, the kick and the resistor's own 90 fF
Xup_cap ramp_up VSS cap_cmim w=16.3u l=16.3u                                 ; 0.4 pF, since the ramps' charge is most of the supply
Xup_s1_p up_s1 ramp_up VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                ; trip 0.30 to 0.52 VIN over the corners, small, so the ramp carries little gate
Xup_s1_n up_s1 ramp_up VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1                 ; narrow long NMOS, matches the PMOS at the trip
Xup_s2_p up_s2 up_s1 VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                  ; as up_s1_p, same trip
Xup_s2_n up_s2 up_s1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1                   ; as up_s1_n
Xup_s3_p up_n up_s2 VIN VIN sg13_lv_pmos w=4u l=0.25u ng=1                   ; fanout of three
Xup_s3_n up_n up_s2 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1                    ; as up_s3_p
Xup_p up up_n VIN VIN sg13_lv_pmos w=12u l=0.25u ng=2                        ; drives about 0.1 pF of switch and preset gates
Xup_n up up_n VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1                         ; as up_p
Xup_kick ramp_up up cap_cmim w=5u l=5u                                       ; 37 fF, lifts ramp_up by 5 % once tripped, so the comparator snaps over
Xhold_a ramp_up PH1 hold_mid VSS sg13_lv_nmos w=1u l=1u ng=1                 ; long NMOS, 160 nA/um at slow_cold, 4 nA/um of leakage at fast_hot
Xhold_b hold_mid PH2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1                     ; as hold_a
Xrestart ramp_up down_done VSS VSS sg13_lv_nmos w=1u l=1u ng=1               ; free-running fallback, as hold_a

* falling excursion, preset to VIN while up is low
Xdown_res ramp_down down_tail VSS rhigh w=0.5u l=1920u                       ; as up_res
Xdown_cap ramp_down VSS cap_cmim w=16.3u l=16.3u                             ; as up_cap
Xdown_switch down_tail up VSS VSS sg13_lv_nmos w=2u l=1u ng=1                ; 70 kOhm on at slow_cold, 1 % of the resistor
Xdown_preset ramp_down up VIN VIN sg13_lv_pmos w=24u l=0.25u ng=6            ; sets 0.65 pF to VIN within 4 us at slow_cold, 8 nA of leakage at fast_hot
Xdown_s1_p down_s1 ramp_down VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1          ; as up_s1_p
Xdown_s1_n down_s1 ramp_down VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1           ; as up_s1_n
Xdown_s2_p down_s2 down_s1 VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1            ; as up_s1_p
Xdown_s2_n down_s2 down_s1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1             ; as up_s1_n
Xdown_s3_p down_done down_s2 VIN VIN sg13_lv_pmos w=4u l=0.25u ng=1          ; as up_s3_p, also drives the flip-flop clock
Xdown_s3_n down_done down_s2 VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1           ; as up_s3_n
Xdown_go_p down_go down_done VIN VIN sg13_lv_pmos w=12u l=0.25u ng=2         ; as up_p, drives the kick
Xdown_go_n down_go down_done VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1          ; as up_n
Xdown_kick ramp_down down_go cap_cmim w=5u l=5u                              ; as up_kick, downwards

* toggle on each rise of down_done, edge-triggered NAND flip-flop with D on state_n
Xff_a_pa ff_a ff_d VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_a_pb ff_a ff_b VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_a_na ff_a ff_d ff_a_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1           ; logic gate, series NMOS doubled
Xff_a_nb ff_a_stack ff_b VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1            ; logic gate
Xff_b_pa ff_b ff_a VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_b_pb ff_b down_done VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1               ; logic gate
Xff_b_na ff_b ff_a ff_b_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1           ; logic gate
Xff_b_nb ff_b_stack down_done VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1       ; logic gate
Xff_c_pa ff_c ff_b VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_c_pb ff_c down_done VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1               ; logic gate
Xff_c_pc ff_c ff_d VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_c_na ff_c ff_b ff_c_stack1 VSS sg13_lv_nmos w=0.9u l=0.25u ng=1          ; logic gate, series NMOS tripled
Xff_c_nb ff_c_stack1 down_done ff_c_stack2 VSS sg13_lv_nmos w=0.9u l=0.25u ng=1 ; logic gate
Xff_c_nc ff_c_stack2 ff_d VSS VSS sg13_lv_nmos w=0.9u l=0.25u ng=1           ; logic gate
Xff_d_pa ff_d ff_c VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                    ; logic gate
Xff_d_pb ff_d state_n VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                 ; logic gate
Xff_d_na ff_d ff_c ff_d_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1           ; logic gate
Xff_d_nb ff_d_stack state_n VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1         ; logic gate
Xstate_pa state ff_b VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1                  ; logic gate
Xstate_pb state state_n VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1               ; logic gate
Xstate_na state ff_b state_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1        ; logic gate
Xstate_nb state_stack state_n VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1       ; logic gate
Xstate_n_pa state_n state VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1             ; logic gate
Xstate_n_pb state_n ff_c VIN VIN sg13_lv_pmos w=2u l=0.25u ng=1              ; logic gate
Xstate_n_na state_n state state_n_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 ; logic gate
Xstate_n_nb state_n_stack ff_c VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1      ; logic gate

* CLK buffer
Xclk_pre_p clk_pre state VIN VIN sg13_lv_pmos w=8u l=0.25u ng=2              ; a quarter of clk_p
Xclk_pre_n clk_pre state VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1              ; as clk_pre_p
Xclk_p CLK clk_pre VIN VIN sg13_lv_pmos w=32u l=0.25u ng=8                   ; 0.1 pF of driver gates, 4 um fingers carry more
Xclk_n CLK clk_pre VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1                    ; also sinks the driver's common-gate reader

* plate parasitics
* The timing capacitors have their bottom plates on VSS, so only their straps load
* the ramps. The kick capacitors' bottom plates hang on up and down_go.
Cpar_up_cap_top ramp_up VSS 3f                                               ; strap and via landing
Cpar_down_cap_top ramp_down VSS 3f                                           ; as up_cap
Cpar_up_kick_bot up VSS 1f                                                   ; 25 um2 and 20 um of edge
Cpar_down_kick_bot down_go VSS 1f                                            ; as up_kick

.ends firkick_oscillator
