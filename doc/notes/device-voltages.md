# Device voltages over the LO start and in steady state

The stress bench (`benches/stress.sp`, post `hodmix/stress.py`) starts the LO
from the operating point and runs 40 ns. The post reads every MOS of the
netlist and reports its largest V_GS, V_GD, V_GB, V_DS, V_DB and V_SB over the
first 10 ns (the start) and over the last 10 ns (steady state), by magnitude. Run:
`make stress CORNER=ff_cold TEMP=-40 VDD=1.98`, the highest supply and the
fastest devices, on the extracted hodmix_core and the schematics of the other
blocks. The full table is `build/stress/spec/stress/ff_cold/stress.md`.

## LO buffer: mid_p rose to 2.09 V

Before the fix the stage-1 outputs of the LO buffer rose to 2.08 to 2.09 V
for about 25 ps at each rising edge of their LO input, so V_GS of the stage-2
nfet and V_GD of the stage-2 pfet reached 2.08 V. The LO edge kicks charge
into mid_p through the gate-drain overlap and the channel of stage 1 before
its nfet pulls mid_p down. Halving stage 1 only brought the peak to 2.06 V
(scratch run, ff, 1.98 V, -40 C), and a series resistor of 150 or 300 ohm at
the stage-1 gates alone to 2.08 and 2.08 V.

Fix: a 2.5 x 2.5 um MIM from each stage-1 output to the opposite LO input
(mid_p to lon, mid_n to lop). lon falls while lop rises, so the cap takes
the kick back. mid_p and lon swing together, so the cap carries charge only
during the edges. On its own the cap moved the problem to the LO inputs: the
falling mid_p pulled lon 35 mV under vss, which put 2.015 V across the
stage-1 pfet. About 270 ohm in series with each stage-1 gate keeps that kick
on the pins and away from the gates. In the buffer's scratch deck at ff,
1.98 V, -40 C the edges at lo_p moved from 36.6 to 37.8 ps (rise) and 32.6 to
34.0 ps (fall), and the buffer's supply current from 2.219 to 2.273 mA.

Stage 2 was then cut by a quarter (nfet 8.4 um, pfet 25.8 um) to bring the
mixer's power at tt from 12.00 to 11.64 mW (mix bench, `signoff sim`,
extracted core). In the same scratch deck at tt the edges at lo_p went from
49 and 45 ps to 60 and 53 ps and the buffer's current from 2.01 to 1.83 mA.
The split_switch bench found 0.2 dB of quad-side IIP3 between 20 and 100 ps
edges (doc/notes/mgtr-step.md).

## After the fix (ff_cold, 1.98 V, -40 C)

| Devices | V_GS start | V_GD start | V_GB start | V_GS steady | V_GD steady | V_GB steady |
|---|---|---|---|---|---|---|
| LO buffer stage 1 (xn1, xp1) | 1.981 | 1.980 | 1.981 | 1.981 | 1.980 | 1.981 |
| LO buffer stage 2 (xn2, xp2) | 1.980 | 1.980 | 1.980 | 1.980 | 1.967 | 1.980 |
| Quad switches, extracted fingers | 1.91 | 1.91 | 3.14 | 1.18 | 1.18 | 2.33 |
| Other devices of the extracted core, largest | 1.31 | 1.31 | 1.37 | 1.31 | 1.31 | 1.31 |
| Bias block, largest (code switches, aux_en inverter) | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 |

Everything that is 1.980 V is a gate at a rail with its source or drain at
the other. The stage-1 gates reach 1.981 V: the LO pins ring 1 mV beyond the
rails through the neutralisation caps, within the bench's 50 ohm LO drive.
No V_GS or V_GD is above 1.98 V by more than that 1 mV.

## Switch gates: V_GB above the supply

The switch gates are AC-coupled and biased at vbl, so they swing about vbl.
Their bulk is the n-well at vdd. When a gate swings low, V_GB of a pfet
switch reaches 2.33 V in steady state and 3.14 V during the first LO periods,
while the coupling cap charges. This happens only while the gate is below
its source by more than the threshold, so the channel is inverted and the
inversion layer, not the well, sits under the oxide. The oxide then carries
the gate-to-channel voltage, which lies between V_GS and V_GD, at most 1.91 V
at the start and 1.18 V in steady state. This is argued from the device's
physics and not simulated: the kit's models give no oxide field. Tying the
switch bulks to their sources would remove V_GB but cost gain (scratch run:
2.8 to 3.7 dB at ff_cold), so it was not done.

## LO buffer outputs: V_DS beyond the rails

The stage-2 outputs lo_p and lo_n overshoot the rails at each edge. When mid_p
rises, its edge reaches lo_p through the gate-drain capacitance of both
stage-2 devices before the nfet has pulled lo_p down, so lo_p rises above vdd
for a few ps, and a falling mid_p pushes it under vss in the same way. The
same run at ff_cold, 1.98 V and -40 C gives:

| Devices | V_DS start | V_DB start | V_DS steady | V_DB steady |
|---|---|---|---|---|
| xn2_n | 2.055 | 2.055 | 2.016 | 2.016 |
| xn2_p | 2.014 | 2.014 | 2.016 | 2.016 |
| xp2_p | 2.008 | 2.008 | 1.991 | 1.991 |
| xp2_n | 1.990 | 1.990 | 1.991 | 1.991 |
| every other MOS, largest | 1.980 | 1.980 | 1.980 | 1.980 |

So the drain of the off nfet sees up to 36 mV over the supply in steady state
and 75 mV during the first LO periods, when the coupling caps are still
charging. This overshoot is the Miller kick of any inverter output into a
light load, and the drain junction of the on pfet is forward biased by those
36 to 75 mV only, far below conduction. It was not fixed: a smaller kick needs
a slower mid edge or more load on lo_p, and both cost the edge rate and power
that the quad's IIP3 and the power row need. It is listed against the
1.98 V rating in doc/design_review.rst.

The bench runs no other corner or supply in CI.
