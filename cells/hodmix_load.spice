* hodmix_load: IF loads and bleed sinks

.subckt hodmix_load ifp ifn vbn vss

* 500 ohm: R_L carries 0.7 mA, so the IF common mode sits near 0.35 V
xrl_p ifp vss vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xrl_n ifn vss vss sky130_fd_pr__res_high_po w=5.73 l=7.5

* 0.3 pF, pole near 127 MHz with the 2 pF output load and wiring
xcl_p ifp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcl_n ifn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bleed sinks, 0.3 mA each
* The sink's output conductance is curved near V_DS(sat) and sets IM3 at the
* IF. At 0.5 mA and 0.25 V it held the mixer near 0 dBm, so we run it at
* 0.3 mA and let the common mode rise to 0.35 V.
xbl_p ifp vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32
xbl_n ifn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6
+ ad=8.7 as=11.6 pd=61.74 ps=82.32

* wire-load estimates, to be removed when the load is drawn
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f

.ends hodmix_load
