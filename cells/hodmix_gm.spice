* hodmix_gm: MGTR transconductor, tail-less pseudo-differential pair

.subckt hodmix_gm rfp rfn fold_p fold_n vbm vba vss

* DC block, 3 x 1.8 pF, so 12 ohm at 2.44 GHz against the match
xcdc_p1 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_p2 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_p3 rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n1 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n2 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcdc_n3 rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* L-match shunt, 0.36 pF
* With the series Lm of 8.2 nH it steps the 50 ohm source up to R_t, which
* gives back at the gate the gain that the small transconductor leaves out.
* The drawn gate node adds about 0.4 pF of MIM plate and wiring capacitance
* (extracted), so this MIM is sized against the extraction and the schematic
* alone is matched a little high in frequency.
xcsh_p gp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xcsh_n gn vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* termination, 650 ohm to vbm
xrt_p gp vbm vss sky130_fd_pr__res_high_po w=5.73 l=7.8
xrt_n gn vbm vss sky130_fd_pr__res_high_po w=5.73 l=7.8

* MT at 0.32 mA and V_GS near 0.90 V, on its negative g_m'' peak
* Kept small against the switch current: the quad's IM3 grows as the square
* of the RF current a switch carries, the MT's does not.
xmt_p fold_p gp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74
xmt_n fold_n gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* AT, 9 fingers, in subthreshold at code 100
xat_p fold_p ga_p vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=9
+ ad=2.9 as=2.9 pd=22.9 ps=22.9
xat_n fold_n ga_n vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=9
+ ad=2.9 as=2.9 pd=22.9 ps=22.9

* AT gate coupling of 1.8 pF, about 80 x the AT gate, so ga follows gp
xcc_p gp ga_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc_n gn ga_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* AT gate bias, 3.2 kohm, five times R_t so it barely loads the gate
xrb_p ga_p vba vss sky130_fd_pr__res_high_po w=1.41 l=9.2
xrb_n ga_n vba vss sky130_fd_pr__res_high_po w=1.41 l=9.2

.ends hodmix_gm
