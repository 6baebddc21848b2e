# Slow bias nodes hid the IM3 under the window floor

With the bias block in place of ideal sources the iip3 bench gave no figure at
most corners: the fold nodes moved 1.6 to 2.7 mV between the two window
starts, or the IM3 products sat less than 20 dB above the window-difference
floor.

Cause: the LO start pumps charge into the bias network, which then relaxes
through high impedance and large decoupling. Runs from the operating point
with the bias nodes saved showed the slow nodes below. The time constants
are R times C of each node, not fitted decays, and the last column is what
the change should give:

| Node | Cause | Before | After |
|---|---|---|---|
| vbl | 35 kohm divider and 13 uA replica, 1.8 pF | over 100 ns | 10 ns (130 uA branch, 0.2 pF) |
| vbc | 26 kohm above a 20 uA diode, 1.8 pF | 65 ns | under 20 ns (78 uA, 6.5 kohm, 0.2 pF) |
| vba | 5 kohm behind 2 x 3.7 pF of AT coupling | 35 ns | a few ns (55 uA feed, 1.8 pF coupling) |
| ibias | 14 pF of L = 4 gate on the reference | about 45 ns | about 12 ns (L = 2) |

Both vbl and vbc also shift by several mV between the operating point and the
running state, because the switch gates and the cascodes rectify the LO ripple
that reaches them. The lower impedances keep that shift small as well.

The remaining drift is a conversion-gain change near -85 dB, which still hid
the IM3 at ss_hot, where the IIP3 is near +9 dBm and the IM3 products are 78 dB
under the tones. We raised the settling of the two-tone benches from 20 to
200 ns, which gives 37 dB of floor margin there at about 30 s of CPU a run.
The bench current starts the bias, so none of this is a start-up hazard.

The AT feed and the fold replica were later cut to 25 and 116 uA, and the MT
replica grew to 334 uA. Their time constants and the settle figures that
followed are in bias-power.md.

## 100 ns of settling

The vbc and vbl generators of fold-cascode-headroom.md give those nodes
lower impedance, so the two-tone benches now settle for 100 ns and take their
windows at 100 and 200 ns. On the extracted core the iip3 bench then passes its
own settle and floor checks at every corner, with floor margins of 27.6 dB
(ss_hot) to 57.9 dB (ff_cold), and takes 165 to 185 s of CPU a run
(`signoff sim`, one run at each corner).

## The mix window

The mix bench reads gain, power and the fold cascode margin in a 50 ns window
from 20 ns, while vbc still moves for about 25 ns at tt. `make window` runs a
copy of the bench to 250 ns (`benches/mix_window.sp`, extracted core,
`signoff sim`) and reads the same figures in the bench's window and in one at
200 to 250 ns, after the settling that the two-tone benches check:

| Corner | Window | cg_db | power_mw | cascode_margin_v |
|---|---|---|---|---|
| tt | 20 to 70 ns | 6.2979 | 11.640 | 0.23779 |
| tt | 200 to 250 ns | 6.3013 | 11.639 | 0.23772 |
| ss_hot | 20 to 70 ns | 4.8194 | 12.319 | -0.10811 |
| ss_hot | 200 to 250 ns | 4.8072 | 12.317 | -0.10741 |

No figure moves by more than 0.013 dB, 2 uW or 0.7 mV, so the bench keeps its
70 ns run, about a quarter of the CPU time of a run that waits 200 ns.
