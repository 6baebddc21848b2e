# One-finger MT replica set the switch-current spread

Over the eight mismatch seeds of the iip3 bench at tt (`signoff sim
signoff/hodmix.toml iip3 --corner tt --samples 8`) the switch current ran
from 0.87 to 1.03 mA with a sigma of 55 uA on each side, against the plan's
40 uA, and IIP3 ran from +3.2 to +6.9 dBm (sigma 1.19 dB). Both sides moved
together in every seed, so the cause was common to them.

Cause: vbm came from one 2 um finger of the MT. The kit draws the threshold
offset of an nfet_01v8 as 3.4 mV um over the root of W L, with extra factors
for a short and a narrow device (1.42 at L = 0.15 um, 1.09 at W = 2 um), so
the replica's offset is near 11 mV. With the MT's g_m of 5.8 mS that moves
I_MT, and so I_sw, by about 60 uA on both sides at once. The fold replica and
the reference only scale I_sw by a fraction of itself, and the MT's own offset
(20 um) moves each side by about 16 uA.

We ran the bias testbench over 100 seeds (`signoff sim signoff/hodmix.toml
bias_block --corner tt --samples 100`) on variants of the cell that were not
kept. Sigma of I_sw is given for the p and the n side.

| MT replica | Fold replica | sigma(I_sw) (uA) | Block power at tt (mW) |
|---|---|---|---|
| 2 fingers | 1:8 | 43, 46 | |
| 3 fingers | 1:16 | 36, 40 | 1.24 |
| 4 fingers | 1:32 | 34, 38 | 1.28 |
| 4 fingers | 1:16 | 32, 36 | 1.39 |
| 40 fingers, a floor | 1:2, reference 4 x wider | 19, 23 | |

The last line shows what the MT, the fold sources and the other mirrors leave
per side. The power column is the testbench's figure before the AT feed was
halved.

Fix: the replica is four fingers of the MT (1:2.5) on a 334 uA feed, and the
fold replica went from 1:8 to 1:16 to pay back part of that current. With the
later bias generators (fold-cascode-headroom.md) and the switch current read at
the loads on the extracted core, the iip3 bench over its eight seeds at tt
(`signoff sim signoff/hodmix.toml iip3 --corner tt --samples 8`) gives I_sw
from 0.933 to 1.071 mA, a sigma of 38.5 uA for the mean of both sides, and
IIP3 from +5.87 to +6.97 dBm. The bias testbench over 100 seeds gives 33.6 uA
for the same mean (34 and 38 uA for each side), and vbm and vbp share it about
equally (correlation -0.49 and -0.50 with I_sw). The small vbc diode moves vbc
by 12.6 mV sigma but does not move I_sw (correlation -0.07), because the fold
replica's cascode sees the same vbc. The margin to 40 uA is about 15 %, and an
eight-seed sigma scatters by about a quarter, so a ninth seed can miss. A
larger MT replica is the lever, at about 0.6 mW for eight fingers, which the
power row cannot pay.

The kit also scales each corner's threshold shift with a device's total
width (its factor is 1.09 at 2 um, 1.00 at 8 um and 0.98 at the MT's 20 um),
so the wider replica moved vbm by about 5 mV at the process corners. In the
bias testbench at the five corners I_MT fell 5 % at ss_cold and rose 5 % at
ff_cold, and I_sw moved by +4 % (ss_cold), +2 % (ss_hot), -4 % (ff_cold) and
-2 % (ff_hot).
