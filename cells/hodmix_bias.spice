* hodmix_bias: loop-free bias generator fed by ibias

.subckt hodmix_bias vdd vss ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl

* reference and NMOS sinks
* L = 2 keeps the fold sink's ratio within a few % while vbp, its drain, moves
* from 0.28 V (ss, cold) to 0.81 V (ff, hot). At L = 4 the 14 pF of gate on
* ibias still drifted 50 ns after the kick of the LO start.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* fold replica sink, 11.5625 x 1.015 of the reference: 1.85 mA x 4/32 over
* 20 uA, plus 1.5 % for its V_DS at typical being below the reference's
xsink_fold vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=140.85 l=2 nf=23
+ ad=21.3112 as=21.3112 pd=153.934 ps=153.934
* cascode bias sink, ratio 4
* At ss it runs out of V_DS, and vbc bottoms out near 0.12 V.
xsink_casc vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9

* fold source replica
* 4 of the source's 32 fingers (1:8) under 1/8 of its cascode, so the source and
* its replica see one V_SD
xfold_src fold_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfold_casc vbp vbc fold_mid vdd sky130_fd_pr__pfet_01v8 w=12.5 l=0.15 nf=1
+ ad=3.625 as=3.625 pd=25.58 ps=25.58

* cascode bias
* vbc = vdd - I R - V_SG of a short pfet, which follows the cascode's threshold
* and body effect. I R (0.51 V at typical) puts the source's V_SD near
* V_dsat + 0.1 V. The resistor length sets that margin.
* The branch runs 78 uA through 6.5 kohm, so vbc recovers within 20 ns from
* the kick that the cascodes give it when the LO starts.
xcasc_res vdd casc_top vss sky130_fd_pr__res_high_po w=2.85 l=55.8
xcasc_diode vbc vbc casc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* PMOS feeds, gates on vbp
* Their cascodes run below the fold cascode's density, so each feed's V_SD is
* at or above the replica's.

* MT replica, one 2 um finger of the MT (1:10)
* The feed width sets the MT density. 14.05 um gives 84 uA, 5 % above 80 uA,
* because the diode's V_DS near 0.9 V against the MT's 0.8 V costs that much.
xmain_src main_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14.05 l=0.5 nf=2
+ ad=2.0372 as=4.0745 pd=14.63 ps=29.26
xmain_casc vbm vbc main_mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xmain_diode vbm vbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* bleed replica, one 10 um finger of the sink (1:6)
* The feed width sets the sink current. 8.97 um gives 53.5 uA, a little
* above 50 uA, because the diode's V_DS near 0.78 V sits well above the
* sink's 0.35 V.
xbleed_src bleed_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.97 l=0.5 nf=1
+ ad=2.6013 as=2.6013 pd=18.52 ps=18.52
xbleed_casc vbn vbc bleed_mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* AT replica feed, 55 uA
* Four times what the level needs, so vba and the AT gates behind it settle
* in a few ns after the LO starts.
* aux_en switches the feed's gate rather than its current path, so no switch
* drop enters the ratio. Low aux_en lifts the gate to vdd.
xaux_src aux_mid aux_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.88 l=0.5 nf=2
+ ad=1.1426 as=2.2852 pd=8.46 ps=16.92
xaux_casc vba vbc aux_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xaux_gate_pass aux_gate aux_en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xaux_gate_lift aux_gate aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* AT replica, 2 um fingers at the AT's L
* 140 fingers at 55 uA, with the string lifting the source by 3 units at
* code 100, put the AT (23 fingers, drain near 0.8 V) at 25 uA, the
* 0.55 uA/um that make size picks at typical. To move that density, change the
* finger count here. The feed current and the unit resistor set the code step.
xaux_diode vba vba shift_top vss sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=140
+ ad=40.6 as=41.18 pd=320.6 ps=325.18

* shift string, 195 ohm units, 1 + 2 + 4, about 10 mV a step
* A high bit shorts its segment, so each code step lowers vba by one unit.
* Switch widths halve as segments double, so the steps stay equal.
xunit0a shift_top shift_a vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit1a shift_a shift_1 vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit1b shift_1 shift_b vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit2a shift_b shift_2 vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit2b shift_2 shift_3 vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit2c shift_3 shift_4 vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xunit2d shift_4 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.15
xshort0 shift_top shift0 shift_a vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 as=5.8 pd=34.32 ps=42.9
xshort1 shift_a shift1 shift_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 as=3.48 pd=17.16 ps=25.74
xshort2 shift_b shift2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* aux_en low: vba to vss
xaux_inv_p aux_off aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xaux_inv_n aux_off aux_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xaux_clamp vba aux_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gate bias
* A switch replica (5 um finger, bulk vdd) hangs from a 0.70 vdd divider, and
* a resistor to vss, not ibias, sets its current. vbl then tracks the switch's
* V_SG and rises 0.5 V per volt of vdd, near the 0.35 V per volt that half the
* LO swing less the switch's body effect asks for. A PTAT current through a
* resistor from vdd would give 1 V per volt and miss ss hot and ff cold.
* The branch runs near 130 uA, because the switch gates pump charge into vbl
* when the LO starts: at 13 uA vbl took over 100 ns to come back.
xlo_top vdd lo_src vss sky130_fd_pr__res_high_po w=5.73 l=86.87
xlo_bottom lo_src vss vss sky130_fd_pr__res_high_po w=5.73 l=204.5
xlo_diode vbl vbl lo_src vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xlo_load vbl vss vss sky130_fd_pr__res_high_po w=5.73 l=351.5

* decoupling
xdec_vbm0 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm1 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm2 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm3 vbm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* vba, vbc and vbl carry common-mode noise only, so small caps serve and
* keep them fast
xdec_vba vba vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec_vbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends hodmix_bias
