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

Attempt 4 is the mgtr bench (`signoff sim`, schematic, tt) of the circuit as
it stood after attempt 4, which also held the later bias generators and LO buffer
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

## Why attempts 1 to 6 fell short

The whole mixer's IM3 is the sum of the stage's and the quad side's, added
nearly in phase (a phasor fit of the vba scan above puts the quad side in
situ at +5.7 to +7 dBm). The six attempts moved the quad side or the AT alone
and kept the transconductor, so the ratio of the two IM3 sources hardly
changed. The quad's IM3 current follows i_RF^3 / I_sw^2, while the MT's follows
its width times the gate voltage cubed, so at a fixed switch current the ratio
of the quad's IM3 to the stage's falls as the square of the transconductor's
size, wherever the gain is given back. That is the route of attempts 7 to 9.

## Attempts 7 to 9: a smaller transconductor

Each row is the mgtr bench at tt on the schematic (`signoff sim`), AT biased
against AT gates at vss, code 100 unless named. Scratch copies of the cells
were used for every point that is not kept.

| Attempt | Change | AT on (dBm) | AT off (dBm) | Step (dB) | Gain (dB) |
|---|---|---|---|---|---|
| 7 | MT 8/0.15 and AT 18/0.15 (0.4 times), fold source 280/0.5, cascode 120 um, I_sw 1.29 mA, bleed 140/1, R_L 600 ohm, gain back at the gate with R_t 450 ohm and Lm 8.6 nH | +6.84 | +0.83 | 6.01 | 5.67 |
| 8 | attempt 7 with the fold sources at half density (560/0.5) and a wider vbc diode, for the crossover headroom | +6.99 | +0.83 | 6.16 | 5.50 |
| 9 | attempt 8 with 50 um switches, stage 2 of the LO buffer a third stronger (11.2/34.4), R_t 650 ohm | +7.15 | +0.02 | 7.13 | 6.33 |

Attempt 7 also read a fold cascode margin of only 0.113 V at tt, which
attempt 8 brought to 0.213 V. More switch current on attempt 7 (31 fingers of
fold source) gave 4.06 dB, because the cascode then sat 0.07 V from its edge.

Around attempt 8 the scans below were run, each over codes 001 to 110.

| Scan | Best AT on (dBm), low / high IM3 side | Best step (dB) |
|---|---|---|
| AT of 6, 7, 8, 10, 12 fingers | +6.71 to +7.17 / +8.0 to +9.0 | 5.90 to 6.35 |
| switch current 1.42 and 1.55 mA | +7.04, +7.03 / +8.84, +9.40 | 6.24, 6.28 |
| bleed sinks of 12 and 10 fingers | +7.02, +6.46 / +7.12, +6.06 | 5.62, 4.09 |
| bleed sinks ideal, AT 7 fingers | +7.09 / +6.94 | 5.17 |
| R_L ideal | +7.02 / +8.98 | 6.33 |
| vbn, vbc, vbl and vba decoupling 4 to 9 times larger | within 0.05 dB of attempt 8 | |

More switch current lifted only the high IM3 side, and the low side stayed
near +7.0 dBm whatever the AT size or the switch current. With ideal bleed
sinks both sides met near +7 dBm and the AT-off level rose from +0.83 to
+1.78 dBm. So the bleed sinks' output conductance adds IM3 in phase with the
MT's (the AT cancels it along with the MT's) and brings the difference
between the two IM3 sides. `make split` keeps this run as split_bleed, on the
kept circuit.

The LO drive was the other lever. The passive LO port first came with a
stage 1 half as wide, which cut attempt 8's step to 5.04 dB on the 50 um
switches; stage 1 back at 6/18 gave 6.07 dB and stage 2 a third stronger
7.04 dB, while stage 2 two thirds stronger gave 6.68 dB. The crossover is
then shorter and the quad's own IM3 smaller.

Attempt 9 is kept. The step then moved as follows, one change at a time.

| Change | Step (dB) | Kept |
|---|---|---|
| MT replica of 2 fingers (power) | 7.13 | yes |
| shunt MIM sized against the extracted gate node (13 um, Lm 8.2 nH) | 6.97 | yes |
| wire and plate capacitance of the extraction on the schematic core (`make wires`) | 7.79 | yes |
| LO buffer held within 1.99 V (lower resistors, stage 2 11.8/36) | 7.78 | yes |
| vbl 60 mV lower (vbl divider 105 um), for the cascode margin | 6.44 | no |
| cascode 140 or 160 um, for the cascode margin | 6.35, 6.32 | no |
| vbl 27 mV lower at tt (R_top of the vbl generator 110 um long), for the cascode margin at ss_cold | 7.63 | yes |

Without the wire loads the step moved by up to 0.7 dB with the solver
settings. With them the kept circuit reads 7.78 dB at the bench's settings,
7.80 dB at a tenth of reltol and half the step, and 7.80 dB at a hundredth
of reltol and a quarter of the step (scratch copies of the mgtr deck, tt), so
the figure has converged.

## Mismatch

The row is nominal, as the specification gives it. Over the eight fixed
mismatch seeds of the project (`signoff sim --schematic signoff/hodmix.toml
mgtr --corner tt --samples 8`, schematic core with wire loads, on a scratch
copy with the circuit of commit e0c1660) the step reads 5.62 to 7.73 dB,
sigma 0.80 dB, against 7.63 dB without mismatch:

| Seed | AT on (dBm) | AT off (dBm) | Step (dB) |
|---|---|---|---|
| 1 | +6.42 | -0.87 | 7.29 |
| 2 | +5.70 | -1.21 | 6.91 |
| 3 | +5.60 | -0.13 | 5.73 |
| 4 | +6.51 | -1.18 | 7.69 |
| 5 | +5.93 | -0.93 | 6.86 |
| 6 | +3.99 | -1.64 | 5.62 |
| 7 | +6.34 | -0.52 | 6.86 |
| 8 | +6.62 | -1.11 | 7.73 |

Two seeds fall under 6 dB. Seed 6 loses on its low IM3 side with the AT on
(+3.99 dBm), seed 3 on its high side (+5.60 dBm) while its AT-off figure
rises to -0.13 dBm. A code scan of those seeds was not run, so whether
another code restores their step is open. The whole mixer's IIP3 over the
same seeds stays above the -2 dBm row (iip3 bench, row iip3_mismatch).

## The in-phase budget at the kept point

`make split` at tt, schematic, on the kept circuit:

| Run | AT on (dBm) | AT off (dBm) |
|---|---|---|
| hodmix_gm alone, drains held at 0.8 V (split_gm) | +3.69 | +1.27 |
| quad and IF side with a linear transconductor of 2.8 mS (split_quad) | +5.62 | +5.62 |
| mgtr runs with ideal bleed sinks, codes 011 to 110 (split_bleed) | +3.21 to +6.42 | +0.99 |
| whole mixer (mgtr, before the wire loads) | +6.94 | -0.03 |

The MT-alone stage (+1.27 dBm) and the quad side (+5.62 dBm) added in phase
predict -0.10 dBm with the AT off, against -0.03 dBm measured. With the AT on
the whole mixer (+6.94 dBm) beats the quad side alone, so the AT cancels
part of the quad and IF side's IM3 as well as the MT's, and the best code
depends on how large that side's IM3 is at each corner (at-bias-law.md). The
RF share reaching the switches is 87 % (split_share).

At the final point (wire loads on the schematic core, the buffer held within
1.99 V, vbl 27 mV lower), the same benches at tt on a clean clone of commit
42de2ef, whose circuit is that of 24c60a3 (`signoff sim
signoff/hodmix.toml BENCH --corner tt`; split_gm and split_quad run their
blocks' schematics, split_bleed and split_share the schematic core with wire
loads):

| Run | AT on (dBm) | AT off (dBm) |
|---|---|---|
| hodmix_gm alone, drains held at 0.8 V (split_gm) | +3.71 | +1.27 |
| quad and IF side with a linear transconductor of 2.8 mS (split_quad) | +5.62 | +5.62 |
| mgtr runs with ideal bleed sinks, codes 011 to 110 (split_bleed) | +1.80, +2.83, +4.15, +5.27 | -0.01 |
| whole mixer (mgtr, recorded run) | +6.64 | -0.99 |

The stage alone and the quad side added in phase predict -0.09 dBm with the
AT off, against -0.99 dBm measured: 0.9 dB of IM3 that neither split holds
alone. Before the wire loads, the buffer change and the lower vbl the whole
mixer read -0.03 dBm against the same prediction; split_gm and split_quad
run without the wire loads, which are the largest of the three changes to
the step (0.8 dB), but the three were not split for the AT-off figure. With the AT on, ideal bleed sinks now lower the
figure at code 100 (+2.83 against +6.64 dBm) and move the best code up, so
the real sinks' IM3 is part of what the AT cancels at this point. The RF
share reaching the switches is 82.7 % (split_share), against 87.4 % before
the wire loads.

Each further dB of step trades against a row that binds. A lower switch-gate
bias or a wider cascode buys fold cascode margin and costs 0.7 to 0.8 dB of
step. A stronger LO stage 2 costs power, and past a third more drive it
gave less step, not more. A larger R_L is held by the IF pole (103 MHz at
ss_hot against 100 MHz). A smaller transconductor with the gain taken back at
the gate costs a dB of IIP3 at every corner for each dB of step-up, and
ff_cold and ss_hot are the lowest.
