* Hodmix LO buffer

.subckt hodmix_lobuf vdd vss lop lon lo_p lo_n

* lop chain
xn1_p mid_p lop vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ mid_p falls in 37 ps, so stage 2 turns on hard
xp1_p mid_p lop vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 3x n, matches stage 2 so duty stays at 50 %
xn2_p lo_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 $ 10-90 % fall under 50 ps into the quad gate
xp2_p lo_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 nf=8 ad=4.988 as=6.235 pd=36.72 ps=45.9 $ 10-90 % rise under 50 ps, equal to the fall

* lon chain, a copy of the lop chain
xn1_n mid_n lon vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1_n mid_n lon vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xn2_n lo_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
xp2_n lo_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 nf=8 ad=4.988 as=6.235 pd=36.72 ps=45.9

* Stage 1 is half the width of stage 2, not the usual third or quarter.
* Its gate charge comes from the LO source and not from vdd, and the
* sharper mid_p lets a smaller stage 2 make the edge. A taper of 3.5
* needs about 0.13 mW more for the same 50 ps.

* wire-load estimates, to be removed when the block is drawn
cw_mid_p mid_p vss 2f
cw_mid_n mid_n vss 2f

.ends hodmix_lobuf
