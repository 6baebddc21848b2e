# Auxiliary-transistor bias law

The AT gate bias vba is the mean of two diode-connected replicas, set by two
equal resistors (3 kohm each) in hodmix_bias:

- an AT replica, 93 fingers of the AT's own 2/0.15 device, fed 26 uA from vbp;
- a long-channel replica, nfet_01v8 80/1, fed 22 uA from vbp.

Both feeds mirror the PTAT reference and are switched off by aux_en. Both
replica sources sit on the top of the shift string, so the 3-bit code moves
the two replicas alike and the current between them (about 4 uA at tt) does not
change with the code. Code 100 puts vba at 0.612 V at tt, where the step row
was tuned, and each code step moves vba by 10.8 mV at tt.

The short AT replica follows the AT's threshold and temperature closely. The
long-channel replica moves less over process and falls more slowly with
temperature, so mixing it in lifts vba at the fast and hot corners, where the
MT's |g_m''| at its fixed current is largest. Nothing in the law depends on
the poly corner beyond the string drop and that small current. The generator
has no loop and no self-bias, and aux_en low still pulls vba to vss (below
0.4 uV at every corner in bias_block).

| Corner | vba at 000 (V) | vba at 100 (V) | vba at 111 (V) | Step (mV) |
|---|---|---|---|---|
| tt | 0.655 | 0.612 | 0.579 | 10.8 |
| ss_cold | 0.712 | 0.674 | 0.645 | 9.4 |
| ss_hot | 0.659 | 0.595 | 0.547 | 16.1 |
| ff_cold | 0.655 | 0.625 | 0.602 | 7.5 |
| ff_hot | 0.589 | 0.539 | 0.501 | 12.6 |

These are from the bias_block bench (`signoff sim signoff/hodmix.toml
bias_block --corner C --schematic`), which loads the block with the
transconductor, fold sources and IF loads.

## How the law was chosen

`make size` finds, with the AT of hodmix_gm (9 fingers) on the fold node as
the core presents it with the LO static, the AT gate that cancels the
complex G_m'' at 2.44 GHz at every corner (the method of "Low-Power and
High-Linearity Mixer Adopting Derivative Cancellation by Complex
Transconductance Equivalent Circuit", section 4.2.3). The optimum density at
27 C is 0.25, 0.36 and 0.51 uA/um at ss, tt and ff, and at 125 C it is
0.35 uA/um at ss_hot against 1.08 uA/um at ff_hot.

At tt, code 100 (0.612 V) sits 27 mV above the stage's optimum, next to the
whole mixer's own peak near 0.615 V. So each candidate law is pinned to
0.612 V at tt, and its target at every other corner is the stage's optimum
plus those 27 mV. The error of a law is the distance of its code-100 vba from
that target, in code steps of that corner. The table of `doc/size_table.md`
gives it for three laws, each at its best weight, and for the block as built:

| Law | Worst error over the five corners (steps) | Where |
|---|---|---|
| AT replica at a PTAT density (the previous law) | -3.9 | ff_hot |
| AT replica blended with the MT replica (vbm) | -3.9 | ff_hot |
| AT replica blended with a long-channel replica | +2.6 | ss_hot |
| bias block as built (equal weights) | +2.5 | ss_hot |

A blend with vbm cannot help, because vbm, like the AT replica, falls at the
fast corners. The stage wants 3.1 times the AT current at ff_hot that it
wants at ss_hot, but only 1.1 times at -40 C, and no replica voltage has a
process spread that grows like that with temperature.
Scratch fits to the same make size optima (not kept) tried more references:
other lengths and densities, a PMOS diode and a poly drop under vbm. Blends
of two diode voltages left at least 1.8 steps at ss_hot or ff_hot. Only an
extrapolation (about three times vbm less twice a denser MT-sized diode) came
within one step, and the block cannot form that without an amplifier. A poly
drop under vbm fits the five corners better but misses the passive crossings
(ss_rcl, ff_rch) by 4 to 6 steps, so it was not used. The long-channel
blend's error stays between 2.56 and 2.71 steps for weights of 0.05 to 0.5,
and equal resistors were kept.

The blend resistors are low on purpose. vba sees both AT gate networks
(about 4 pF through the 3.2 kohm bias resistors), and with 50 kohm blend
resistors the time constant was near 100 ns. vba then drifted by 0.25 mV
between the two iip3 windows at ff_hot and the IM3 stood only 8 to 19 dB above
the window-difference floor, so no code gave a figure.

## Whole-mixer check

The iip3 bench on the schematic for every code, at each corner
(`signoff sim signoff/hodmix.toml iip3 --corner C --schematic --samples 0
--at shift_code=0,1,2,3,4,5,6,7 -j 2`, about 40 CPU s a run), gives:

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Best code | Code 100 within one step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.48 | 5.63 | 6.28 | 7.01 | 7.16 | 6.34 | 5.20 | 4.17 | 100 | yes |
| ss_cold | 3.71 | 3.69 | 3.58 | 3.32 | 2.90 | 2.38 | 1.82 | 1.28 | 000 | no, 4 codes |
| ss_hot | 0.74 | 0.80 | 1.10 | 1.60 | 2.34 | 3.27 | 4.47 | 5.92 | 111 | no, 3 codes (edge) |
| ff_cold | 4.60 | 4.39 | 3.95 | 3.38 | 2.77 | 2.14 | 1.57 | 1.04 | 000 | no, 4 codes |
| ff_hot | 8.15 | 7.97 | 7.78 | 7.45 | 6.89 | 5.99 | 5.23 | 4.60 | 000 | no, 4 codes (edge) |

IIP3 in dBm. Every run cleared the window floor by at least 22.6 dB. The law
does not reach the goal of code 100 within one step of each corner's best
code. It misses at four corners, and the same scan with the previous law (at
commit 86d5552) missed at the same four:

| Corner | Best code, previous law | IIP3 at 100, previous law (dBm) | IIP3 at 100, this law (dBm) |
|---|---|---|---|
| tt | 100 | 7.15 | 7.16 |
| ss_cold | 001 (000 gave no figure) | 3.28 | 2.90 |
| ss_hot | 111 | 2.59 | 2.34 |
| ff_cold | 000 | 2.79 | 2.77 |
| ff_hot | 000 | 6.07 | 6.89 |

The blend gains 0.8 dB at ff_hot and loses 0.25 to 0.4 dB at ss_hot and
ss_cold, so the lowest IIP3 at code 100 falls from 2.59 to 2.34 dBm
(ss_hot). Both stay well above the -2 dBm limit and below the +5 dBm stretch.

To see how far off the code range the optimum lies, vba was forced by an
ideal source in a scratch copy of the bias cell (not kept) and the iip3 bench
was run on the schematic at each corner:

| Corner | Forced vba (V) and IIP3 (dBm) | Optimum vba (V) | Code 100 of this law, off by |
|---|---|---|---|
| tt | 0.59: 5.18, 0.60: 6.21, 0.612: 7.15, 0.62: 7.10, 0.63: 6.52 | 0.615 | -0.3 steps |
| ss_cold | 0.67: 2.70, 0.69: 3.52, 0.71: 3.71, 0.73: 3.53, 0.75: 2.26 | 0.709 | -3.7 steps |
| ss_hot | 0.47: 6.12, 0.50: 7.64, 0.52: 7.85, 0.54: 6.50 (AT gates at vss: 3.57) | 0.512 | +5.2 steps |
| ff_cold | 0.64: 3.97, 0.66: 4.64, 0.68: 3.09, 0.70: -0.07 | 0.657 | -4.3 steps |
| ff_hot | 0.56: 7.71, 0.58: 7.98, 0.60: 8.13, 0.62: 7.43 (AT gates at vss: 1.28) | 0.597 | -4.6 steps |

No law built from replica voltages at PTAT currents fits these optima: a
minimax search over pairs of the same references, with any weights and tt
held at 0.612 V, left at least 3.5 steps at some corner.

## On the extracted core

`make code-scan SCAN_JOBS=3` (doc/data/code_scan.csv and code_scan.md, runs
of commit e0c1660, whose circuit is that of the recorded signoff run; 6348
CPU s) runs the iip3 bench on the whole mixer with the extracted core, every
code at every corner:

| Corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | Best code | Code 100 within one step |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.30 | 4.42 | 4.99 | 5.93 | 6.59 | 5.96 | 5.02 | 3.85 | 100 | yes |
| ss_cold | 3.81 | 3.85 | 3.69 | 3.22 | 2.50 | 1.69 | 0.90 | 0.21 | 001 | no, 3 codes |
| ss_hot | -1.34 | -1.17 | -0.81 | -0.28 | 0.44 | 1.37 | 2.42 | 3.83 | 111 | no, 3 codes (edge) |
| ff_cold | 3.84 | 3.91 | 3.70 | 3.27 | 2.69 | 1.92 | 1.22 | 0.57 | 001 | no, 3 codes |
| ff_hot | 7.51 | 7.44 | 7.19 | 6.80 | 6.27 | 5.70 | 5.11 | 4.56 | 000 | no, 4 codes (edge) |

IIP3 in dBm. The extracted core moves the picture of the schematic scan
only a little: the same four corners miss, in the same directions, and the
code 100 figures are lower (ss_hot +0.44 against +2.34 dBm on the schematic,
with the lower vbl and the stronger LO buffer of the final circuit as well).
At ss_hot code 111 gives 3.4 dB more than code 100, and the rise has not
turned at the end of the range. The row iip3 holds at code 100 at every
corner with 2.4 dB or more to spare, so the miss costs margin on the stretch
goal, not the limit.

## Why the stage's table and the mixer disagree

make size predicted the misses at ss_hot (+2.5 steps, residual -4.8 dB at the
law's vba) and ff_hot (-2.3 steps, -12.1 dB). It put ss_cold and ff_cold
1.2 steps low (residuals -15.1 and -16.4 dB), inside the goal, while the mixer
wants them 3.7 and 4.3 steps higher. Against the stage's optimum the mixer's
optimum lies 30 mV higher at tt, 50 mV higher at both cold corners, 56 mV
higher at ff_hot and 16 mV lower at ss_hot. Two parts of the mixer that
make size leaves out are the likely causes, and neither was run apart:

- The quad side adds its IM3 nearly in phase with the MT's, and the AT has to
  cancel both. At -40 C the PTAT switch current is 0.93 to 0.99 mA against
  1.27 mA at tt, so the quad's share grows and the AT must carry more.
- At ss_hot the fold cascode leaves saturation during the crossover (the mix
  bench on the schematic reads a cascode margin of -0.104 V there), so the
  fold node no longer looks like the one make size models.

A law that meets the goal needs a term whose fast-to-slow spread changes sign
between cold and hot, or a quad side and fold node that behave alike at every
corner. The second is the better route: once the cascode margin holds at
ss_hot and the quad's IM3 is small against the stage's, the mixer's optimum
should follow the stage's. Even then this law leaves 2.5 steps at ss_hot and
2.3 at ff_hot against the stage's optimum.

## Runs

| Figure | Bench or tool | Corners | Netlist |
|---|---|---|---|
| size table, laws, doc/gm2.png | `make size F=2.44e9` (366 s of CPU) | tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_rcl, ff_rch | schematic devices |
| vba at every code, aux_en low | bias_block | the five locked corners | schematic |
| IIP3 against the code | iip3, `--at shift_code=0,...,7` | the five locked corners | schematic |
| forced vba | iip3 in a scratch copy with vba from an ideal source | the five locked corners | schematic |
| AT gates at vss | iip3, `--at aux=0` | ss_hot, ff_hot | schematic |
| cascode margin, power | mix | ss_hot; tt with ibias_scale 1 and 1.05 | schematic |
| MGTR step | mgtr | tt | schematic |

The mgtr bench with this block reads a step of 7.14 dB at tt (AT biased
+7.16 dBm, AT gates at vss +0.02 dBm). The mix bench at tt reads 10.28 mW,
and 10.62 mW with 5 % more bench current. The extracted core still has the
older transconductor, so none of these runs used it.
