* hodmix split, MGTR stage: hodmix_gm alone, its drains held at 0.8 V, two tones at -30 dBm

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.include benches/fixture_rf.spice
.include cells/hodmix_gm.spice

.param ibias_scale=1
vdd vdd 0 {vdd}
bref vdd ibias i=ibias_scale*20u*(temper+273.15)/300.15
vshift2 shift2 0 {vdd}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux aux_en 0 {vdd*aux}

xgm rfp rfn fold_p fold_n vbm vba 0 hodmix_gm
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
vfold_p fold_p 0 0.8
vfold_n fold_n 0 0.8

.options reltol=1e-4
.save i(vfold_p) i(vfold_n) v(vbm) v(vba)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 400n 199n
let vdiff = i(vfold_p) - i(vfold_n)
wrdata split_on.txt vdiff v(vbm) v(vba)
alterparam aux=0
reset
tran 2p 400n 199n
let vdiff = i(vfold_p) - i(vfold_n)
wrdata split_off.txt vdiff v(vbm) v(vba)
.endc
.end
