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
