Hodmix bias generator into its real loads

* typical models; other corners swap this line for the corner's model includes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/hodmix_bias.spice
.include ../cells/hodmix_fold.spice
.include ../cells/hodmix_gm.spice
.include ../cells/hodmix_load.spice
.param vdd=1.8

* supplies, the bias block on its own source
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
.param ibias_scale=1
bref vdd_bias ibias I=ibias_scale*20u*(temper+273.15)/300.15

* default code 100, aux transistors on
vshift2 shift2 0 {vdd}
vshift1 shift1 0 0
vshift0 shift0 0 0
vaux_en aux_en 0 {vdd}

xbias vdd_bias 0 ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl hodmix_bias

* transconductor with its RF inputs grounded, drains held at 0.8 V
xgm 0 0 gm_p gm_n vbm vba 0 hodmix_gm
vgm_p gm_p 0 0.8
vgm_n gm_n 0 0.8

* fold sources, fold nodes held at 0.8 V
xfold vdd fold_p fold_n vbp vbc src_p src_n hodmix_fold
vfold_p fold_p 0 0.8
vfold_n fold_n 0 0.8

* IF loads and bleed sinks, IF held at 0.35 V
xload if_p if_n vbn 0 hodmix_load
vif_p if_p 0 0.35
vif_n if_n 0 0.35

* quad switch gates, 3 kohm each
xgate_bias_pp vbl gate_pp 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xgate_bias_pn vbl gate_pn 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xgate_bias_np vbl gate_np 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
xgate_bias_nn vbl gate_nn 0 sky130_fd_pr__res_high_po w=1.41 l=11.8
cgate_pp gate_pp 0 0.1p
cgate_pn gate_pn 0 0.1p
cgate_np gate_np 0 0.1p
cgate_nn gate_nn 0 0.1p

.save v(vdd) v(vbm) v(vba) v(vbp) v(vbc) v(vbn) v(vbl) v(fold_p) v(src_p)
.save i(vbias_supply) i(vfold_p) i(vfold_n)
.save @m.xgm.xmt_p.msky130_fd_pr__nfet_01v8[id] @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id]
.save @m.xgm.xmt_n.msky130_fd_pr__nfet_01v8[id] @m.xgm.xat_n.msky130_fd_pr__nfet_01v8[id]
.save @m.xload.xbl_p.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] @m.xbias.xsink_fold.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmain_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xbleed_diode.msky130_fd_pr__nfet_01v8[id] @m.xbias.xaux_diode.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xlo_diode.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
op

* outputs at code 100
let vbm = v(vbm)
let vba = v(vba)
let vbp = v(vbp)
let vbc = v(vbc)
let vbn = v(vbn)
let vbl = v(vbl)
print vbm vba vbp vbc vbn vbl

* load currents, per side
let i_mt = @m.xgm.xmt_p.msky130_fd_pr__nfet_01v8[id]
let i_at = @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id]
let i_fold = i(vfold_p)
let i_bleed = @m.xload.xbl_p.msky130_fd_pr__nfet_01v8[id]
let i_switch = i_fold - i_mt - i_at
let i_switch_n = i(vfold_n) - @m.xgm.xmt_n.msky130_fd_pr__nfet_01v8[id] - @m.xgm.xat_n.msky130_fd_pr__nfet_01v8[id]
print i_mt i_at i_fold i_bleed i_switch i_switch_n

* branch currents of the block; the vbl branch is what the others leave of the supply
let branch_ref = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id]
let branch_fold = @m.xbias.xsink_fold.msky130_fd_pr__nfet_01v8[id]
let branch_casc = @m.xbias.xsink_casc.msky130_fd_pr__nfet_01v8[id]
let branch_main = @m.xbias.xmain_diode.msky130_fd_pr__nfet_01v8[id]
let branch_bleed = @m.xbias.xbleed_diode.msky130_fd_pr__nfet_01v8[id]
let branch_aux = @m.xbias.xaux_diode.msky130_fd_pr__nfet_01v8[id]
let branch_lo = -i(vbias_supply) - branch_ref - branch_fold - branch_casc - branch_main - branch_bleed - branch_aux
print branch_ref branch_fold branch_casc branch_main branch_bleed branch_aux branch_lo

* fold headroom at a fold node of 0.8 V
* fold_limit is the highest fold level that keeps 0.15 V of cascode margin
let vsd_fold = v(vdd) - v(src_p)
let vdsat_fold = @m.xfold.xsrc_p.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_casc = @m.xfold.xcas_p.msky130_fd_pr__pfet_01v8[vdsat]
let casc_margin = v(src_p) - v(fold_p) - vdsat_casc
let fold_limit = v(src_p) - vdsat_casc - 0.15
print vsd_fold vdsat_fold casc_margin fold_limit

* own supply, ibias included
let i_supply = -i(vbias_supply)
let p_supply = i_supply * v(vdd)
print i_supply p_supply

* every shift code
let vhigh = v(vdd)
set high = "$&vhigh"
foreach bit2 0 1
  foreach bit1 0 1
    foreach bit0 0 1
      alter vshift2 dc = $bit2 * $high
      alter vshift1 dc = $bit1 * $high
      alter vshift0 dc = $bit0 * $high
      op
      let vba_code_$bit2$bit1$bit0 = v(vba)
      print vba_code_$bit2$bit1$bit0
    end
  end
end

* aux_en low at code 100
alter vshift2 dc = $high
alter vshift1 dc = 0
alter vshift0 dc = 0
alter vaux_en dc = 0
op
let vba_aux_off = v(vba)
let i_at_aux_off = @m.xgm.xat_p.msky130_fd_pr__nfet_01v8[id]
print vba_aux_off i_at_aux_off
.endc

.end
