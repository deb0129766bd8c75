Weak device of the odd switch

.param vin={vdd}
.param wdev=5u ldev=0.5u

* nodes of the switch
vp1off p1off 0 {vin}
vp2on  p2on  0 {2*vin}
vp2lo  p2lo  0 {3*vin-0.05}
vp1hi  p1hi  0 {vin+0.05}
vwell  well  0 {4*vin}

* NMOS forward, gate and drain at P1, source at P2
* Every device has its own drain source, so one operating point gives every current.
* The NMOS body is the substrate at VSS, as an lv NMOS has no well of its own.
vn30 dn30 0 {2*vin+0.03}
vn50 dn50 0 {2*vin+0.05}
vn80 dn80 0 {2*vin+0.08}
xn30 dn30 dn30 p2on 0 sg13_lv_nmos w={wdev} l={ldev}
xn50 dn50 dn50 p2on 0 sg13_lv_nmos w={wdev} l={ldev}
xn80 dn80 dn80 p2on 0 sg13_lv_nmos w={wdev} l={ldev}

* NMOS backward, gate at source P1, drain at P2
vnb dnb 0 {3*vin}
xnb dnb p1off p1off 0 sg13_lv_nmos w={wdev} l={ldev}

* NMOS terms: small VDS, gate step, raised source
vnd dnd 0 {vin+0.05}
xnd dnd p1off p1off 0 sg13_lv_nmos w={wdev} l={ldev}
vng dng 0 {3*vin}
xng dng p1hi p1off 0 sg13_lv_nmos w={wdev} l={ldev}
vns dns 0 {2*vin+0.05}
xns dns p2on p2on 0 sg13_lv_nmos w={wdev} l={ldev}

* PMOS forward, source at P1, gate, drain and well at P2
* The well is tied to P2, the node that is higher in the blocking phase.
vp30 sp30 0 {2*vin+0.03}
vp50 sp50 0 {2*vin+0.05}
vp80 sp80 0 {2*vin+0.08}
xp30 p2on p2on sp30 p2on sg13_lv_pmos w={wdev} l={ldev}
xp50 p2on p2on sp50 p2on sg13_lv_pmos w={wdev} l={ldev}
xp80 p2on p2on sp80 p2on sg13_lv_pmos w={wdev} l={ldev}

* PMOS backward, source, gate and well at P2, drain at P1
vpb spb 0 {3*vin}
xpb p1off spb spb spb sg13_lv_pmos w={wdev} l={ldev}

* PMOS terms: small VDS, gate step, raised well
vpd spd 0 {3*vin}
xpd p2lo spd spd spd sg13_lv_pmos w={wdev} l={ldev}
vpg spg 0 {3*vin}
xpg p1off p2lo spg spg sg13_lv_pmos w={wdev} l={ldev}
vps sps 0 {3*vin}
xps p2lo sps sps well sg13_lv_pmos w={wdev} l={ldev}

* thermal voltage
bvt vt 0 v=8.617333e-5*(temper+273.15)

.control
op
let vt = v(vt)
let vin = v(p1off)
let slope = 0.05

* forward and backward currents in nA
let i_fwd_n_30mv = -i(vn30)*1e9
let i_fwd_n_50mv = -i(vn50)*1e9
let i_fwd_n_80mv = -i(vn80)*1e9
let i_bwd_n = -i(vnb)*1e9
let i_fwd_p_30mv = -i(vp30)*1e9
let i_fwd_p_50mv = -i(vp50)*1e9
let i_fwd_p_80mv = -i(vp80)*1e9
let i_bwd_p = -i(vpb)*1e9

* switch ratios
let ratio_n_30mv = i_fwd_n_30mv/i_bwd_n
let ratio_n_50mv = i_fwd_n_50mv/i_bwd_n
let ratio_n_80mv = i_fwd_n_80mv/i_bwd_n
let ratio_p_30mv = i_fwd_p_30mv/i_bwd_p
let ratio_p_50mv = i_fwd_p_50mv/i_bwd_p
let ratio_p_80mv = i_fwd_p_80mv/i_bwd_p

* slope factor from a 50 mV gate step at VDS = 2 VIN
let n_n = slope/(vt*ln(-i(vng)/(-i(vnb))))
let n_p = slope/(vt*ln(i(vpg)/i(vpb)))

* DIBL coefficient from 50 mV against 2 VIN, the VDS term of the current removed
let vds_term = (1-exp(-2*vin/vt))/(1-exp(-slope/vt))
let lambda_ds_n = n_n*vt*ln(i(vnb)/i(vnd)/vds_term)/(2*vin-slope)
let lambda_ds_p = n_p*vt*ln(i(vpb)/i(vpd)/vds_term)/(2*vin-slope)

* body coefficient from the source raised by VIN
let lambda_bs_n = -n_n*vt*ln(i(vns)/i(vnd))/vin
let lambda_bs_p = -n_p*vt*ln(i(vps)/i(vpd))/vin

* forward loss from the NMOS body at VSS while its source sits at 2 VIN
let body_loss_n = i(vns)/i(vnd)

print i_fwd_n_30mv i_fwd_n_50mv i_fwd_n_80mv i_bwd_n
print i_fwd_p_30mv i_fwd_p_50mv i_fwd_p_80mv i_bwd_p
print ratio_n_30mv ratio_n_50mv ratio_n_80mv
print ratio_p_30mv ratio_p_50mv ratio_p_80mv
print n_n n_p lambda_ds_n lambda_ds_p lambda_bs_n lambda_bs_p body_loss_n
.endc

.end
