* hodmix_load: IF loads and bleed sinks

.subckt hodmix_load ifp ifn vbn vss

* 600 ohm, the most that keeps the IF pole above 100 MHz at ss_hot
xrl_p ifp vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9
xrl_n ifn vss vss sky130_fd_pr__res_high_po w=5.73 l=9.9

* 0.13 pF, kept small for the pole
xcl_p ifp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcl_n ifn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* bleed sinks, 0.71 mA each, so R_L carries the other 0.58 mA
* The sink's output conductance is curved near V_DS(sat) and sets IM3 at the
* IF. At 0.25 V it held the mixer near 0 dBm, so the common mode is held
* near 0.35 V at tt.
xbl_p ifp vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14
+ ad=20.3 as=23.2 pd=144.1 ps=164.6
xbl_n ifn vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=14
+ ad=20.3 as=23.2 pd=144.1 ps=164.6

* wire-load estimates, to be removed when the load is drawn
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f

.ends hodmix_load
