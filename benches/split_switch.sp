* hodmix split, switches: hodmix_quad fed by ideal fold currents, against LO frequency, fold capacitance and switch current

.param vdd=1.8 f_lo=2.44e9 isw=1m cfold=1f irf=58u

vdd vdd 0 {vdd}
vbl vbl 0 0.42

* LO rail to rail, 40 ps edges, into the quad's own coupling
vlop lo_p 0 pulse(0 {vdd} 0 40p 40p {0.5/f_lo-40p} {1/f_lo})
vlon lo_n 0 pulse({vdd} 0 0 40p 40p {0.5/f_lo-40p} {1/f_lo})

* fold current: DC plus two RF tones at LO + 20 and LO + 30 MHz, in antiphase across the sides
ifold_p vdd fold_p dc {isw} sin({isw} {irf} {f_lo+20e6} 0 0 0)
itone_p vdd fold_p dc 0 sin(0 {irf} {f_lo+30e6} 0 0 0)
ifold_n vdd fold_n dc {isw} sin({isw} {irf} {f_lo+20e6} 0 0 180)
itone_n vdd fold_n dc 0 sin(0 {irf} {f_lo+30e6} 0 0 180)
cfold_p fold_p 0 {cfold}
cfold_n fold_n 0 {cfold}

xquad vdd 0 fold_p fold_n lo_p lo_n ifp ifn vbl vbl gate_p gate_n hodmix_quad

* IF: 500 ohm, 2 pF and 0.32 pF, and a bleed that keeps R_L at 0.7 mA
rl_p ifp 0 500
rl_n ifn 0 500
cl_p ifp 0 2.32p
cl_n ifn 0 2.32p
ibl_p ifp 0 {isw-0.7m}
ibl_n ifn 0 {isw-0.7m}

* The IM3 of this stage sits near 90 dB under the tones, so the solver runs tight.
.options reltol=1e-6 abstol=1e-13 vntol=1e-8
.save v(ifp) v(ifn) v(fold_p) v(fold_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* base
reset
tran 2.5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata switch_base.txt vdiff v(fold_p) v(fold_n)

* slow lo
alterparam f_lo=1e9
reset
tran 2.5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata switch_slow_lo.txt vdiff v(fold_p) v(fold_n)
alterparam f_lo=2.44e9

* fold cap
alterparam cfold=200f
reset
tran 2.5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata switch_fold_cap.txt vdiff v(fold_p) v(fold_n)
alterparam cfold=1f

* more current
alterparam isw=1.5m
reset
tran 2.5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata switch_more_current.txt vdiff v(fold_p) v(fold_n)
alterparam isw=1m

.endc
.end
