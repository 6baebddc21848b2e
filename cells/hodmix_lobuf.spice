* Hodmix LO buffer

.subckt hodmix_lobuf vdd vss lop lon lo_p lo_n

* lop chain
xn1_p mid_p lop_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half of stage 2, for a fast mid edge
xp1_p mid_p lop_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 3x n, duty near 50 % at tt
xn2_p lo_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54 $ fast switch-gate edges: each 30 % of drive moved the MGTR step by about 1 dB
xp2_p lo_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 nf=8 ad=4.988 as=6.235 pd=36.72 ps=45.9 $ rise matches the fall

* lon chain, a copy of the lop chain
xn1_n mid_n lon_g vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xp1_n mid_n lon_g vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74
xn2_n lo_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54
xp2_n lo_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=34.4 l=0.15 nf=8 ad=4.988 as=6.235 pd=36.72 ps=45.9

* gate resistors, 270 ohm
xrg_p lop lop_g vss sky130_fd_pr__res_high_po w=5.73 l=3
xrg_n lon lon_g vss sky130_fd_pr__res_high_po w=5.73 l=3

* stage-2 neutralisation, 12 fF each
* The stage-2 gate-drain capacitance kicks an output up to 80 mV past its rail
* (ff, 1.98 V, -40 C) before the device that holds it can take the charge
* away. The other chain's stage-1 output moves the opposite way at that
* moment, so these MIMs take most of the kick back. Neither touches a pin.
xcx_p lo_p mid_n sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xcx_n lo_n mid_p sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

* 10 kohm across each complementary pair
* The standing current holds the stage-1 outputs 40 to 70 mV and the outputs
* 15 to 25 mV inside the rails (ff, 1.98 V, -40 C), so the LO edge's 90 mV kick
* through the stage-1 gate-drain capacitance and what is left of the stage-2
* kick stay inside them. This replaces the MIMs from the stage-1 outputs to
* the opposite pins, which gave the pins a negative real part. It costs 0.2 mW
* at tt with the LO running and 0.35 mA with the LO stopped.
xrm mid_p mid_n vss sky130_fd_pr__res_high_po w=0.69 l=20.3
xro lo_p lo_n vss sky130_fd_pr__res_high_po w=0.69 l=20.3

* wire-load estimates, to be removed when the block is drawn
cw_mid_p mid_p vss 2f
cw_mid_n mid_n vss 2f

.ends hodmix_lobuf
