* hodmix split, fold: the mgtr runs with the cascoded fold sources replaced by ideal PTAT currents

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.param i_fold=1.546m
.include benches/fixture.spice
.include cells/hodmix_gm.spice
.include cells/hodmix_fold.spice
.include cells/hodmix_quad.spice

xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm
bfold_p vdd fold_p i={i_fold}*(temper+273.15)/300.15
bfold_n vdd fold_n i={i_fold}*(temper+273.15)/300.15
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn vbn 0 hodmix_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf
* wire loads of the drawn core; the cascode's source net is tied to vdd
* through 1 Gohm so that it has a DC path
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
wrdata split_on.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
alterparam aux=0
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata split_off.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
.endc
.end
