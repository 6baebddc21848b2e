# Device voltages over the LO start and in steady state

The stress bench (`benches/stress.sp`, post `hodmix/stress.py`) starts the LO
from the operating point and runs 40 ns. The post reads every MOS of the
netlist and takes its largest V_GS, V_GD, V_GB, V_DS, V_DB and V_SB over the
first 10 ns (the start) and over the last 10 ns (steady state), by magnitude.
Every V_GS, V_GD and V_DS must stay at or below 1.99 V, start included.

The post prints `vgs_max_v`, `vgd_max_v` and `vds_max_v` first, the largest
over every MOS and both windows, each followed by a comment line naming the
device and the window. The figures for every pair in each window follow, then
`limit_v` and `devices_over`, the number of devices with a V_GS, V_GD or V_DS
above the limit, each listed in a comment line. The junction pairs are printed
but not judged (see the switch gates below). The full table,
`build/stress/spec/stress/ff_cold_temp_-40.0_vdd_1.98/stress.md`, starts with
the largest V_GS, V_GD and V_DS of each device and lists the worst device
first.

The highest supply and the fastest devices are the worst case:

    make stress CORNER=ff_cold TEMP=-40 VDD=1.98

`make stress` simulates the extracted hodmix_core. While the core layout still
has older sizes, we run the same point on the schematic instead:

    signoff sim signoff/hodmix.toml stress --corner ff_cold --at temp=-40 --at vdd=1.98 --schematic --samples 0

## LO buffer

Two kicks push the buffer's nodes past the rails, both through gate-drain
capacitance. The LO edge at a pin reaches the stage-1 output (mid_p, mid_n)
before the stage-1 device turns round, and the stage-1 output's edge reaches
the stage-2 output (lo_p, lo_n) while the stage-2 device that holds it at its
rail still conducts. A device can only hold its node through its own channel
resistance, so a faster edge gives a bigger kick whatever the device's width.
The 12 fF MIMs from each output to the other chain's stage-1 output take most
of the stage-2 kick back, because that node moves the opposite way at the same
moment.

The rest is held by standing current. A resistor across each complementary
pair draws current through the on devices, so the high node of each pair rests
below vdd and the low node above vss, by more than the kick. The stronger
stages (stage 1 6/18, stage 2 11.2/34.4) kick harder than the stages that the
earlier 10 kohm resistors were sized for. With those resistors the stress
bench (ff_cold, 1.98 V, -40 C, schematic) put mid_p 42 mV over vdd, in steady
state as well as at the start, and lo_n 26 mV over vdd on the first LO edge.
That gave 2.022 V across the stage-1 nfets (V_DS) and the stage-2 nfets
(V_GS).

The buffer now has:

| Part | Before | Now | Operating point at ff_cold, 1.98 V, -40 C |
|---|---|---|---|
| Resistor mid_p to mid_n | 10 kohm | 5.1 kohm | high stage-1 output 67 mV inside vdd (35 mV before) |
| Resistor lo_p to lo_n | 10 kohm | 3.6 kohm | high output 48 mV inside vdd (18 mV before) |
| Stage 2 | 11.2/34.4 | 11.8/36 | 5 % wider for the slew that the standing current takes |
| Stage 1, gate resistors, neutralisation MIMs | 6/18, 270 ohm, 12 fF | unchanged | |

Stage 1 stays at 6/18. A buffer with stage 1 at 5.4/16.2 and 6.1 kohm across
the stage-1 outputs held the voltages with less current, but its MGTR step was
about 0.2 dB lower (see the MGTR step below). Two cheaper ways were tried and
dropped. A 9 fF MIM from each stage-1 gate to the other chain's stage-1 output
cancels the stage-1 kick for no power, but lo_port read -1028 ohm at ff_cold
(schematic, with the resistor across the stage-1 outputs removed), for the
reason given in doc/notes/lo-port.md. Slowing the stage-1 input (a larger gate
resistor, or a MIM on each pin or stage-1 gate) cut the kicks by 6 to 24 mV
and saved up to 0.12 mW, but slowed the switch-gate edges by up to 2.5 ps.

The lower output resistor also holds the quad. At the operating point each
coupling capacitor holds its switch gate at vbl with the buffer output at its
rest level, so the first LO edge lifts the gate by nearly the whole output
swing instead of half of it, as in steady state. The first rising edge of lo_p
took gate_p to 2.212 V at 0.13 ns, while ifp and ifn sat near 0.19 V, and V_GD
of xsw_pp and xsw_nn reached 2.020 V. With the outputs 48 and 28 mV inside the
rails the peak is 2.173 V and V_GD 1.981 V.

## At ff_cold, 1.98 V, -40 C

Stress bench, schematic core, the largest value in each group of devices:

| Devices | V_GS start | V_GD start | V_DS start | V_GS steady | V_GD steady | V_DS steady |
|---|---|---|---|---|---|---|
| LO buffer stage 1 (xn1, xp1) | 1.980 | 1.944 | 1.977 | 1.980 | 1.942 | 1.977 |
| LO buffer stage 2 (xn2, xp2) | 1.977 | 1.944 | 1.969 | 1.977 | 1.933 | 1.947 |
| Quad switches | 1.810 | 1.981 | 1.308 | 1.276 | 1.159 | 0.901 |
| Other devices of hodmix_core | 1.245 | 1.102 | 1.451 | 1.238 | 1.044 | 1.122 |
| Bias block (code switches, aux_en inverter) | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 | 1.980 |
| Load | 0.774 | 0.621 | 0.254 | 0.765 | 0.551 | 0.247 |

The bench gives `vgs_max_v` 1.9805 (xn1_p at the start), `vgd_max_v` 1.9812
(xsw_nn at the start) and `vds_max_v` 1.9800, with `devices_over` 0.
Everything at 1.980 V is a gate or drain at one rail with the other terminal
at the other rail. The stage-1 gates go slightly further because the LO pins
ring about 1 mV past the rails within the bench's 50 ohm drive. Before the
change the same run gave 2.022, 2.020 and 2.022 V. At ff_hot (1.98 V, 125 C)
the largest of the three is 1.980 V.

With vbl 27 mV lower (the circuit of commit e0c1660 and of the recorded run, in a scratch copy), the
same run at ff_cold, 1.98 V and -40 C gives `vgs_max_v` 1.9811,
`vgd_max_v` 1.98 and `vds_max_v` 1.98, with `devices_over` 0, and V_GB of
the switch gates 3.17 V at the start and 2.36 V in steady state.

## Cost at tt

Buffer testbench (`benches/lobuf_tb.sp`, lobuf_block, tt, schematic, the 50 um
quad's gate network as load). The slew is taken through the middle fifth of
each gate's swing, where the switches hand over, and is the smallest of the
four edges.

| Figure | Before | Now |
|---|---|---|
| Buffer power | 3.75 mW | 4.20 mW |
| Switch-gate edge, 10 to 90 %, slowest of four | 45.4 ps | 44.2 ps |
| Switch-gate slew through the middle | 35.9 V/ns | 35.3 V/ns |
| Switch-gate swing | 1.62 V pp | 1.57 V pp |
| Duty of lo_p | 49.96 % | 49.93 % |

The 10 to 90 % edge is shorter partly because the swing is smaller, and the
slew through the middle is 1.5 % lower. Of the 0.45 mW, the lower resistors
take 0.38 mW and the wider stage 2 0.07 mW. The testbench also prints
`in_over_mv`, `mid_over_mv` and `out_over_mv`, the largest excursion of the
stage-1 gates, the stage-1 outputs and the outputs past either rail from the
operating point on (negative when they stay inside). At ff_cold they read 1.2,
-0.3 and -7.6 mV.

The whole mixer (mix, tt, schematic) gives 6.38 dB and 10.73 mW, against 6.33
dB and 10.24 mW before. With 5 % more bench current (`--at ibias_scale=1.05`)
it takes 11.06 mW.

The LO port (lo_port, schematic, `re_min_ohm`) stays passive:

| Corner | Before | Now |
|---|---|---|
| tt | 364.2 | 353.6 |
| ss_cold | 285.5 | 295.1 |
| ss_hot | 439.4 | 424.0 |
| ff_cold | 295.9 | 288.8 |
| ff_hot | 311.9 | 304.8 |

## MGTR step

The mgtr bench (tt, schematic) reads 6.517 dB with this buffer (IIP3 6.411 dBm
with the auxiliary transistors biased, -0.105 dBm with their gates at vss),
against 7.131 dB (7.148 and 0.016 dBm) before. The figure at the bench's
solver settings moves more than the buffer does, so we compared the buffers
again with the aux-on run at reltol 1e-5 and a 2.5 ps step, in a copy of the
bench:

| Buffer | Bench settings | reltol 1e-5, 2.5 ps |
|---|---|---|
| Before | 7.131 dB | 6.420 dB |
| Now | 6.517 dB | 6.358 dB |
| Stage 1 at 5.4/16.2, 6.1 kohm | 6.160 dB | 6.172 dB |
| Before, gate resistors 1.5 times longer | 6.364 dB | 6.431 dB |

At the tighter settings the earlier buffer's step drops by 0.71 dB while the
others move by 0.16 dB or less, so most of the 7.13 dB was numerical. The step
with this buffer is 0.06 dB below the earlier buffer's at the tighter
settings.

## Switch gates: V_GB above the supply

The switch gates are AC-coupled and biased at vbl, so they swing about vbl.
Their bulk is the n-well at vdd. When a gate swings low, V_GB of a pfet switch
reaches 2.37 V in steady state and 3.19 V during the first LO periods, while
the coupling cap charges. This happens only while the gate is below its source
by more than the threshold, so the channel is inverted and the inversion
layer, not the well, sits under the oxide. The oxide then carries the gate-to-
channel voltage, which lies between V_GS and V_GD, at most 1.98 V at the start
and 1.28 V in steady state. This is argued from the device's physics and not
simulated: the kit's models give no oxide field. Tying the switch bulks to
their sources would remove V_GB but cost gain (scratch run: 2.8 to 3.7 dB at
ff_cold), so it was not done.

The bench runs no other corner or supply in CI.
