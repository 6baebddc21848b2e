* hodmix split, bleed: the mgtr runs with the bleed sinks replaced by ideal PTAT sinks of the same current

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.param i_bleed=0.71m
.include benches/fixture.spice
.include cells/hodmix_gm.spice
.include cells/hodmix_fold.spice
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
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn 0 load_no_bleed
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf
bbleed_p ifp 0 i={i_bleed}*(temper+273.15)/300.15
bbleed_n ifn 0 i={i_bleed}*(temper+273.15)/300.15
.include benches/core_wires.spice

.options reltol=1e-4
.save v(ifp) v(ifn) v(vbm) v(vba) v(fold_p) v(fold_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata split_on.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
alterparam aux=0
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata split_off.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
.endc
.end
