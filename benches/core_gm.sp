* hodmix_core alone: differential RF-to-IF transconductance at 2.44 GHz, LO static

* bias as hodmix_bias sets it at this corner (corner parameters), IF at its common mode
vdd vdd 0 {vdd}
vbm vbm 0 {vbm}
vba vba 0 {vba}
vbp vbp 0 {vbp}
vbc vbc 0 {vbc}
vifp ifp 0 0.25
vifn ifn 0 0.25

* LO held: gate_p at vss turns sw_pp and sw_nn on, gate_n at vdd turns the others off
vblp vblp 0 0
vbln vbln 0 {vdd}
vlop lo_p 0 0
vlon lo_n 0 0

* both RF inputs driven in antiphase, 1 V differential
vrfp rfp 0 dc 0 ac 0.5
vrfn rfn 0 dc 0 ac 0.5 180

xcore vdd 0 rfp rfn lo_p lo_n ifp ifn vbm vba vbp vbc vblp vbln hodmix_core

.control
set num_threads=1
op
let fold_v = (v(xcore.fold_p) + v(xcore.fold_n)) / 2
let switch_ma = 1e3 * (i(vifp) + i(vifn)) / 2
echo "fold_v = $&fold_v"
echo "switch_ma = $&switch_ma"

ac lin 1 2.44e9 2.44e9
let gm_ms = 1e3 * mag(i(vifp) - i(vifn)) / mag(v(rfp) - v(rfn))
echo "gm_ms = $&gm_ms"
.endc
.end
