* Hodmix LO buffer

.subckt hodmix_lobuf vdd vss lop lon lo_p lo_n

* lop chain
xn1_p mid_p lop_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ mid_p falls in 37 ps, so stage 2 turns on hard
xp1_p mid_p lop_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 3x n, matches stage 2 so duty stays at 50 %
xn2_p lo_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34 $ 10-90 % fall near 55 ps at tt into the quad gate
xp2_p lo_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=8 ad=3.741 as=4.676 pd=28.12 ps=35.15 $ 10-90 % rise near 60 ps at tt, close to the fall

* lon chain, a copy of the lop chain
xn1_n mid_n lon_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1_n mid_n lon_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xn2_n lo_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=1.218 as=1.827 pd=9.56 ps=14.34
xp2_n lo_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=25.8 l=0.15 nf=8 ad=3.741 as=4.676 pd=28.12 ps=35.15

* Stage 1 is 70 % of stage 2, not the usual third or quarter.
* Its gate charge comes from the LO source and not from vdd, and the
* sharper mid_p lets a smaller stage 2 make the edge. A taper of 3.5
* needs about 0.13 mW more for the same edge. Stage 2 was cut by a quarter
* for the power row: 0.36 mW less at tt for edges near 60 ps
* (doc/notes/device-voltages.md).

* neutralisation
* lop's edge kicks charge into mid_p through stage 1 and lifted it to 2.09 V at
* ff, 1.98 V and -40 C. lon moves against lop, and its cap takes that charge
* back; mid_p and lon swing together, so the cap carries charge only during
* the edges. The 270 ohm gate resistors keep the cap's own kick on the pins
* away from the stage-1 gates. With both, mid_p and every gate of the buffer
* stay within 1.98 V there.
xcn_p mid_p lon sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcn_n mid_n lop sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xrg_p lop lop_g vss sky130_fd_pr__res_high_po w=5.73 l=3
xrg_n lon lon_g vss sky130_fd_pr__res_high_po w=5.73 l=3

* wire-load estimates, to be removed when the block is drawn
cw_mid_p mid_p vss 2f
cw_mid_n mid_n vss 2f

.ends hodmix_lobuf
