* hodmix split, stage drain: hodmix_gm two-tone against vba, drains held ideally, through 150 ohm, or rippled at twice the LO

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=14.142m a_rf2=14.142m ac_rf=0 aux=1
.param vba_mv=605 rterm=1m ripple=0
.include benches/fixture_rf.spice

.param ibias_scale=1
vdd vdd 0 {vdd}
bref vdd ibias i=ibias_scale*20u*(temper+273.15)/300.15
vshift2 shift2 0 {vdd}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux aux_en 0 {vdd}

* vba from an ideal source, so the AT bias can be swept
xgm rfp rfn fold_p fold_n vbm vba_set 0 hodmix_gm
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
vvba vba_set 0 {vba_mv/1000}

* drain termination: 150 ohm is about 1/g_m of the on switch at 1 mA
* The ripple copies the fold node's jump at each LO crossover in the running mixer at tt.
rterm_p fold_p term_p {rterm}
rterm_n fold_n term_n {rterm}
vfold_p term_p 0 pulse(0.776 {0.776+ripple} 60p 30p 60p 10p {0.5/f_lo})
vfold_n term_n 0 pulse(0.776 {0.776+ripple} 60p 30p 60p 10p {0.5/f_lo})

.options reltol=1e-4
.save i(vfold_p) i(vfold_n) v(vbm)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drains held
alterparam rterm=1m
alterparam ripple=0
foreach level 565 585 605 625
  alterparam vba_mv=$level
  reset
  tran 2p 400n 199n
  let vdiff = i(vfold_p) - i(vfold_n)
  set record = "drain_held_$level"
  wrdata $record vdiff v(vbm)
end

* drains through 150 ohm
alterparam rterm=150
alterparam ripple=0
foreach level 565 585 605 625
  alterparam vba_mv=$level
  reset
  tran 2p 400n 199n
  let vdiff = i(vfold_p) - i(vfold_n)
  set record = "drain_term_$level"
  wrdata $record vdiff v(vbm)
end

* drains rippled at twice the LO
alterparam rterm=1m
alterparam ripple=0.224
foreach level 565 585 605 625
  alterparam vba_mv=$level
  reset
  tran 2p 400n 199n
  let vdiff = i(vfold_p) - i(vfold_n)
  set record = "drain_ripple_$level"
  wrdata $record vdiff v(vbm)
end

.endc
.end
