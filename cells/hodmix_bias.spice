* hodmix_bias: loop-free bias generator fed by ibias

.subckt hodmix_bias vdd vss ibias shift2 shift1 shift0 aux_en vbm vba vbp vbc vbn vbl

* reference and NMOS sinks
* L = 2 keeps the sink ratios within a few % while vbp moves from 0.28 V (ss,
* cold) to 0.81 V (ff, hot). At L = 4 the gate on ibias was too slow to settle.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
* 116 uA, 2 % up for its lower V_DS
xsink_fold vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=70.86 l=2 nf=12
+ ad=10.27 as=11.99 pd=74.34 ps=86.73
* cascode bias sink, ratio 4
xsink_casc vbc ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9

* fold source replica, 4 of the source's 56 fingers under 1/14 of its cascode
* Its offset scales I_fold and every feed alike, so it moves I_sw by a
* fraction of I_sw only.
xfold_src fold_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
xfold_casc vbp vbc fold_mid vdd sky130_fd_pr__pfet_01v8 w=8.57 l=0.15 nf=1
+ ad=2.485 as=2.485 pd=17.72 ps=17.72

* cascode bias
* vbc = vdd - V_SG of one short pfet at 5 times the cascode's density: its
* extra overdrive, less the cascode's body effect, is the fold source's V_SD,
* and it follows the source's V_dsat across process.
xcasc_diode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1
+ ad=0.377 as=0.377 pd=3.18 ps=3.18

* PMOS feeds, gates on vbp, cascodes below the fold cascode's density

* MT replica, 2 of the MT's 4 fingers
* Its threshold offset moves I_MT on both sides at once, so it adds to
* sigma(I_sw) in proportion to I_MT.
* The feed runs 5 % above 2 x 80 uA for the diode's higher V_DS.
xmain_src main_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56.2 l=0.5 nf=8
+ ad=8.149 as=10.19 pd=58.52 ps=73.15
xmain_casc vbm vbc main_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
xmain_diode vbm vbm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16

* bleed replica, one 10 um finger of the sink (1:14)
* 53.5 uA, above 50 uA for the diode's V_DS near 0.78 V against the sink's 0.35 V
xbleed_src bleed_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=17.94 l=0.5 nf=2
+ ad=2.601 as=5.203 pd=18.52 ps=37.04
xbleed_casc vbn vbc bleed_mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xbleed_diode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* AT replica feed, 26 uA
* aux_en switches the gates of both replica feeds, not their current paths,
* so no switch drop enters the ratios.
xaux_src aux_mid aux_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7.88 l=0.5 nf=2
+ ad=1.143 as=2.285 pd=8.46 ps=16.92
xaux_casc at_rep vbc aux_mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xaux_gate_pass aux_gate aux_en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xaux_gate_lift aux_gate aux_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* AT replica, 2 um fingers at the AT's L, 0.16 uA/um at tt
* 93 fingers put code 100 at vba = 0.612 V at tt.
xaux_diode at_rep at_rep shift_top vss sky130_fd_pr__nfet_01v8 w=186 l=0.15 nf=93
+ ad=27.26 as=27.26 pd=215.3 ps=215.3

* long-channel replica feed, 22 uA
xlong_src long_mid aux_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.5 nf=2
+ ad=0.9135 as=1.827 pd=6.88 ps=13.76
xlong_casc long_rep vbc long_mid vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* long-channel replica, L = 1, 0.23 uA/um at tt
* Its V_GS moves less than the short AT's over process and falls more slowly
* with temperature, so half of it in vba lifts the fast and hot corners.
xlong_diode long_rep long_rep shift_top vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40
+ ad=11.6 as=12.18 pd=91.6 ps=96.18

* blend, 3 kohm each, so vba is the mean of the two replicas
* vba sees the two AT gate networks (about 4 pF) through the blend, so the
* resistors are kept low for a time constant near 15 ns.
xblend_at at_rep vba vss sky130_fd_pr__res_high_po w=1.41 l=13
xblend_long long_rep vba vss sky130_fd_pr__res_high_po w=1.41 l=13

* shift string under both replicas, 1 + 2 + 4 units, 10.8 mV a step at tt
* Both sources ride on the string, so the code moves the two replicas alike
* and the current between them does not change with the code.
* A high bit shorts its segment, so each code step lowers vba by one unit.
xunit0a shift_top shift_a vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit1a shift_a shift_1 vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit1b shift_1 shift_b vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit2a shift_b shift_2 vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit2b shift_2 shift_3 vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit2c shift_3 shift_4 vss sky130_fd_pr__res_high_po w=5.73 l=2.44
xunit2d shift_4 vss vss sky130_fd_pr__res_high_po w=5.73 l=2.44
* widths halve as segments double, so the steps stay equal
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
* vbl = (vdd - I R_top - V_SG) R_load / (R_load + R_top), a switch replica
* under R_top with a PTAT sink of ratio 3. The PTAT drop on R_top cancels the
* replica's fall of V_SG with temperature, so the fold node stays near 0.9 V.
* R_top and R_load set vbl to 0.34 V at tt and 0.18 to 0.53 V over the corners.
* R_top 110 um long: vbl 27 mV lower at tt than at 102 um brings the fold cascode margin
* at ss_cold from 0.146 to 0.159 V for 0.15 dB of MGTR step.
xlo_top vdd lo_src vss sky130_fd_pr__res_high_po w=5.73 l=110
xlo_sink lo_src ibias vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32
xlo_diode vbl vbl lo_src vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=52.9 ps=63.48
xlo_load vbl vss vss sky130_fd_pr__res_high_po w=5.73 l=145

* decoupling
xdec_vbm0 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm1 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm2 vbm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbm3 vbm vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* common-mode nodes, kept small so they stay fast
xdec_vba vba vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_vbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec_vbc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xdec_vbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdec_vbl vbl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends hodmix_bias
