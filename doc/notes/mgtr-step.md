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
and the bias block's 1.1 mW are the places to find it), and the stage's own
step must reach 6 dB.

## What holds the quad side near +10 dBm

The switches themselves. `split_switch` drives hodmix_quad from ideal fold
currents (1 mA DC and two RF tones), with an ideal LO into the quad's own
coupling and an ideal IF load, so the four PMOS switches are the only
nonlinear parts. At tt (make split, schematic) it gives:

| Case | IIP3 (dBm, relative) |
|---|---|
| 2.44 GHz LO, 1 mA a side | +10.8 |
| 1 GHz LO | +14.5 |
| 200 fF more on each fold node | +9.1 |
| 1.5 mA a side | +13.2 |

The tone level of this bench is a stand-in, so only the differences count.
The IM3 falls as the frequency falls and grows with the fold capacitance, so
it is the switching pair's capacitive mechanism: during each crossover the
fold node's capacitance takes a share of the RF current that depends on the
signal-dependent source voltage of the switches, and that share is steered
to the IF with the wrong sign. More switch current shortens the crossover
and helps, as the review's I_sw sweep found. Scratch runs with every other
part of the quad side made ideal in turn (gate drive, fold source, bleed sink,
R_L) moved the quad side by less than 1 dB each, the bleed sink most
(+9.4 dBm with all of them ideal against +8.6 dBm with all real), and the LO
edge rate (20, 50 and 100 ps at the gates) moved it by 0.2 dB.

## Why the stage's optimum moves inside the mixer

The fold node is not a voltage source. `split_drain` runs the two-tone of
hodmix_gm alone with vba forced, its drains held at 0.8 V, held through
150 ohm (about 1/g_m of the on switch at 1 mA), or held with a copy of the
crossover ripple (0.22 V pulses at twice the LO). At tt (make split,
schematic):

| vba (V) | Drains held (dBm) | Through 150 ohm (dBm) | Rippled (dBm) |
|---|---|---|---|
| 0.565 | +13.1 | +9.1 | +13.8 |
| 0.585 | +19.0 | +11.0 | +16.9 |
| 0.605 | +11.0 | +14.8 | +10.6 |
| 0.625 | +8.3 | +17.2 | +8.0 |

The ripple leaves the optimum where it is. The 150 ohm termination moves it
by 40 mV or more, because the RF voltage on the drains (about as large as
the gate swing) brings in the drain-voltage terms of the MT and AT currents,
which the G_m'' fit of `make size` leaves out. The whole mixer agrees: with
vba forced (scratch runs at tt) it read +5.0, +5.4, +5.8, +6.2, +6.4 and
+6.1 dBm at 0.545 to 0.645 V in 20 mV steps, best near 0.625 V and much
flatter than the stage alone, because the quad side adds its own IM3 almost
in phase.

## Attempts 4 to 6

| Attempt | Change | AT on (dBm) | AT off (dBm) | Step (dB) | Kept |
|---|---|---|---|---|---|
| 4 | AT replica resized so that code 100 sits at the stage's two-tone optimum (vba 0.608 V at tt) | +6.40 | +4.05 | +2.35 | yes |
| 5 | I_sw 1.5 mA a side: fold source 403 um, cascode 126 um, bleed sinks 120 um at 0.6 mA, IF common mode 0.45 V | +8.20 (+8.71 at vba 0.625 to 0.645 V) | +4.68 | +3.5 (+4.0) | no, 13.2 mW |
| 6 | switches in triode (vbl at vss) | +6.05 | +5.14 | +0.9 | no, gain 3.4 dB at tt, 0.98 dB at ff_cold |

Attempt 4 is the mgtr bench (`signoff sim`, schematic, tt) of the circuit in
this checkout, which also holds the later bias generators and LO buffer
(fold-cascode-headroom.md, device-voltages.md). `make size` now checks its pick with a two-tone of the stage
on the core's fold node (fold source, on switch and the fold capacitance).
That optimum lies 3 mV from the G_m'' pick and gains 0.2 dB there, so the fit
was not what held the stage's step down.

Attempts 5 and 6 were scratch copies of the mix and mgtr decks at tt on the
schematic, run with `signoff sim`, and were not kept. In attempt 5 the quad
side with a linear transconductor (split_quad copy) rose from +8.6 to
+9.3 dBm, far less than the +12.8 dBm that the review found with ideal fold
sources and sinks, because the wider fold source, cascode and sinks add their
own capacitance to the fold and IF nodes. The mixer drew about 13.2 mW,
over the 12 mW limit. In attempt 6 the quad side alone reached +12.7 dBm
(+14.8 dBm at 1.2 mA), but the triode switches no longer isolate the fold
node from the IF, so the AT-off level rose with the AT-on level and the step
fell to 0.9 dB; without the bleed sinks and at 1.5 mA it read +7.55 against
+5.98 dBm, and with an NMOS cascode between the stage and the fold node +7.3
against +5.1 dBm. Series resistance of 300 and 1000 ohm in the AT gate
coupling made the IIP3 worse (+4.3 and +3.7 dBm).

## Analysis

The whole mixer's IM3 is the sum of the stage's and the quad side's, added
nearly in phase (a phasor fit of the vba scan above puts the quad side in
situ at +5.7 to +7 dBm). With the MT alone at +6.7 dBm and the stage at its
in-situ best near +16 dBm, a 6 dB step needs the quad side at about +15 dBm
in situ. The quad's IM3 follows (i_RF / I_sw) squared, so that needs close to
2 mA a side at today's RF current. Attempt 5 shows that 1.5 mA already costs
1.2 mW over the limit and that the devices needed to carry it bring back
capacitance on the fold node, which is what the switches' IM3 depends on.
Less RF current a switch at the same gain needs a larger load, which the
IF common mode and the 1.62 V supply do not allow. The row therefore stays
pending with its best figure of 2.35 dB.
