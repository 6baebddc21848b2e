# LO port impedance

Each LO pin drives one stage-1 inverter of hodmix_lobuf through a 270 ohm
gate resistor, and nothing else in the buffer connects to a pin. Behind the
resistor the pin sees about 17 fF of gate, whose Miller current lags the gate
voltage, so the real part of the pin impedance stays close to the
resistor's. The row lo_input_passive holds the smallest real part at or above
zero from 2.3 to 2.6 GHz at every corner, so a passive LO source of any
impedance cannot make the port oscillate in that band.

## Bench

`benches/lo_port.sp` drives the whole mixer from the usual fixture and takes
each pin's voltage over the current from its own 50 ohm source in two ways:

- Small signal: .ac from 2.3 to 2.6 GHz, 31 points, with both pins biased at
  the level that puts the buffer output at mid-supply (the chains' switching
  point, where their gain is highest), first with the pins in antiphase and
  then in phase. The port is symmetric between lop and lon, so these are its
  two eigenmodes, and a real part at or above zero in both makes it passive.
- Large signal: a transient at 2.30, 2.375, 2.45, 2.525 and 2.60 GHz with the
  LO running from its 50 ohm sources, 8 periods after 8 ns, at the LO
  fundamental.

`re_min_ohm` is the worst of them all, and the bench also prints
`re_small_diff_ohm`, `re_small_common_ohm`, `re_small_ohm`, `re_large_ohm` and
the bias `lo_bias_v`. It took 42 CPU s at tt on the extracted core.

## Cause

The first buffer had MIMs from mid_p to lon and from mid_n to lop, to cancel
the LO edge's kick into the stage-1 outputs. With the pins in antiphase, mid_p
is an amplified and delayed copy of lon, so the MIM's current from lon is set
by lon against a late, larger copy of itself. The delay turns part of that
current against the pin voltage, which reads as a negative conductance, and
it was largest at the switching point, where the gain is highest.

| Run (extracted core) | re_small_diff_ohm | re_small_common_ohm | re_large_ohm |
|---|---|---|---|
| tt, 70 um switches | -1040.8 | 643.9 | -125.4 |
| ff_cold, 70 um switches | -1499.2 | 487.1 | -51.0 |
| tt, 50 um switches | -1047.9 | 639.3 | -126.0 |

## Fix

The pin MIMs are gone. The stage-1 kick is now held inside the rails by
10 kohm between mid_p and mid_n and between lo_p and lo_n, and the stage-2
kick is cancelled by MIMs between each output and the other chain's stage-1
output (doc/notes/device-voltages.md). No termination was needed, so the LO
source delivers only the gate charge.

## Figures

lo_port bench on the extracted core, from the recorded signoff run of commit
24c60a3, with the buffer of device-voltages.md (stage 2
11.8/36, 5.1 and 3.6 kohm across the complementary pairs):

| Corner | re_small_diff_ohm | re_small_common_ohm | re_large_ohm | re_min_ohm |
|---|---|---|---|---|
| tt | 463.5 | 546.9 | 354.1 | 354.1 |
| ss_cold | 297.1 | 295.1 | 405.0 | 295.1 |
| ss_hot | 534.1 | 603.3 | 425.5 | 425.5 |
| ff_cold | 360.6 | 427.6 | 288.9 | 288.9 |
| ff_hot | 370.0 | 422.8 | 305.0 | 305.0 |

The lower resistors across the pairs and the stronger stage 2 took the
large-signal figure from 481.5 to 354.1 ohm at tt against the first buffer of
the passive port, which read 265.8 to 557.5 ohm over the corners on the
extracted core. The port's conductance is small, 16 to 50 uS in both modes
in scratch .ac runs of the first buffer at tt, ss_cold and ff_cold, and the
270 ohm gate resistor sets most of the real part. Its margin is that of a
resistor, not of a cancellation.

## Buffer figures

The buffer testbench (`benches/lobuf_tb.sp`, lobuf_block, schematic, the
50 um quad's gate network as load):

| Corner | Power, mW | Switch-gate edge, ps | Duty of lo_p, % | Gate swing, V pp | lo_p swing, % of vdd |
|---|---|---|---|---|---|
| tt | 4.20 | 52.0 | 49.9 | 1.57 | 94.8 |
| ss_cold | 2.95 | 70.0 | 52.0 | 1.42 | 93.3 |
| ss_hot | 3.13 | 76.7 | 48.9 | 1.40 | 93.1 |
| ff_cold | 5.57 | 39.0 | 50.1 | 1.73 | 96.4 |
| ff_hot | 5.72 | 49.4 | 49.0 | 1.70 | 95.8 |

These are runs of the buffer as it is now, with stage 2 at 11.8/36 and
5.1 and 3.6 kohm across the complementary pairs
(`signoff sim signoff/hodmix.toml lobuf_block --corner CORNER --samples 0`).
The stronger stages buy MGTR step (mgtr-step.md) and cost about 1.1 mW at
tt against the first buffer of the passive port (stage-1 nfet 3 um, stage 2
8.4/25.8, 10 kohm across the pairs), which took 3.11 mW at tt in the same
testbench.

The earlier buffer took 3.44 mW at tt in the testbench as it was then, with
the 70 um switches as load. The crossings of lo_p and lo_n stay within 0.4 ps of the midpoint
of their own edges at every corner. The duty spread over the corners is wider
than the earlier buffer's 48.9 to 51.0 %. A scratch run with the earlier
6/18 um stage 1 gave 48.8 to 51.6 %, but it needed 5 kohm between mid_p and
mid_n and 3.53 mW at tt to stay inside the rails.

With the first buffer of the passive port the whole mixer at tt (mix bench)
gave 6.31 dB and 11.22 mW on the extracted core of that time. With this
buffer and the redesigned core the recorded run of commit 24c60a3 reads
6.02 dB and 11.27 mW. The mix bench now names only ports of hodmix_core, so
it runs on the schematic as well (doc/design_review.rst, finding 19).
