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
Xboost_a XA BK2 cap_cmim w=50u l=50u                            ; 3.75 pF, GA at 1.77 VIN at fast_hot, where 3 pF left only 1.73 against the 1.7 bar
Xboost_b XB BK1 cap_cmim w=50u l=50u                            ; as boost_a

* pseudo-inverter outputs
Xpullup_a GA XB XA XA sg13_lv_pmos w=48u l=0.25u ng=6           ; GA to 90 % in about 0.5 us at slow_cold with VSG = VIN
Xpulldown_a GA DN1 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1       ; gate at the doubled rail, GA below 0.1 VIN in tens of ns
Xpullup_b GB XA XB XB sg13_lv_pmos w=48u l=0.25u ng=6           ; as pullup_a
Xpulldown_b GB DN2 VSS VSS sg13_lv_nmos w=2u l=0.25u ng=1       ; as pulldown_a

.ends firkick_booster
