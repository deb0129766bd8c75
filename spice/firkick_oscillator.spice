* Firkick oscillator

.subckt firkick_oscillator VIN PH1 PH2 CLK VSS

* Each half period is timed from the fall of the old plate. A rising RC excursion
* on ramp_up and a falling one on ramp_down run one after the other to the same
* trip point, so their sum follows the passives and hardly the trip point.

* Every PMOS has its n-well on VSS. That forward body bias of VIN makes an lv
* PMOS about seven times stronger at ss, 0 C (24 against 3.3 nA/um at
* VSG = 0.3 V), and it is what keeps the comparators and the chains fast there.
* The source-well junctions stay far below a diode drop. The price is off
* current at ff, 70 C (2.3 against 0.3 nA/um), so every PMOS is kept narrow.

* rising excursion, fed only while up is low, held at VSS while both plates are high or the interval ends
Xup_feed up_top up VIN VSS sg13_lv_pmos w=6u l=0.25u ng=1                   ; stops the charge once the trip is passed, 2 % of the resistor at slow_cold
Xup_res up_top ramp_up VSS rhigh w=0.5u l=2480u                              ; 8.0 MOhm, the most resistor the area allows, since the ramps' charge is most of the supply
Xup_cap ramp_up VSS cap_cmim w=14.8u l=14.8u                                 ; 0.33 pF, 3.6 us of RC with the resistor's own 120 fF
Xup_head_a up_head up VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1                ; first stage supplied during the rising excursion
Xup_head_b up_head down_s2 VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1           ; and during the restart
Xup_s1_p up_s1 ramp_up up_head VSS sg13_lv_pmos w=0.9u l=0.25u ng=1         ; trip 0.37 VIN (fs, 0 C) to 0.58 VIN (sf, 70 C)
Xup_s1_n up_s1 ramp_up VSS VSS sg13_lv_nmos w=0.45u l=3u ng=1               ; long NMOS matches the biased PMOS at the trip
Xup_s2_p up_s2 up_s1 VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1               ; small, so up_s1 swings fast
Xup_s2_n up_s2 up_s1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1                 ; as up_s2_p
Xup_s3_p up_n up_s2 VIN VSS sg13_lv_pmos w=1u l=0.25u ng=1                  ; fanout of three
Xup_s3_n up_n up_s2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1                   ; as up_s3_p
Xup_p up up_n VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1                        ; drives the feed, the preset and the switch
Xup_n up up_n VSS VSS sg13_lv_nmos w=0.6u l=1u ng=1                         ; as up_p
Xhold_a ramp_up PH1 hold_mid VSS sg13_lv_nmos w=1u l=1u ng=1                 ; long NMOS, 160 nA/um at slow_cold, 4 nA/um of leakage at fast_hot
Xhold_b hold_mid PH2 VSS VSS sg13_lv_nmos w=1u l=1u ng=1                     ; as hold_a
Xrestart ramp_up down_done restart_mid VSS sg13_lv_nmos w=2u l=1u ng=1       ; empties ramp_up within 0.5 us at slow_cold
Xrestart_b restart_mid up_s2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1             ; releases ramp_up once it is below the trip

* falling excursion, preset to VIN while up is low
Xdown_res ramp_down down_tail VSS rhigh w=0.5u l=2480u                       ; as up_res
Xdown_cap ramp_down VSS cap_cmim w=14.8u l=14.8u                             ; as up_cap
Xdown_switch down_tail up VSS VSS sg13_lv_nmos w=1u l=1u ng=1                ; 140 kOhm on at slow_cold, 2 % of the resistor
Xdown_preset ramp_down up VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1            ; 47 nA at slow_cold, 5 nA of leakage at fast_hot
Xdown_head down_head up_n VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1            ; first stage supplied during the falling excursion only
Xdown_s1_p down_s1 ramp_down down_head VSS sg13_lv_pmos w=0.9u l=0.25u ng=1 ; as up_s1_p
Xdown_s1_n down_s1 ramp_down VSS VSS sg13_lv_nmos w=0.45u l=3u ng=1         ; as up_s1_n
Xdown_s2_p down_s2 down_s1 VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1         ; as up_s2_p
Xdown_s2_n down_s2 down_s1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1           ; as up_s2_n
Xdown_s3_p down_done down_s2 VIN VSS sg13_lv_pmos w=2u l=0.25u ng=1         ; drives the restart and the flip-flop clock
Xdown_s3_n down_done down_s2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1          ; as down_s3_p

* toggle on each rise of down_done, edge-triggered NAND flip-flop with D on state_n
Xff_a_pa ff_a ff_d VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_a_pb ff_a ff_b VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_a_na ff_a ff_d ff_a_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1          ; logic gate, series NMOS doubled
Xff_a_nb ff_a_stack ff_b VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1           ; logic gate
Xff_b_pa ff_b ff_a VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_b_pb ff_b down_done VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1            ; logic gate
Xff_b_na ff_b ff_a ff_b_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1          ; logic gate
Xff_b_nb ff_b_stack down_done VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1      ; logic gate
Xff_c_pa ff_c ff_b VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_c_pb ff_c down_done VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1            ; logic gate
Xff_c_pc ff_c ff_d VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_c_na ff_c ff_b ff_c_stack1 VSS sg13_lv_nmos w=0.9u l=0.25u ng=1         ; logic gate, series NMOS tripled
Xff_c_nb ff_c_stack1 down_done ff_c_stack2 VSS sg13_lv_nmos w=0.9u l=0.25u ng=1 ; logic gate
Xff_c_nc ff_c_stack2 ff_d VSS VSS sg13_lv_nmos w=0.9u l=0.25u ng=1          ; logic gate
Xff_d_pa ff_d ff_c VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1                 ; logic gate
Xff_d_pb ff_d state_n VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1              ; logic gate
Xff_d_na ff_d ff_c ff_d_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1          ; logic gate
Xff_d_nb ff_d_stack state_n VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1        ; logic gate
Xstate_pa state ff_b VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1               ; logic gate
Xstate_pb state state_n VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1            ; logic gate
Xstate_na state ff_b state_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1       ; logic gate
Xstate_nb state_stack state_n VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1      ; logic gate
Xstate_n_pa state_n state VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1          ; logic gate
Xstate_n_pb state_n ff_c VIN VSS sg13_lv_pmos w=0.5u l=0.25u ng=1           ; logic gate
Xstate_n_na state_n state state_n_stack VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 ; logic gate
Xstate_n_nb state_n_stack ff_c VSS VSS sg13_lv_nmos w=0.6u l=0.25u ng=1     ; logic gate

* CLK buffer
Xclk_pre_p clk_pre state VIN VSS sg13_lv_pmos w=1u l=0.25u ng=1             ; a quarter of clk_p
Xclk_pre_n clk_pre state VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1           ; as clk_pre_p
Xclk_p CLK clk_pre VIN VSS sg13_lv_pmos w=4u l=0.25u ng=1                   ; 0.1 pF of driver gates within 0.4 us at slow_cold
Xclk_n CLK clk_pre VSS VSS sg13_lv_nmos w=4u l=0.25u ng=1                   ; also sinks the driver's common-gate reader

* plate parasitics
* The timing capacitors have their bottom plates on VSS, so only their straps load the ramps.
Cpar_up_cap_top ramp_up VSS 3f                                               ; strap and via landing
Cpar_down_cap_top ramp_down VSS 3f                                           ; as up_cap
Cpar_up_top up_top VSS 1f                                                    ; feed drain and resistor head
Cpar_up_head up_head VSS 1f                                                  ; header drains and first-stage source
Cpar_down_head down_head VSS 1f                                              ; as up_head
Cpar_restart_mid restart_mid VSS 1f                                          ; diffusion between the restart NMOS

* wires of the logic, about 20 um of Metal1 and Metal2 each
* Without them the up decision at fast_hot, 0 C, Vin 0.40 V stopped ngspice with a
* timestep too small at VIN, the inner nets carrying only the gates' own femtofarads.
* The first stages' outputs carry none, because 2 fF there lengthened the period at
* slow_cold from 25.9 to 28.1 us.
Cw_up_s2 up_s2 VSS 2f
Cw_up_n up_n VSS 2f
Cw_up up VSS 2f
Cw_down_s2 down_s2 VSS 2f
Cw_down_done down_done VSS 2f
Cw_state state VSS 2f
Cw_state_n state_n VSS 2f
Cw_clk_pre clk_pre VSS 2f
Cw_ff_a ff_a VSS 2f
Cw_ff_b ff_b VSS 2f
Cw_ff_c ff_c VSS 2f
Cw_ff_d ff_d VSS 2f

.ends firkick_oscillator
