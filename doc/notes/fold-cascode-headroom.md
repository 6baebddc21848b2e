# Fold cascode headroom at the hot corners

The project row fold_cascode_margin asks that the fold cascode keep its V_SD
0.15 V above its V_dsat at the worst instant of the mix window. That instant
is the jump of the fold node at each LO crossover: the switches break before
they make, and the fold current lifts the node by about 0.2 V for a few tens
of ps. With the first bias block the row read -0.18 V at ss_hot, 0.05 V at
ff_hot and 0.147 V at tt.

## Cause

Two generators put the fold node and the cascode in each other's way.

- vbc was vdd minus a PTAT I R minus the V_SG of a short pfet. At ss the
  cascode needs 1.1 to 1.2 V of V_SG, vbc had to fall near 0.1 V, and its NMOS
  sink ran out of V_DS. vbc bottomed out at 0.12 V, and at ss_hot the fold
  source sat at its V_dsat while the cascode went into triode.
- vbl came from a switch replica in weak inversion whose current was set by
  vbl itself. Its V_SG falls about 1.6 mV/K, so vbl rose 0.26 V from -40 to
  125 C at both ss and ff, and the fold node with it (0.77 V cold, 0.90 V hot).

## Fix

- vbc is now vdd minus the V_SG of a single 0.9/0.15 pfet diode at 80 uA,
  7 times the cascode's density. Its extra overdrive, less the cascode's body
  effect, is the fold source's V_SD, which follows the source's V_dsat across
  process because both pfets shift together.
- vbl is now (vdd - I R_top - V_SG) R_load / (R_load + R_top), with I from a
  PTAT sink of ratio 3. The PTAT drop on R_top cancels most of the replica's
  temperature slope, so vbl is nearly flat in temperature and the fold node
  sits at 0.83 to 0.88 V (mean over the mix window) at every corner.
- The fold cascodes grew from 100 to 140 um (14 fingers of 10 um), which
  brings their V_dsat from 0.37 to 0.33 V at ff_hot and leaves vbc at 0.17 to
  0.18 V at ss instead of 0.12 V. The replica cascode in hodmix_bias follows at 1/16
  (8.75 um), and `layout/hodmix_core.tcl` has `cas_w 140` and `cas_nf 14`.

The new vbc node sees 5.0 kohm at tt and the new vbl node 3.0 kohm, against
7.9 and 4.9 kohm before (.ac of the bias block into its loads at 1 kHz). In a
300 ns two-tone run from the operating point at tt, vbl moved 0.03 mV between
50 and 100 ns against 0.13 mV before. The bias block draws 633 uA at tt against
639 uA before (bias_block bench).

## Results

The figures below come from `signoff sim signoff/hodmix.toml` on the first
core, before the gain partition (section "The redesigned core" gives the
present one): the mix bench (fold node mean, margin, gain, power) and the
iip3 bench on the extracted core, and the bias_block bench (vbl, vbc) on the
schematic of the bias block, one run each at every corner with `--samples 0`.
The circuit also holds the LO buffer with its smaller stage 2
(device-voltages.md).

| Corner | vbl (V) | vbc (V) | Fold mean (V) | Margin (V) | Gain (dB) | Power (mW) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 0.369 | 0.413 | 0.840 | 0.238 | 6.30 | 11.64 | +6.34 |
| ss_cold | 0.203 | 0.178 | 0.875 | 0.175 | 7.03 | 8.12 | +4.05 |
| ss_hot | 0.228 | 0.171 | 0.884 | -0.108 | 4.82 | 12.32 | +4.31 |
| ff_cold | 0.508 | 0.682 | 0.830 | 0.558 | 4.68 | 11.42 | +2.18 |
| ff_hot | 0.565 | 0.622 | 0.830 | 0.174 | 5.00 | 16.64 | +7.46 |

The row is met at four corners and missed at ss_hot. With the first bias
block it read 0.147 V at tt, -0.18 V at ss_hot and 0.05 V at ff_hot. At ss_hot
the on switch now works in triode, which holds the gain there to 4.8 dB, and
the gain spread of the ss process over supply and temperature reads 2.72 dB
against the 3 dB limit (spread bench on the extracted core, `signoff sim`).
The power row is held at tt only.

The vbc diode runs above the density where a pfet's V_SG is flat in
temperature, while the cascode runs below it, so the source's slack over its
V_dsat grows from tt to ff_hot. That slack is margin the row cannot use, and
it is why the cascode had to grow to hold ff_hot.

## Generators that fell short

Each was run through the bias block into its real loads (operating point at
the five corners) and, where it looked right, through the mix bench.

- vbc from the same diode but with the 100 um cascode and an ideal PTAT sink
  held the source 0.05 to 0.12 V above V_dsat. With the real ratio-4 sink the
  ss corners fell to 0.00 to 0.03 V, because vbc had to reach 0.05 V at
  ss_hot. The wider cascode needs less V_SG, which raised vbc out of most of
  that floor.
- A replica of the fold source (gate on vbp, in triode) or a PTAT I R above a
  wider diode gave the diode some of the cascode's body effect, but kept the
  rise of slack with temperature (0.02 to 0.08 V more at the hot corners with
  an ideal sink). Any sum of PTAT-fed pfet drops and PTAT I R that reaches the
  1.3 to 1.5 V needed rises with temperature.
- vbl from a divider-fed switch replica near the switch's current density
  (PTAT sink) rose only 0.07 V from -40 to 125 C, but the divider's 0.8 V per
  volt of vdd and the replica's process shift spread vbl by 0.45 V between
  ss_cold and ff_cold against about 0.33 V wanted, so ff_hot stayed too high.
- With the new generators and the 100 um cascode, ff_hot read 0.135 V: the
  source's 0.13 V of slack there and the 0.37 V cascode V_dsat left too
  little. A 120 um cascode gave 0.151 V, and 140 um gives 0.169 V for 0.1 to
  0.35 dB of gain.

## ss_hot is out of reach

At ss_hot the supply is 1.62 V, the fold current is 2.45 mA (PTAT), the
source's V_dsat is 0.355 V and the cascode's 0.33 V. Once vbl is low enough,
the on switch goes into triode and the fold node can no longer follow vbl: it
rests on the IF common mode (0.53 V at ss_hot) plus the switch drop, and the
crossover jump rides on top. The row then needs

    1.62 V - (0.355 + 0.05) V source - 0.33 V cascode - 0.15 V >= fold max

so the fold node may not peak above 0.73 V. In a copy of the mix deck with
vbl and vbc held by ideal sources and the cascode width as a parameter
(scratch runs, `signoff sim` at ss_hot), the source held 0.05 to 0.07 V above
V_dsat:

| Cascode | vbl (V) | Fold max (V) | Margin (V) | Gain (dB) |
|---|---|---|---|---|
| 100 um | 0.10 | 0.92 | -0.07 | 5.18 |
| 100 um | 0.00 | 0.87 | -0.03 | 4.67 |
| 150 um | 0.00 | 0.87 | +0.02 | 4.31 |
| 200 um | 0.00 | 0.87 | +0.06 | 3.92 |

Even vbl at vss with a 200 um cascode leaves 0.06 V, with the gain under
4 dB. Closing the row at ss_hot needs a lower IF common mode at that corner
(load and bleed sinks) or a smaller crossover jump (LO buffer and quad), and
the bias block cannot give either. Both change the load or the quad, whose
other rows (gain at ff_cold, IIP3 through the bleed sinks, the LO buffer's
power) are met with little room, so the row stays pending at ss_hot.

Two crossings outside the corner list (doc/crossings.md) behave alike: ff
transistors at 1.62 V and 125 C read -0.055 V, and ss transistors with res and
cap low at 1.62 V and -40 C read 0.147 V.

## The redesigned core

With the 0.4x transconductor, 560/0.5 fold sources, 120 um cascodes,
600 ohm loads and 0.71 mA bleed sinks (mgtr-step.md, attempts 7 to 9), the
mix bench on the extracted core at code 100 read, before the change below:

| Corner | Fold mean (V) | Margin (V) | Gain (dB) | Power (mW) |
|---|---|---|---|---|
| tt | 0.918 | 0.217 | 6.09 | 11.27 |
| ss_cold | 0.931 | 0.146 | 6.40 | 7.71 |
| ss_hot | 0.960 | -0.110 | 5.33 | 11.44 |
| ff_cold | 0.896 | 0.530 | 4.48 | 11.78 |
| ff_hot | 0.932 | 0.165 | 5.30 | 16.25 |

(`signoff run signoff/hodmix.toml` at commit c1523f1, whose circuit is that
of 692005e, on a clean clone, mix bench, extracted core.) ss_cold had fallen
under the row by 4 mV and ss_hot stayed out of reach. Two levers were tried,
each the mix bench on the extracted core (`signoff sim ... mix --corner
CORNER --samples 0`) on scratch copies of commit 692005e with one change;
the step is the mgtr bench at tt on the schematic core with wire loads:

| Attempt | ss_cold margin (V) | ss_hot margin (V) | Gain ss_cold (dB) | Other |
|---|---|---|---|---|
| IF common mode lower: bleed sinks 160/1 (16 fingers) | 0.150 | -0.101 | 5.98 | |
| IF common mode lower: bleed sinks 180/1 (18 fingers) | 0.153 | -0.094 | 4.95 | |
| vbl lower: R_top 103 um | 0.148 | -0.108 | 6.39 | step 7.75 dB |
| vbl lower: R_top 106 um | 0.152 | -0.103 | 6.38 | step 7.70 dB, ff_hot 0.175 V |
| vbl lower: R_top 110 um (kept) | 0.159 | -0.096 | 6.36 | step 7.63 dB, ff_hot 0.185 V, tt 0.234 V |

The IF common mode is a weak lever here: two more bleed fingers lower the
fold node by only 4 mV at ss_cold, because the on switch is in saturation
there and the fold node follows vbl plus the switch's V_SG, not the IF
node, while the bleed sinks' V_DS falls and the gain with it (5.0 dB at 18
fingers). At ss_hot the switch is in triode and the fold node does rest on
the IF common mode, but 18 fingers still leave -0.094 V. R_top of 110 um
lowers vbl to 0.34 V at tt and 0.18 to 0.53 V over the corners
(bias_block bench), costs 0.15 dB of MGTR step (mgtr bench, schematic, tt)
and 0.06 dB of IIP3 at ss_hot, and gives +2.69 dBm at ff_cold and +0.44 dBm
at ss_hot (iip3 bench, extracted core). `make stress` at ff_cold, -40 C and
1.98 V still reads at most 1.9811 V.

ss_hot stays out of reach for the reason above: 1.62 V leaves no room for
two saturated pfets and 0.15 V of margin over a fold node that rests on the
IF common mode. The row stays pending at ss_hot with these attempts.
