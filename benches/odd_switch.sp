Odd switch with its resistor

.param vin={vdd}
.param wsw=100u lsw=0.5u ngsw=10
.param rlen=40u rbend=8

* extra forward current in nA for the loaded drop
.csparam iload=10

* forward, P1 above P2 by the drop
* M2 keeps the PMOS and RA takes the place of the NMOS, which weak_device finds the
* weaker. Sizes are those of M2A and RA in the pump.
vp2f p2f 0 {2*vin}
vdrop p1f p2f 0
xm2f qf p2f p1f p2f sg13_lv_pmos w={wsw} l={lsw} ng={ngsw}
xraf qf p2f 0 rhigh w=0.5u l={rlen} b={rbend}

* backward, P1 at VIN and P2 at 3 VIN as in the settled blocking phase
vp1b p1b 0 {vin}
vp2b p2b 0 {3*vin}
xm2b qb p2b p1b p2b sg13_lv_pmos w={wsw} l={lsw} ng={ngsw}
xrab qb p2b 0 rhigh w=0.5u l={rlen} b={rbend}

* backward without the resistor
vp1n p1n 0 {vin}
xm2n p2b p2b p1n p2b sg13_lv_pmos w={wsw} l={lsw} ng={ngsw}

* resistor alone at 0.1 V
vrtest rtest 0 0.1
xrtest rtest 0 0 rhigh w=0.5u l={rlen} b={rbend}

* backward with the reference design's 30 kOhm
vp1r p1r 0 {vin}
xm2r qr p2b p1r p2b sg13_lv_pmos w={wsw} l={lsw} ng={ngsw}
xrar qr p2b 0 rhigh w=0.5u l=10.8u b=0

.control
dc vdrop 0 0.2 0.5m
let i_fwd = -i(vdrop)*1e9
let i_bwd_all = i(vp1b)*1e9
let i_need = i_bwd_all + iload
let i_rest = i_fwd - i_bwd_all
let i_rest_load = i_fwd - i_need

* drop where forward meets backward, without and with the load
meas dc v_eq when i_rest=0
meas dc v_load when i_rest_load=0
meas dc i_fwd_30mv find i_fwd at=0.03
meas dc i_fwd_50mv find i_fwd at=0.05
meas dc i_fwd_80mv find i_fwd at=0.08

let i_bwd = i_bwd_all[0]
let i_bwd_no_ra = i(vp1n)[0]*1e9
let i_bwd_30k = i(vp1r)[0]*1e9
let v_ra_bwd = (v(p2b)[0]-v(qb)[0])*1e3
let r_a = 0.1/(-i(vrtest)[0])/1e6
let ratio = i_fwd_50mv/i_bwd

print i_fwd_30mv i_fwd_50mv i_fwd_80mv
print i_bwd i_bwd_no_ra i_bwd_30k ratio
print v_ra_bwd r_a
.endc

.end
