* hodmix if_pole: pole of the IF load with the switches held static

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=0 a_rf2=0 ac_rf=0 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice

* hodmix wired by hand, as in the noise bench: lo_p gates to vss and lo_n
* gates to vdd, so each IF output sees one fold node through one on switch,
* as it does for most of an LO period
xcore vdd 0 rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc 0 vdd hodmix_core
xload ifp ifn vbn 0 hodmix_load
xbias vdd 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias
xlobuf vdd 0 lop lon lo_p lo_n hodmix_lobuf

* differential test current, 0.5 A into ifp and out of ifn
iprobe_p 0 ifp dc 0 ac 0.5
iprobe_n ifn 0 dc 0 ac 0.5

.control
set num_threads=1
ac dec 40 1e6 1e9

* half the differential impedance, its 1 MHz value, and where it falls 3 dB
let zhalf = mag(v(ifp) - v(ifn))
let zlow = zhalf[0]
meas ac if_pole_hz when zhalf=zlow/sqrt(2) fall=1
let if_pole_mhz = if_pole_hz / 1e6
let if_load_ohm = zlow
echo "if_pole_mhz = $&if_pole_mhz"
echo "if_load_ohm = $&if_load_ohm"
.endc
.end
