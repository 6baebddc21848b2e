* hodmix mgtr: the two-tone run with the auxiliary transistors biased, then with their gates at vss

* The specification sets this row on the schematic, so the core's blocks
* come from their own files and not from the extracted hodmix_core.
.include benches/twotone_schematic.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_on.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)

alterparam aux=0
reset
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata iip3_off.txt vdiff v(vbm) v(vba) v(fold_p) v(fold_n)
.endc
.end
