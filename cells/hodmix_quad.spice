* hodmix_quad: folded PMOS switching quad

.subckt hodmix_quad vdd vss fold_p fold_n lo_p lo_n ifp ifn vblp vbln

* switches, 1 mA each side at gm/Id near 6.6 (gm 6.7 mS)
xsw_pp ifp gate_p fold_p vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14
+ ad=10.15 as=11.6 pd=74.06 ps=84.64
xsw_pn ifn gate_n fold_p vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14
+ ad=10.15 as=11.6 pd=74.06 ps=84.64
xsw_np ifp gate_n fold_n vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14
+ ad=10.15 as=11.6 pd=74.06 ps=84.64
xsw_nn ifn gate_p fold_n vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14
+ ad=10.15 as=11.6 pd=74.06 ps=84.64

* LO coupling, about 1 pF against 2 x 90 fF of gate
* so each gate is an RF ground at the fold node's frequency
xcc_p lo_p gate_p sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
xcc_n lo_n gate_n sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* gate bias returns, 1.5 kohm x 1.2 pF = 1.8 ns, settled well inside 20 ns
xrb_p gate_p vblp vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xrb_n gate_n vbln vss sky130_fd_pr__res_high_po w=1.41 l=5.3

* wire-load estimates, to be removed when the quad is drawn
cw_fold_p fold_p vss 30f
cw_fold_n fold_n vss 30f
cw_gate_p gate_p vss 10f
cw_gate_n gate_n vss 10f
cw_lo_p lo_p vss 20f
cw_lo_n lo_n vss 20f

.ends hodmix_quad
