# Bias block power

The plan gives the bias block 0.3 mW. The block drew 1.15 mW at tt, and it now
draws 1.35 mW, because the MT replica had to grow for matching
(mt-replica-matching.md). Branch currents come from the bias testbench at tt
(`signoff sim signoff/hodmix.toml bias_block --corner tt`). The vbl branch is
what the other branches leave of the block's supply current.

| Branch | Before (uA) | After (uA) | Change |
|---|---|---|---|
| ibias reference | 20 | 20 | |
| fold replica | 232 | 116 | ratio 1:8 to 1:16 |
| vbc branch | 77 | 77 | not touched |
| MT replica | 84 | 334 | 1 to 4 fingers |
| bleed replica | 53 | 53 | |
| AT replica | 50 | 25 | feed halved, string units doubled |
| vbl branch | 123 | 123 | not touched |
| Total at 1.8 V | 1.15 mW | 1.35 mW | |

The reference, the vbc branch and the vbl branch alone take 0.40 mW, so the
plan's 0.3 mW cannot be met without a new switch-gate and cascode bias. The
whole mixer draws 11.25 mW at tt in the mix bench (11.05 mW before), inside
the 12 mW limit.

Cutting a branch raises the impedance of its node. The fold replica at 1:16
doubles the time constant of vbp, to about 5 ns by estimate (1/g_m of the
replica against some 4 pF of gates and decoupling), and the AT feed at 25 uA
does the same for vba. Both are short against the 200 ns of settling, and the MT
replica makes vbm four times faster. In the iip3 bench at the five corners
(`--samples 0`) no checked node moved more than 0.4 uV between the two window
starts, against 3.6 uV (fold nodes at ss_hot) before, and the IM3 floor
margin at ss_hot rose from 34 to 56 dB.

## A narrow bleed replica missed the sink

Halving the bleed replica to one 5 um finger, with half the feed, raised the
bleed current from 307 to 341 uA in the bias testbench at tt. The kit's
transistor bins and its narrow-width term follow the finger width, and the
sinks are 10 um fingers, so a 5 um finger is no replica of them. The bleed
replica stays one 10 um finger (1:6) at 53 uA.
