* hodmix split, stack with ideal fold currents: no bleed sinks, bias nodes forced, ideal IF sinks

* vbm, vba and vbl are forced, and vba at 0 V holds the AT gates at vss.
.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.param ib=0.3m fvbm=0.904 fva=0.57 fvbl=0.5 ifd=1.487m
.include benches/fixture.spice
.include cells/hodmix_gm.spice
.include cells/hodmix_quad.spice

.subckt load_no_bleed ifp ifn vss
xrl_p ifp vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9
xrl_n ifn vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9
xcl_p ifp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcl_n ifn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f
.ends load_no_bleed

xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm
ifold_p vdd fold_p dc {ifd}
ifold_n vdd fold_n dc {ifd}
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn 0 load_no_bleed
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* forced nodes and IF sinks
vforce_vbm vbm 0 {fvbm}
vforce_vba vba 0 {fva}
vforce_vbl vbl 0 {fvbl}
isink_p ifp 0 dc {ib}
isink_n ifn 0 dc {ib}

* wire loads of the drawn core
* The cascode's source net is tied to vdd through 1 Gohm for a DC path, so
* its wires hang in series from the fold nodes, close to what the smaller
* source would add.
.include benches/core_wires.spice
rtie_p src_p vdd 1g
rtie_n src_n vdd 1g

.options reltol=1e-4
.save v(ifp) v(ifn) v(vbm) v(vba) v(fold_p) v(fold_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata split_stack_ideal.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)

* gain and levels over the last window
linearize vdiff v(ifp) v(ifn) v(fold_p)
let first = length(time) - 20001
let last = length(time) - 2
let moment = time[first,last]
let inphase = 2 * mean(vdiff[first,last] * cos(2 * pi * 20e6 * moment))
let quadrature = 2 * mean(vdiff[first,last] * sin(2 * pi * 20e6 * moment))
let cg_db = 20 * log10(sqrt(inphase^2 + quadrature^2) / 14.142m)
let if_cm_v = mean(v(ifp)[first,last] + v(ifn)[first,last]) / 2
let fold_v = mean(v(fold_p)[first,last])
let fold_max_v = vecmax(v(fold_p)[first,last])
echo "cg_db = $&cg_db"
echo "if_cm_v = $&if_cm_v"
echo "fold_v = $&fold_v"
echo "fold_max_v = $&fold_max_v"
.endc
.end
