* hodmix split, quad: the mixer with its MGTR stage replaced by a linear transconductor of equal G_m

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.param gm_lin=2.8m i_gm=0.35m
.include benches/fixture.spice
.include cells/hodmix_fold.spice
.include cells/hodmix_quad.spice

* linear stand-in for hodmix_gm: the cell's passives, an ideal G_m(F) from
* the tt operating point (2.86 mS at DC), the MT and AT DC current (PTAT),
* and their gate and drain capacitance as plain capacitors
.subckt linear_gm rfp rfn fold_p fold_n vbm vss
cdc_p rfp gp 5.45p
cdc_n rfn gn 5.45p
csh_p gp vss 0.40p
csh_n gn vss 0.40p
rt_p gp vbm 650
rt_n gn vbm 650
gm_p fold_p vss gp vbm {gm_lin}
gm_n fold_n vss gn vbm {gm_lin}
bdc_p fold_p vss i={i_gm}*(temper+273.15)/300.15
bdc_n fold_n vss i={i_gm}*(temper+273.15)/300.15
cd_p fold_p vss 20f
cd_n fold_n vss 20f
.ends linear_gm

xgm rfp rfn fold_p fold_n vbm 0 linear_gm
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn vbn 0 hodmix_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

.options reltol=1e-4
.save v(ifp) v(ifn) v(vbm) v(fold_p) v(fold_n)
.save @m.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id] @m.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata split_quad.txt vdiff v(vbm) v(fold_p) v(fold_n)
.endc
.end
