* hodmix s11_sweep: input match from 2.30 to 2.60 GHz at the operating point, LO stopped

.param f_lo=2.44e9 f_rf1=2.46e9 f_rf2=2.47e9 a_rf1=0 a_rf2=0 ac_rf=0.5 aux=1
.include benches/fixture.spice
.include cells/hodmix_core.spice
.include cells/hodmix.spice

xdut vdd 0 rfp rfn lop lon ifp ifn ibias shift2 shift1 shift0 aux_en hodmix

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 10 MHz steps, so 2.40 and 2.48 GHz are points of the sweep
ac lin 31 2.30e9 2.60e9

* both sources at 0.5 V in antiphase: 1 V open circuit across 100 ohm
let reflection = 2 * (v(portp) - v(portn)) / 1.0 - 1
let s11_db = 20 * log10(mag(reflection))
wrdata s11_sweep.txt s11_db
let s11_band_max_db = vecmax(s11_db[10,18])
let s11_sweep_max_db = vecmax(s11_db)
echo "s11_band_max_db = $&s11_band_max_db"
echo "s11_sweep_max_db = $&s11_sweep_max_db"
.endc
.end
