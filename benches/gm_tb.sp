hodmix_gm alone: differential S11 and MT and AT currents

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/hodmix_gm.spice
.include ../cells/hodmix_fold.spice
.include ../cells/hodmix_quad.spice
.include ../cells/hodmix_bias.spice

.param vdd=1.8
* switch gate that holds the fold node near 0.8 V with I_fold - I_MT (make size, tt)
.param vgsw_v=-0.452
* Lm with its series loss for Q 10 at 2.44 GHz, as in the RF fixture
.param lm=8.2n rlm={2*3.14159265*2.44e9*lm/10}

vdd vdd 0 {vdd}
vgsw gsw 0 {vgsw_v}

* vbm, vba, vbp and vbc from hodmix_bias at code 100, so the block follows the corner
.param ibias_scale=1
bref vdd ibias I=ibias_scale*20u*(temper+273.15)/300.15
vshift2 shift2 0 {vdd}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux_en aux_en 0 {vdd}
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias

* 50 ohm source and Lm on each input
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 50
rsn sn an 50
lmp ap lp {lm}
lmn an ln {lm}
rlp lp rfp {rlm}
rln ln rfn {rlm}

xdut rfp rfn fold_p fold_n vbm vba 0 hodmix_gm

* fold nodes as the core presents them with the LO static
* The LO inputs are grounded and the gate returns set one switch of each pair
* on at vgsw and the other off at vdd. The IF is held at its 0.35 V common mode.
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd 0 fold_p fold_n 0 0 if_p if_n gsw vdd gate_qp gate_qn hodmix_quad
vif_p if_p 0 0.35
vif_n if_n 0 0.35

.save v(ap) v(an) v(fold_p) v(fold_n) v(xdut.gp) v(xdut.ga_p)
.save @m.xdut.xmt_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xat_p.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xmt_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xat_n.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
op
let i_mt_p_ua = @m.xdut.xmt_p.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_at_p_ua = @m.xdut.xat_p.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_mt_n_ua = @m.xdut.xmt_n.msky130_fd_pr__nfet_01v8[id] * 1e6
let i_at_n_ua = @m.xdut.xat_n.msky130_fd_pr__nfet_01v8[id] * 1e6
let fold_p_v = v(fold_p)
let fold_n_v = v(fold_n)
print i_mt_p_ua i_at_p_ua i_mt_n_ua i_at_n_ua fold_p_v fold_n_v

* reflection from the differential voltage past the 50 ohm resistors, for a 1 V source EMF
ac lin 81 2.40e9 2.48e9
let gamma = 2 * (v(ap) - v(an)) - 1
let s11_db = db(gamma)
let s11_max_db = vecmax(s11_db)
let gate_follow = mag(v(xdut.ga_p) / v(xdut.gp))
let ga_follow_min = vecmin(gate_follow)
print s11_max_db ga_follow_min
.endc

.end
