* hodmix tolerance: the iip3 two-tone at the bench's solver settings, then at half the step and a tenth of reltol

* The core's blocks come from their schematics. On the extracted core the
* tight run alone takes about 25 CPU minutes, so the solver settings are
* checked on the same circuit before extraction.
.include benches/twotone_schematic.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the iip3 bench's run: 100 ns settling, windows at 100 and 200 ns
tran 5p 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_bench.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)

option reltol=1e-5
tran 2.5p 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_tight.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
.endc
.end
