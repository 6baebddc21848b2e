* hodmix noise: DSB noise figure at 20 MHz IF, an estimate from .noise with the switches held static

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=0 a_rf2=0 ac_rf=0.5 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice

* hodmix wired by hand: lo_p gates to vss and lo_n gates to vdd,
* so fold_p reaches ifp and fold_n reaches ifn through one switch each
xcore vdd 0 rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc 0 vdd hodmix_core
xload ifp ifn vbn 0 hodmix_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* differential test current for the IF transimpedance
iif ifp ifn dc 0 ac 0

.control
set num_threads=1
set sqrnoise
set filetype=ascii

* RF path at the upper sideband, IF side at the IF
noise v(ifp,ifn) vrf1p lin 1 2.46e9 2.46e9 1
setplot noise1
write noise_rf.raw
noise v(ifp,ifn) vrf1p lin 1 20e6 20e6 1
setplot noise2
write noise_if.raw

* IF transimpedance at the sideband and at the IF, RF sources off
alter vrf1p ac=0
alter vrf1n ac=0
alter iif ac=1
ac lin 1 2.46e9 2.46e9
write ac_rf.raw v(ifp) v(ifn)
ac lin 1 20e6 20e6
write ac_if.raw v(ifp) v(ifn)
.endc
.end
