* hodmix iip3: two tones at 2.46 and 2.47 GHz, -30 dBm each, two coherent 100 ns windows

.include benches/twotone.spice
.save @r.xdut.xload.xrl_p.rhead[i] @r.xdut.xload.xrl_n.rhead[i]
.save @m.xdut.xload.xbl_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xload.xbl_n.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 100 ns settling, windows at 100 and 200 ns, one spare ns ahead of the first
* The post checks that the bias and fold nodes have settled between the two
* window starts and that the IM3 stands clear of the window difference.
tran 5p 300n 99n
let vdiff = v(ifp) - v(ifn)
wrdata iip3.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)

* switch current, from the load side, averaged over the second window
* The extraction renumbers the switches, so they cannot be probed, but R_L and
* the bleed sink carry all the DC that they put into the IF nodes. Each IF node
* takes half of each side's current over an LO period, so only the mean of
* both sides can be read here.
linearize @r.xdut.xload.xrl_p.rhead[i] @r.xdut.xload.xrl_n.rhead[i] @m.xdut.xload.xbl_p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xload.xbl_n.msky130_fd_pr__nfet_01v8[id]
let first = 20200
let last = length(time) - 2
let load_p = @r.xdut.xload.xrl_p.rhead[i][first,last] + @m.xdut.xload.xbl_p.msky130_fd_pr__nfet_01v8[id][first,last]
let load_n = @r.xdut.xload.xrl_n.rhead[i][first,last] + @m.xdut.xload.xbl_n.msky130_fd_pr__nfet_01v8[id][first,last]
let isw_ma = 1e3 * mean(load_p + load_n) / 2
echo "isw_ma = $&isw_ma"
.endc
.end
