* hodmix_gm: MGTR transconductor, tail-less pseudo-differential pair

.subckt hodmix_gm rfp rfn fold_p fold_n vbm vba vss

* DC block, 3 x 1.8 pF, so 12 ohm at 2.44 GHz against the 50 ohm match
xcdc_p1 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_p2 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_p3 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n1 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n2 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n3 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* L-match shunt of 0.55 pF, which with the MT and AT input and the series Lm sets the step-up
xcsh_p gp vss sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4
xcsh_n gn vss sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4

* termination of 2 x 226 ohm, about 100 ohm with the AT bias resistor in parallel at RF
xrt_p1 gp vbm vss sky130_fd_pr__res_high_po w=5.73 l=2.7
xrt_p2 gp vbm vss sky130_fd_pr__res_high_po w=5.73 l=2.7
xrt_n1 gn vbm vss sky130_fd_pr__res_high_po w=5.73 l=2.7
xrt_n2 gn vbm vss sky130_fd_pr__res_high_po w=5.73 l=2.7

* MT at 0.8 mA and V_GS near 0.90 V, on its negative g_m'' peak (g_m 5.8 mS)
xmt_p fold_p gp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48
xmt_n fold_n gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10
+ ad=2.9 as=3.48 pd=22.9 ps=27.48

* AT of 23 fingers at 0.55 uA/um, 0.30 V below the MT gate, picked by make size at 2.44 GHz
xat_p fold_p ga_p vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=23
+ ad=6.96 as=6.96 pd=54.96 ps=54.96
xat_n fold_n ga_n vss vss sky130_fd_pr__nfet_01v8 w=46 l=0.15 nf=23
+ ad=6.96 as=6.96 pd=54.96 ps=54.96

* AT gate coupling of 1.8 pF, about 33 x the AT gate, so ga follows gp to 97 %
* A larger cap made vba settle slower than the two-tone window allows.
xcc_p gp ga_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_n gn ga_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AT gate bias, 810 ohm with 1.9 pF for 1.5 ns
xrb_p ga_p vba vss sky130_fd_pr__res_high_po w=1.41 l=2.3
xrb_n ga_n vba vss sky130_fd_pr__res_high_po w=1.41 l=2.3

.ends hodmix_gm
