* hodmix iip3: two tones at 2.46 and 2.47 GHz, -30 dBm each, two coherent 100 ns windows

.include benches/twotone.spice
.save @m.xdut.xcore.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xquad.xsw_np.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xcore.xquad.xsw_nn.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 200 ns settling, windows at 200 and 300 ns, one spare ns ahead of the first
tran 5p 400n 199n
let vdiff = v(ifp) - v(ifn)
wrdata iip3.txt vdiff v(xdut.vbm) v(xdut.vba) v(xdut.xcore.fold_p) v(xdut.xcore.fold_n)

* switch current of each side, averaged over the second window
linearize @m.xdut.xcore.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xquad.xsw_np.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xquad.xsw_nn.msky130_fd_pr__pfet_01v8[id]
let first = 20200
let last = length(time) - 2
let isw_p_ma = 1e3 * abs(mean(@m.xdut.xcore.xquad.xsw_pp.msky130_fd_pr__pfet_01v8[id][first,last] + @m.xdut.xcore.xquad.xsw_pn.msky130_fd_pr__pfet_01v8[id][first,last]))
let isw_n_ma = 1e3 * abs(mean(@m.xdut.xcore.xquad.xsw_np.msky130_fd_pr__pfet_01v8[id][first,last] + @m.xdut.xcore.xquad.xsw_nn.msky130_fd_pr__pfet_01v8[id][first,last]))
echo "isw_p_ma = $&isw_p_ma"
echo "isw_n_ma = $&isw_n_ma"
.endc
.end
