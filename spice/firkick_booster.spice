* Firkick gate booster

.subckt firkick_booster VIN BK1 BK2 DN1 DN2 GA GB VSS

* refill pair
Xprecharge_a VIN XB XA VSS sg13_lv_nmos w=4u l=1u ng=1          ; refills XA to VIN within a half period at slow_cold
Xprecharge_b VIN XA XB VSS sg13_lv_nmos w=4u l=1u ng=1          ; as precharge_a

* start-up diodes
* The cross-coupled pair cannot lift XA and XB while both sit at 0 V.
Xstart_a VIN VIN XA VSS sg13_lv_nmos w=0.5u l=1u ng=1           ; lifts XA to about 0.1 V below VIN, 2 nA back-leak at fast_hot
Xstart_b VIN VIN XB VSS sg13_lv_nmos w=0.5u l=1u ng=1           ; as start_a

* booster capacitors, top plate on the boosted node
Xboost_a XA BK2 cap_cmim w=44.7u l=44.7u                        ; 3 pF, GA at 1.85 VIN, where 1.8 VIN needs 4 times the XA stray plus 9 C_GA
Xboost_b XB BK1 cap_cmim w=44.7u l=44.7u                        ; as boost_a

* pseudo-inverter outputs
Xpullup_a GA XB XA XA sg13_lv_pmos w=48u l=0.25u ng=6           ; GA to 90 % in about 0.5 us at slow_cold with VSG = VIN
Xpulldown_a GA DN1 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1       ; gate at the doubled rail, GA below 0.1 VIN in tens of ns
Xpullup_b GB XA XB XB sg13_lv_pmos w=48u l=0.25u ng=6           ; as pullup_a
Xpulldown_b GB DN2 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1       ; as pulldown_a

* plate parasitics
* The kit's cap_cmim carries neither plate parasitic. The Metal5 bottom plate
* is taken at 7.1 aF/um2 and 27.5 aF/um to substrate with its access wire, and
* the top plate at its TopMetal1 strap alone.
Cpar_boost_a_bot BK2 VSS 25f                                    ; 2000 um2 and 179 um of edge, with access wire
Cpar_boost_a_top XA VSS 10f                                     ; strap and via landing
Cpar_boost_b_bot BK1 VSS 25f                                    ; as boost_a
Cpar_boost_b_top XB VSS 10f                                     ; as boost_a

* n-well to substrate
* The PMOS model has no well junction, so each well is taken at 0.07 fF/um2
* and 0.47 fF/um.
Cpar_pullup_a_well XA VSS 25f                                   ; 90 um2 and 38 um of well edge around six 8 um fingers
Cpar_pullup_b_well XB VSS 25f                                   ; as pullup_a

* wire loads
Cw_XA XA VSS 10f                                                ; about 100 um of Metal2
Cw_XB XB VSS 10f                                                ; as XA

.ends firkick_booster
