hodmix_gm alone: differential S11 and MT and AT currents

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/hodmix_gm.spice

.param vdd=1.8
* tt bias from the size table, MT at 0.8 mA and AT 0.298 V below
.param vbm_v=0.903 vba_v=0.605
* switch gate for a fold node near 0.8 V at tt
.param vgsw_v=-0.333
* Lm with its series loss for Q 10 at 2.44 GHz
.param lm=3.3n rlm={2*3.14159265*2.44e9*lm/10}

vdd vdd 0 {vdd}
vbm vbm 0 {vbm_v}
vba vba 0 {vba_v}
vif if 0 0.25
vgsw gsw 0 {vgsw_v}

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
ifold_p vdd fold_p 1.85m
ifold_n vdd fold_n 1.85m
xsw_p if gsw fold_p vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
xsw_n if gsw fold_n vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
cfold_p fold_p 0 250f
cfold_n fold_n 0 250f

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
print i_mt_p_ua i_at_p_ua i_mt_n_ua i_at_n_ua fold_p_v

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
