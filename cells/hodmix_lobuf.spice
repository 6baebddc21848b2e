* Hodmix LO buffer

.subckt hodmix_lobuf vdd vss lop lon lo_p lo_n

* lop chain
xn1_p mid_p lop_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half of stage 2; at 0.9x the MGTR step fell about 0.2 dB
xp1_p mid_p lop_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 3x n, duty near 50 % at tt
xn2_p lo_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=11.8 l=0.15 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44 $ fast switch-gate edges; 5 % over 11.2 for slew lost to the standing current
xp2_p lo_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9 $ rise matches the fall

* lon chain, a copy of the lop chain
xn1_n mid_n lon_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1_n mid_n lon_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xn2_n lo_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=11.8 l=0.15 nf=4 ad=1.711 as=2.5665 pd=12.96 ps=19.44
xp2_n lo_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=8 ad=5.22 as=6.525 pd=38.32 ps=47.9

* gate resistors, 270 ohm
xrg_p lop lop_g vss sky130_fd_pr__res_high_po w=5.73 l=3
xrg_n lon lon_g vss sky130_fd_pr__res_high_po w=5.73 l=3

* stage-2 neutralisation, 12 fF each
* The stage-2 gate-drain capacitance kicks an output past its rail before the
* device that holds it can take the charge away. The other chain's stage-1
* output moves the opposite way at that moment, so these MIMs take most of
* the kick back. Neither touches a pin.
xcx_p lo_p mid_n sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xcx_n lo_n mid_p sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

* 5.1 and 3.6 kohm across the complementary pairs
* At ff, 1.98 V and -40 C the standing current holds the high stage-1 output
* 67 mV and the high output 48 mV inside vdd, more than the gate-drain kicks
* lift them. The narrower output swing also keeps the first LO edge, which
* starts from the outputs' rest levels, from lifting a switch gate 1.99 V over
* its drain. A MIM from the other chain's stage-1 gate would cancel the
* stage-1 kick without power, but it gives the LO pins a negative real part.
xrm mid_p mid_n vss sky130_fd_pr__res_high_po w=0.69 l=9.8
xro lo_p lo_n vss sky130_fd_pr__res_high_po w=0.69 l=6.6

* wire-load estimates, to be removed when the block is drawn
cw_mid_p mid_p vss 2f
cw_mid_n mid_n vss 2f

.ends hodmix_lobuf
