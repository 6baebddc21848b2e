* Two tones at 2.46 and 2.47 GHz, -30 dBm each, into the whole mixer with its core as schematic blocks

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_gm.spice
.include cells/hodmix_fold.spice
.include cells/hodmix_quad.spice

* hodmix wired by hand, the core's blocks as hodmix_core joins them
xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad
xload ifp ifn vbn 0 hodmix_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* wire loads of the drawn core, from its extraction (make wires)
.include benches/core_wires.spice

.options reltol=1e-4
.save v(ifp) v(ifn) v(vbm) v(vba) v(fold_p) v(fold_n)
