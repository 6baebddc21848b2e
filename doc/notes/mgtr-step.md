# MGTR step of the whole mixer

The row mgtr_iip3_gain asks that the mixer's IIP3 with the auxiliary
transistors biased exceed the IIP3 with their gates at vss by 6 dB, at
typical on the schematic. The mgtr bench runs the iip3 two-tone twice with
aux_en high and then low. Three attempts are recorded here.

| Attempt | Change | AT on (dBm) | AT off (dBm) | Step (dB) |
|---|---|---|---|---|
| 1 | first merged circuit: 0.5 mA bleed sinks, 0.5 pF LO coupling, AT replica at 0.55 uA/um | +0.09 | +0.54 | -0.46 |
| 2 | bleed sinks at 0.3 mA, 1 pF LO coupling, 1.8 pF AT coupling | +6.23 | +4.11 | +2.12 |
| 3 | shift code swept over all 8 values on circuit 2 | +5.62 to +6.37 | +4.11 | +1.51 to +2.26 (best at 010) |

The split benches (`make split`) explain what is left. At typical, with the
circuit of attempt 2:

| Run | AT on (dBm) | AT off (dBm) |
|---|---|---|
| hodmix_gm alone, drains held at 0.8 V (split_gm) | +10.7 | +6.7 |
| quad, fold and IF side with a linear transconductor (split_quad) | +8.6 | +8.6 |
| whole mixer (mgtr) | +6.2 | +4.1 |

The stage itself steps only 4.0 dB, while `make size` finds a residual
G_m'' 15.7 dB under the MT's own, which would suggest near 8 dB. The
two-tone of the stage also holds the AT's higher-order terms and its gate
coupling, which the fit leaves out. Which of them costs the difference was
not run apart. On top of that the quad and IF side sit at
+8.6 dBm, only 2 dB above the MT-alone stage, so the whole mixer cannot show
more than about 2 dB whatever the AT does. That the step hardly moves over the
code range (attempt 3) confirms that the AT bias is not the limit.

To reach 6 dB the quad and IF side must rise to about +16 dBm, which points
at more switch current within the 12 mW power limit (the LO buffer's 3.7 mW
is the place to find it, since the bias block now needs 1.35 mW for matching,
see bias-power.md), and the stage's own step must reach 6 dB.

`make size` now checks its pick with a two-tone of the stage on the core's
fold node. The optimum lies 3 mV from the G_m'' pick and gains 0.2 dB there,
so the fit was not what held the stage's step down. With code 100 moved to
that optimum the signoff run gives a step of 2.32 dB.
