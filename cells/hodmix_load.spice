* hodmix_load: IF loads and bleed sinks

.subckt hodmix_load ifp ifn vbn vss

* 500 ohm: R_L carries 0.5 mA, so the IF common mode sits near 0.25 V
xrl_p ifp vss vss sky130_fd_pr__res_high_po w=5.73 l=7.5
xrl_n ifn vss vss sky130_fd_pr__res_high_po w=5.73 l=7.5

* 0.3 pF, pole near 127 MHz with the 2 pF output load and wiring
xcl_p ifp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcl_n ifn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* bleed sinks, 0.5 mA each at V_DS 0.25 V
* long and wide, so V_DS(sat) stays under 0.15 V at gm/Id near 9.5
xbl_p ifp vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48
xbl_n ifn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10
+ ad=14.5 as=17.4 pd=102.9 ps=123.48

* wire-load estimates, to be removed when the load is drawn
cw_ifp ifp vss 20f
cw_ifn ifn vss 20f

.ends hodmix_load
