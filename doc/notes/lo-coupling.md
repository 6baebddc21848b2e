# LO coupling time constant against the window floor

The first iip3 runs (ideal bias, 3 kohm and 1 pF at each switch gate, 3.6 ns)
left the IM3 only 18 dB above the window-difference floor after 20 ns of
settling. The gate starts about 0.9 V away from its running average, because
the operating point holds the LO buffer outputs at 0 and vdd, and 5.5 time
constants leave a few mV that still move the switch current.

We first cut R_b to 1.5 kohm (floor margin 80 dB with ideal bias), and then
the LO buffer bench showed that R_b dissipates the gate swing: about 0.5 mW
at 3 kohm and twice that at 1.5 kohm. A whole-mixer iip3 run at tt also
showed that a larger gate swing helps (1 pF against 0.5 pF of C_c gave
+0.7 dB of IIP3),
so the quad keeps 1 pF and 3 kohm (3.5 ns, inside the plan's 4 ns), and the
two-tone benches settle for 200 ns (see bias-settling.md).
