* hodmix tolerance: the iip3 two-tone at the bench's solver settings, then at half the step and a tenth of reltol

.include benches/twotone.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the iip3 bench's run: 100 ns settling, windows at 100 and 200 ns
tran 5p 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_bench.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)

option reltol=1e-5
tran 2.5p 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_tight.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)
.endc
.end
