* hodmix mgtr: the two-tone run with the auxiliary transistors biased, then with their gates at vss

.include benches/twotone.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_on.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)

alterparam aux=0
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_off.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)
.endc
.end
