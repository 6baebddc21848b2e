# Device voltages over the LO start and in steady state

The stress bench (`benches/stress.sp`, post `hodmix/stress.py`) starts the LO
from the operating point and runs 40 ns. The post reads every MOS of the
netlist and reports its largest V_GS, V_GD, V_GB, V_DS, V_DB and V_SB over the
first 10 ns (the start) and over the last 10 ns (steady state), by magnitude. Run:
`make stress CORNER=ff_cold TEMP=-40 VDD=1.98`, the highest supply and the
fastest devices, on the extracted hodmix_core and the schematics of the other
blocks. The full table is
`build/stress/spec/stress/ff_cold_temp_-40.0_vdd_1.98/stress.md`. Every V_GS,
V_GD and V_DS must stay at or below 1.99 V, start included.

## LO buffer

Two kicks push the buffer's nodes past the rails, both through gate-drain
capacitance. The LO edge at a pin reaches the stage-1 output (mid_p, mid_n)
before the stage-1 device turns round, and the stage-1 output's edge reaches
the stage-2 output (lo_p, lo_n) while the stage-2 device that holds it at its
rail still conducts. A device can only hold its node through its own channel
resistance, so a faster edge gives a bigger kick whatever the device's width.
In scratch runs of the buffer testbench's circuit (benches/lobuf_tb.sp at
ff, 1.98 V, -40 C, first 6 ns) the bare chains of today's sizes put mid_p
90 mV and lo_n 82 mV past the rails.

The first buffer cancelled the stage-1 kick with MIMs from mid_p to lon and
from mid_n to lop, and left the stage-2 kick alone. The MIMs gave the LO pins
a negative real part (doc/notes/lo-port.md), and the stage-2 nfet reached a
V_DS of 2.055 V at the start and 2.016 V in steady state (stress, ff_cold,
1.98 V, -40 C, extracted core with the 70 um switches). With the 50 um
switches the lighter load made that 2.065 and 2.023 V.

The buffer now does without the pin MIMs:

- 10 kohm from mid_p to mid_n and from lo_p to lo_n. The standing current
  through the on devices holds the stage-1 outputs 40 to 70 mV and the
  outputs 15 to 25 mV inside the rails (operating point at ff, 1.98 V,
  -40 C, schematic), which swallows the stage-1 kick.
- 12 fF MIMs from each output to the other chain's stage-1 output. That node
  moves the opposite way during the stage-2 kick, so the MIMs take most of
  it back. They do not touch a pin.

Each measure alone leaves 45 to 80 mV past the rails in the same scratch
runs. Together they keep every node inside. The standing current costs
0.2 mW at tt: the buffer testbench gives 3.11 mW (lobuf_block, tt, schematic)
against 2.90 mW in a scratch run of the same circuit without the resistors.

## After the fix (ff_cold, 1.98 V, -40 C)

| Devices | V_GS start | V_GD start | V_DS start | V_GS steady | V_GD steady | V_DS steady |
|---|---|---|---|---|---|---|
| LO buffer stage 1 (xn1, xp1) | 1.981 | 1.970 | 1.970 | 1.980 | 1.957 | 1.967 |
| LO buffer stage 2 (xn2, xp2) | 1.970 | 1.950 | 1.977 | 1.967 | 1.933 | 1.951 |
| Quad switches, extracted fingers | 1.941 | 1.941 | 1.294 | 1.239 | 1.239 | 0.807 |
| Other devices of the extracted core, largest | 1.313 | 1.313 | 1.394 | 1.307 | 1.307 | 1.002 |
| Bias block, largest (code switches, aux_en inverter) | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 |
| Load | 0.775 | 0.663 | 0.248 | 0.764 | 0.575 | 0.223 |

Everything at 1.980 V is a gate or drain at one rail with the other terminal
at the other rail. The stage-1 gates reach 1.981 V because the LO pins ring
1 mV past the rails within the bench's 50 ohm drive. The largest V_DS of the
buffer is 1.977 V, on xn2_n during the first LO periods, when lo_n starts
exactly at vdd with no current in the switch-gate return.

## Switch gates: V_GB above the supply

The switch gates are AC-coupled and biased at vbl, so they swing about vbl.
Their bulk is the n-well at vdd. When a gate swings low, V_GB of a pfet
switch reaches 2.35 V in steady state and 3.16 V during the first LO periods,
while the coupling cap charges. This happens only while the gate is below
its source by more than the threshold, so the channel is inverted and the
inversion layer, not the well, sits under the oxide. The oxide then carries
the gate-to-channel voltage, which lies between V_GS and V_GD, at most 1.94 V
at the start and 1.24 V in steady state. This is argued from the device's
physics and not simulated: the kit's models give no oxide field. Tying the
switch bulks to their sources would remove V_GB but cost gain (scratch run:
2.8 to 3.7 dB at ff_cold), so it was not done.

The bench runs no other corner or supply in CI.
