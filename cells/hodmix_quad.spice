* hodmix_quad: folded PMOS switching quad

.subckt hodmix_quad vdd vss fold_p fold_n lo_p lo_n ifp ifn vblp vbln gate_p gate_n

* switches, 5 um fingers, gm 5.5 mS at 0.9 mA (tt, gates held)
xsw_pp ifp gate_p fold_p vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xsw_pn ifn gate_n fold_p vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xsw_np ifp gate_n fold_n vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xsw_nn ifn gate_p fold_n vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48

* LO coupling, 1 pF: 21 times the 47 fF gate of an on switch at tt, so the gate is
* an RF ground for the fold node.
* The bottom plate (c1) goes on the buffer side, so its substrate capacitance
* loads the buffer and not the gate.
xcc_p gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcc_n gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* gate bias returns, 3 kohm x 1.16 pF = 3.5 ns
* they carry the LO swing, so a smaller value costs buffer power
xrb_p gate_p vblp vss sky130_fd_pr__res_high_po w=1.41 l=11.8
xrb_n gate_n vbln vss sky130_fd_pr__res_high_po w=1.41 l=11.8

.ends hodmix_quad
