# Auxiliary-transistor bias law

`make size` sweeps the MT and AT on the fold node as the core presents it and
fits the complex G_m'' at 2.44 GHz (the complex-transconductance method of
"Low-Power and High-Linearity Mixer Adopting Derivative Cancellation by
Complex Transconductance Equivalent Circuit", section 4.2.3). With the AT
fixed at the typical pick of 23 fingers (46 um), the table compares three laws
by the worst residual |G_m''| over the corners, against the MT's own:

| Law | Worst residual | Where |
|---|---|---|
| AT replica at 0.55 uA/um times T/300.15 K | -6.7 dB | ff_hot |
| AT replica at 0.55 uA/um, flat | -5.2 dB | ff_hot |
| Fixed gate shift of 298 mV | +1.3 dB | ss_hot |

A fixed shift is worse than no AT at ss_hot, which is the failure that the
plan's review found for an ibias-times-R shift. We chose the PTAT replica: the
AT replica in hodmix_bias is fed from the PTAT reference at a fixed ratio, so
its density follows T/300.15 K, and it tracks threshold and process because it
is an AT finger itself. The shift string adds 3 units of I R at code 100 on
top of the replica. I R is a PTAT current through poly, so it moves with the
resistor corner by about 15 %, a few mV of shift.

The best density still moves with process at 27 C (0.37 uA/um at ss, 0.55 at
tt, 0.83 at ff), which no law that follows the AT alone can give. This is
what leaves ff_hot the weakest corner of the cancellation, and what the 3-bit
code could trim. The binding rows run at the default code.

## Default code

`make size` also checks its tt pick with a two-tone transient of the MT and
AT on the same fold node, over shifts 40 mV either side of the pick. The
G_m'' pick of 298 mV gives +14.7 dBm there, and the two-tone optimum is
294.9 mV (+14.9 dBm), an AT gate of 0.608 V at 0.59 uA/um. The AT replica is
sized so that code 100 lands there: 59 fingers on a 25 uA feed give
vba = 0.608 V and 27.1 uA in the AT at tt (bias_block). The AT takes 3.4 % of
I_MT at tt and 3.5 % at ff_hot, inside the plan's 5 % and 15 %.

The whole mixer peaks one and a half steps higher. We ran the iip3 bench at
tt with each code tied inside a copy of the cell (not kept):

| Code | vba (V) | IIP3 (dBm) |
|---|---|---|
| 000 | 0.650 | +6.22 |
| 001 | 0.639 | +6.49 |
| 010 | 0.629 | +6.60 |
| 011 | 0.619 | +6.61 |
| 100 | 0.608 | +6.49 |
| 101 | 0.598 | +6.30 |
| 110 | 0.588 | +6.04 |
| 111 | 0.577 | +5.82 |

The stage check holds the LO static, so it misses what the running quad does
to the fold node. The cost at the default is 0.1 dB at tt.

The table was made with `python3 -m hodmix.size --freq 2.44e9`; its copy is
`doc/size_table.md`, and `doc/gm2.png` is its plot.
