* hodmix split, bleed: the mgtr runs with the bleed sinks made ideal, aux off and aux on at four codes

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_gm.spice
.include cells/hodmix_fold.spice
.include cells/hodmix_quad.spice

* hodmix_load with its bleed sinks replaced by ideal DC sinks of the same
* current (0.714 mA at tt, PTAT), so the sinks' output conductance leaves the IF
.subckt linear_bleed_load ifp ifn vss
xrl_p ifp vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9
xrl_n ifn vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9
xcl_p ifp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcl_n ifn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
bbl_p ifp vss i=0.714m*(temper+273.15)/300.15
bbl_n ifn vss i=0.714m*(temper+273.15)/300.15
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f
.ends linear_bleed_load

xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn 0 linear_bleed_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* wire loads of the drawn core, from its extraction (make wires)
.include benches/core_wires.spice

.options reltol=1e-4
.save v(ifp) v(ifn) v(vbm) v(vba) v(fold_p) v(fold_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam aux=0
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata bleed_off.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)

* the optimum code moves once the sinks' IM3 is gone
alterparam aux=1
alterparam shift_code=3
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata bleed_on_3.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
alterparam shift_code=4
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata bleed_on_4.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
alterparam shift_code=5
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata bleed_on_5.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
alterparam shift_code=6
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata bleed_on_6.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
.endc
.end
