Design review
=============

The plan was reviewed once before any circuit existed, and a second reading of
the plan added two cases. Each finding below was worked through the circuit on
transistors. Figures come from ``signoff sim`` runs of the named bench on the
circuit as it stood after this review, with the extracted hodmix_core and the schematics of
the other blocks, unless a row names another netlist. "Met" means the row's
figure holds at every corner it names.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - 1
     - The quad and fold node set IIP3, not the MGTR stage. With 0.5 mA per
       switch the quad alone sits near 0 dBm, the MGTR step reads 1 to 3 dB,
       and ss_cold falls to about -4 dBm.
     - high
     - 1 mA per switch side (measured 1.007 mA at tt), MT at 0.8 mA, cascoded
       fold source, bleed sinks on the IF outputs. The bleed sinks run at
       0.3 mA, not the plan's 0.5 mA, because at 0.25 V they set the IM3
       themselves (see the table below).
     - Rows iip3 (met, +2.18 dBm at ff_cold to +7.46 dBm at ff_hot) and
       iip3_mismatch (met, worst seed +5.87 dBm). Row mgtr_iip3_gain is missed
       at 2.35 dB and pending (F1 below). Split run at tt (``make split``,
       schematic, first circuit): MGTR stage
       alone +10.7 dBm with the AT and +6.7 dBm without, quad with a linear
       transconductor +8.6 dBm, so the quad is now 2 dB above the MT-alone
       stage and not the plan's 10 dB.
   * - 2
     - No shunt capacitor in the L match, so S11 is -9.5 dB at tt and about
       -8 dB at ss_hot.
     - high
     - 0.55 pF MIM from each MT gate to vss, R_t of 113 ohm to vbm.
     - Row s11, met: -14.7 dB (ss_hot) to -26.4 dB (ff_cold).
   * - 3
     - An AT shift of ibias times R ignores the poly corner, so the AT's
       g_m'' triples at ff and IIP3 falls near -3 dBm.
     - high
     - AT replica in hodmix_bias at the AT's density (0.55 uA/um times
       T/300.15 K) with the code string on top. The law was chosen from the
       ``make size`` table (doc/size_table.md, doc/notes/at-bias-law.md).
     - ``make size``: worst residual -6.7 dB at ff_hot under the chosen law,
       against +1.3 dB for a fixed shift. Row iip3 at ff_cold +2.18 dBm and
       ff_hot +7.46 dBm, met.
   * - 4
     - IM3 at -30 dBm lies below the per-node solver tolerance, so a floor
       10 dB under IM3 moves IIP3 by 1 to 2 dB unseen.
     - high
     - Two coherent 100 ns windows. Their difference is the floor, and the
       measurement gives no figure unless both IM3 products clear it by
       20 dB.
     - tests/test_iip3.py (IM3 under the floor fails, passed). Every iip3 run
       prints both margins: 27.6 to 57.9 dB at the five corners.
   * - 5
     - The fold-node and LO budgets did not close: a 6 mS switch at 0.5 mA is
       200 um wide, the current share falls to 0.75, and with C_c equal to
       C_g the gate follows the fold node.
     - medium
     - Switches of 70 um at 1 mA (g_m 6.7 mS). C_c of 1 pF, 13 times the
       75 fF gate of an on switch.
     - RF current share reaching the quad (split_share, schematic, first
       circuit): 85 % at tt and 82 % at ss_cold, above the 75 % budget. Rows
       conversion_gain (met, 4.68 dB at ff_cold to 7.03 dB at ss_cold) and
       power (met, 11.64 mW). The LO buffer draws 3.43 to 3.48 mW at tt
       against its 3.5 mW budget (review of the changed plan).
   * - 6
     - A short fold source with 1:40 mirrors gives sigma(I_sw) near 134 uA,
       so some seeds leave the switch-current window.
     - medium
     - Fold source at L = 0.5 um under an L = 0.15 um cascode. The MT
       replica is four MT fingers (1:2.5) and the fold replica 1:16, because
       a one-finger MT replica alone gave about 60 uA
       (doc/notes/mt-replica-matching.md).
     - Rows iip3_mismatch and switch_current_mismatch, met. I_sw over the
       eight seeds at tt: 0.933 to 1.071 mA, sigma 38.5 uA
       (``signoff sim ... iip3 --samples 8``). The bias testbench over 100
       seeds estimates 34 and 38 uA for each side.
   * - 7
     - A model fitted to hodmix_gm alone misses the quad's distortion by 6 to
       10 dB.
     - medium
     - The model is to be fitted to hodmix_core with the LO static. Not built.
     - Row model_iip3_agreement, pending (no model yet).
   * - 8
     - With an AC-coupled LO every switch gate sits at vbl in the operating
       point, so .noise sees zero gain.
     - medium
     - Separate gate returns vblp and vbln on hodmix_quad, joined in hodmix.
       The noise bench wires them to vss and vdd.
     - Stretch row nf_dsb: 16.8 dB estimate at tt, missed (stretch).
   * - 9
     - A failed operating point silently becomes a transient one, and the LO
       coupling starts 0.8 V off its running level.
     - medium
     - Transients start from the operating point. The measurement checks
       vbm, vba and both fold nodes within 0.5 mV at the two window starts.
       LO coupling time constant 3.5 ns. The two-tone benches settle for
       200 ns, not 20 ns (see doc/notes/bias-settling.md).
     - tests/test_iip3.py (unsettled record fails, passed). Every iip3 run
       applies the check.
   * - 10
     - At 3 CPU minutes per 150 ns the whole run is over 30 minutes on two
       cores.
     - medium
     - Runs start from the operating point, and the CPU time of each bench is
       recorded in the README.
     - On the extracted core a two-tone run takes 165 to 185 s of CPU and
       the tolerance run about 8 minutes (README).
   * - 11
     - Rows that the specification sets on the extracted core (conversion
       gain, IIP3, S11, spread) pass on the schematic core, because the
       benches include the schematic hodmix_core.
     - high
     - hodmix_core is drawn (``make layout``) and listed in
       signoff/hodmix.toml with its layout, so mix, iip3, s11, spread, noise
       and tolerance simulate its extraction and a missing layout fails. mgtr
       stays on the schematic.
     - ``signoff run signoff/hodmix_core.toml``: DRC, LVS, extraction, the
       core_transconductance row (4.80 to 5.58 mS) and the layout fault,
       SIGNOFF PASS.
   * - 12
     - The window-difference floor cannot see an integration error that
       repeats every 100 ns. In an early tt run with ideal bias sources and
       100 ns of settling the two windows agreed to about -250 dBV, so the
       floor test says nothing about accuracy.
     - high
     - Bench ``tolerance`` repeats the iip3 run at half the maximum step and
       a tenth of reltol. Row iip3_solver_agreement holds the IM3 products of
       the two runs within 0.5 dB at tt and ss_cold.
     - Row iip3_solver_agreement, met on the extracted core: 0.048 dB (tt)
       and 0.104 dB (ff_cold).

Found in simulation
-------------------

.. list-table::
   :header-rows: 1
   :widths: 34 8 30 28

   * - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - Bleed sinks of 0.5 mA at a 0.25 V common mode sit at the edge of
       saturation, and their curved output conductance held the mixer at
       +0.1 dBm with an MGTR step of -0.5 dB.
     - high
     - 0.3 mA sinks, IF common mode 0.35 V (doc/notes/bleed-sink-im3.md).
     - Row iip3, met at +6.34 dBm at tt.
   * - The bias nodes vbl, vbc, vba and ibias relaxed over 50 to 100 ns after
       the LO start, so the iip3 run gave no figure.
     - medium
     - Lower impedance on each node, and 200 ns of settling, later 100 ns
       with the faster vbc and vbl generators (doc/notes/bias-settling.md).
     - Every iip3 run, floor margins of 27.6 dB and more at the five
       corners.
   * - A one-finger MT replica moved I_MT on both sides at once, so I_sw
       spread with a sigma of 55 uA over the eight seeds.
     - medium
     - Four-finger replica, fold replica 1:16
       (doc/notes/mt-replica-matching.md). The block draws 1.32 mW at tt
       (doc/notes/bias-power.md).
     - Row iip3_mismatch, met: worst seed +5.87 dBm, sigma(I_sw) 38.5 uA.
   * - The fold cascode leaves saturation at ss_hot, where vbc bottoms out
       near 0.12 V and the fold node runs at 0.93 V.
     - medium
     - New vbc and vbl generators and a 140 um cascode (F3 below). A project
       row measures the margin.
     - Row fold_cascode_margin, met at four corners (0.174 V and more) and
       missed at ss_hot (-0.108 V), pending.
   * - ngspice without HSPICE compatibility models a 10-finger device as one
       wide device, 17 % off in current, so block decks run by hand disagreed
       with signoff.
     - low
     - Block testbenches are run through ``signoff sim``, which sets that
       mode.
     - gm_block, bias_block and lobuf_block in signoff/hodmix.toml.
   * - The mix and mix_window benches probed the fold source drain as
       ``xdut.xcore.xfold_src_p``, a net that only the extraction names so
       (the schematic has ``xdut.xcore.xfold.src_p``). With ``--schematic``
       the probe's buffers hung from an unconnected node and the operating
       point failed with a singular matrix.
     - low
     - hodmix_fold brings the source drains out as ports, hodmix_core names
       them src_p and src_n, and the layout labels them, so both views have
       ``xdut.xcore.src_p``. DRC, LVS and the layout fault of
       signoff/hodmix_core.toml still pass.
     - mix at tt, schematic core: 6.76 dB, 10.97 mW, margin 0.225 V;
       extracted core: 6.30 dB, 11.64 mW, 0.238 V. iip3, mgtr, s11, spread,
       noise, tolerance, stress and mix_window also ran at tt on both views.
       The new net name reorders the extracted wiring capacitors, which leaves
       the iip3 figure as it was and moves iip3_solver_agreement from 0.048
       to 0.141 dB at tt and from 0.104 to 0.068 dB at ff_cold.

Findings on the first circuit
-----------------------------

A second review read the netlists of the first circuit, ran its benches again
and looked at the waveforms. Its findings are F1 to F5. Unless a row names
another run, figures come from ``signoff sim`` on the whole mixer with the
extracted hodmix_core and the schematics of hodmix_load, hodmix_bias and
hodmix_lobuf. The mgtr and split benches run on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - F1
     - The MGTR step is lost between the stage and the quad. The whole
       mixer steps 2.1 dB against the 6 dB limit, while the stage alone steps
       4.0 dB and the quad side with a linear transconductor sits near
       +10 dBm.
     - high
     - Two mechanisms were named with a run each. The quad side is held by
       the switches' own capacitive IM3, which falls with the LO frequency and
       grows with the fold capacitance (``split_switch``). The stage's optimum
       moves inside the mixer because the RF voltage on its drains brings in
       the drain terms of the MT and AT currents (``split_drain``). The AT
       replica was resized so that code 100 sits at the stage's two-tone
       optimum, and ``make size`` confirms its pick with a two-tone of the
       stage. Attempts 5 (1.5 mA a side) and 6 (switches in triode) were run
       and not kept (doc/notes/mgtr-step.md).
     - Row mgtr_iip3_gain, missed and pending: +6.40 against +4.05 dBm,
       2.35 dB (mgtr bench, schematic, tt). ``make split`` holds the split
       runs. Attempt 5 reached 3.5 dB at 13.2 mW, over the 12 mW limit.
   * - F2
     - The MT replica was one 2 um finger, so I_sw spread with a sigma of
       55 uA over the eight seeds against the plan's 40 uA.
     - medium
     - Four-finger MT replica, fold replica 1:16
       (doc/notes/mt-replica-matching.md). The iip3 bench prints the switch
       current, read at the loads, and row switch_current_mismatch holds its
       sigma.
     - Row switch_current_mismatch, met: 38.5 uA over the eight seeds at tt
       (0.933 to 1.071 mA). The bias testbench over 100 seeds gives 33.6 uA
       for the mean of both sides, so the margin is thin. Row iip3_mismatch,
       met: +5.87 to +6.97 dBm.
   * - F3
     - fold_cascode_margin is missed at ss_hot (-0.18 V) and ff_hot
       (0.05 V). Its worst instant is the crossover jump of the fold node.
     - medium
     - New vbc generator (one short pfet diode at 7 times the cascode's
       density), new vbl generator (switch replica under a PTAT drop on
       R_top), fold cascodes from 100 to 140 um
       (doc/notes/fold-cascode-headroom.md).
     - Row fold_cascode_margin: 0.238 V (tt), 0.175 V (ss_cold), 0.558 V
       (ff_cold) and 0.174 V (ff_hot), met. ss_hot reads -0.108 V, missed
       and pending. Three attempts and a scan with ideal bias sources show it
       out of reach of the bias block at 1.62 V and 125 C.
   * - F4
     - The mix window starts at 20 ns while vbc still moves for about 25 ns
       at tt, so power and cascode margin are read partly during settling.
     - low
     - None needed. A copy of the mix bench that also reads a window at 200
       to 250 ns (``make window``) shows that the figures do not move.
     - ``make window`` at tt and ss_hot: gain, power and margin move by at
       most 0.013 dB, 2 uW and 0.7 mV (doc/notes/bias-settling.md).
   * - F5
     - The switch gates reached 2.0 V at the LO start at tt.
     - low
     - The stress bench reports the largest V_GS, V_GD and V_GB of every MOS
       over the start and in steady state (``make stress``). The LO buffer's
       stage-1 outputs rose to 2.09 V at ff_cold and 1.98 V, fixed with
       cross-coupled neutralisation MIMs and 270 ohm gate resistors
       (doc/notes/device-voltages.md).
     - ``make stress CORNER=ff_cold TEMP=-40 VDD=1.98``: largest V_GS and
       V_GD 1.981 V, 1 mV of LO ringing beyond the rails. The switch gates'
       V_GB reaches 3.14 V at the start with the channel inverted, argued in
       the note and not simulated.

Review of the changed bias and LO plan
--------------------------------------

The new vbc and vbl generators, the LO buffer's neutralisation and smaller
stage 2, and the 140 um fold cascode changed the architecture, so the changed
plan was reviewed again by a reviewer who had not made it. Its runs were
``signoff sim`` in a scratch copy of the project with decks of its own (the
mix bench with extra probes, a DC sweep of the bias into the core, the LO
buffer against other LO sources, and a start-up from zero). Rows R1 to R9 are
its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - R1
     - The cascode margin is still negative at ss_hot (-0.108 V, fold source
       0.008 V above V_dsat at the worst instant, on switch 0.22 V into
       triode) and at ff transistors with res high, 1.62 V and 125 C
       (-0.049 V).
     - high
     - None in the bias block, because both stacked pfets already sit at
       their saturation edge there (doc/notes/fold-cascode-headroom.md).
     - Row fold_cascode_margin, pending with these figures.
       doc/crossings.md: -0.055 V at ff, 1.62 V and 125 C.
   * - R2
     - At ff_hot the margin falls from 0.174 V to 0.123 V when ibias rises
       by 10 %, so the row fails at about +4.7 %. Power at tt rises
       0.077 mW per % of ibias and fails at about +4.7 % as well. The vbc
       diode at 7 times the cascode's density follows ibias more steeply than
       the cascode does.
     - medium
     - None in the circuit. The ibias port is specified as an exact 20 uA
       PTAT reference and every bench drives it so. The sensitivities are
       for the datasheet, as a requirement on the reference's accuracy.
     - The reviewer's scratch runs (mix with ibias 1.0 and 1.1 times, DC
       sweep at 0.8, 1.0 and 1.2 times). No project row.
   * - R3
     - At ss, 1.62 V and 125 C the ratio-4 vbc sink sits at a V_DS of
       0.171 V against its V_dsat of 0.22 V and carries 89.7 uA instead of
       106 uA, so the sink's triode resistance and not the diode sets vbc.
     - medium
     - None. It happens at the corner where the row is out of reach for the
       stack's headroom (R1). A sink with a lower V_dsat needs a wider
       reference mirror family, which slows the ibias node.
     - The reviewer's DC sweep of the bias into the core. Row
       fold_cascode_margin, pending.
   * - R4
     - The LO buffer's stage-2 outputs overshoot the rails, so V_DS and V_DB
       of the stage-2 nfets reach 2.055 V at the LO start and 2.016 V in
       steady state at ff_cold and 1.98 V. The stress post read only the
       gate pairs.
     - medium
     - The stress post now reads V_DS, V_DB and V_SB as well. The buffer
       now holds its nodes inside the rails with 10 kohm across each
       complementary pair and takes the stage-2 kick back with MIMs to the
       other chain's stage-1 output (doc/notes/device-voltages.md).
     - ``make stress CORNER=ff_cold TEMP=-40 VDD=1.98`` with the 50 um
       switches: V_DS at most 1.977 V on the buffer, V_GS, V_GD and V_DS at
       most 1.981 V on every MOS, start included. tests/test_stress.py
       checks the new pairs.
   * - R5
     - The neutralisation holds only for the specified LO drive. At ff_cold
       with lon 10 ps late, mid_p reaches 2.013 V; with a 300 ohm source the
       stage-1 gate reaches 2.001 V and the pin 2.029 V. A 10 ps skew also
       leaves both switch gates above vbl for about 21 ps per crossing.
     - low
     - The pin neutralisation was removed with R6. The LO drive is
       specified as complementary 50 ohm sources with 40 ps edges.
     - The reviewer's LO buffer deck, not run again on the new buffer. The
       effect of skew on the cascode margin was not run.
   * - R6
     - With the neutralisation caps the lop pin shows a negative real input
       impedance at 2.44 GHz: -52 to -240 ohm at ff_cold and -122 to
       -350 ohm at tt, in series with about -j2 kohm, against +110 to
       +204 ohm without the caps. Into 50 ohm the reflection stays at 1.001
       to 1.010.
     - low
     - The caps were removed. Each pin now sees only its gate resistor and
       its own stage-1 gate (doc/notes/lo-port.md).
     - Row lo_input_passive (lo_port bench, 2.3 to 2.6 GHz): 265.8 to
       557.5 ohm over the five corners on the extracted core.
   * - R7
     - signoff/pending, the README and doc/notes/fold-cascode-headroom.md
       held figures of earlier circuits (margin, sigma(I_sw), power,
       cascode width, replica ratio, fold node level).
     - low
     - Refreshed from the runs of this circuit.
     - The files named.
   * - R8
     - The tolerance bench checked the solver settings on the schematic,
       while the iip3 row runs on the extracted core.
     - low
     - The tolerance bench now runs on the extracted core.
     - Row iip3_solver_agreement, met on the extracted core: 0.048 dB at tt
       and 0.104 dB at ff_cold, 474 and 503 CPU s.
   * - R9
     - The 0.9/0.15 vbc diode gives a sigma of 12.7 mV on vbc and 10 mV on
       the static cascode margin over 100 seeds, and the ff_hot margin clears
       its limit by 24 mV, or 2.4 sigma. The margin row runs without
       mismatch.
     - low
     - None. The fold replica's cascode sees the same vbc, so I_sw does not
       follow it (doc/notes/mt-replica-matching.md).
     - bias_block over 100 seeds at tt (``signoff sim ... --samples 100``).

The reviewer also worked cases that held: the bias block has no loop and
every node comes up from zero within 2 us at ss, -40 and 125 C with no second
state; vbl stays within 0.307 to 0.441 V over process and the res corners at
1.8 V and 27 C; the neutralisation costs 0.11 mW and leaves the duty cycle
within 0.25 % of 50 %; and the switch gate's V_GB of 3.14 V meets no junction,
because the gate node is a MIM plate and a poly resistor.

Review of the gain partition
----------------------------

The drawn core met every row but the MGTR step (2.35 dB). A review of the
gain partition worked the budget by hand and on scratch copies of the mgtr
bench, and its findings 11 to 18 set the redesign: a transconductor of 0.4
times the first, the gain given back at the IF and then at the gate, a named
AT bias law, a passive LO port, the stage-2 overshoot, and power margin for
the reference current. Figures below are the runs named in each row, most of
them the recorded run of commit 24c60a3; the whole-mixer rows use the extracted hodmix_core with the
schematics of the other blocks, and the mgtr bench the schematic core with
the extraction's wire and plate capacitance (``make wires``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - 11
     - Six attempts held the transconductor fixed, so the ratio of the
       quad's IM3 to the stage's, which sets the step, stayed put and the
       step stayed near 2.4 dB.
     - high
     - MT 8/0.15 and AT 18/0.15 (0.4 times) at the same densities, switch
       current 1.29 mA at tt from the MT current freed, fold sources at half
       density for the crossover headroom, a third more LO stage-2 drive
       (doc/notes/mgtr-step.md, attempts 7 to 9).
     - Row mgtr_iip3_gain, met: 7.63 dB (+6.64 against -0.99 dBm) in the
       recorded run of commit 24c60a3. ``make split`` holds the split runs
       of the final point (doc/notes/mgtr-step.md).
   * - 12
     - Gain given back at the gate lowers every absolute IIP3 by the same
       step-up, so ff_cold could fall under -2 dBm.
     - high
     - R_L raised to 600 ohm, the most that holds the IF pole above 100 MHz
       at ss_hot (row if_pole), then R_t 650 ohm at the gate, only as far as
       the gain at ff_cold needs.
     - Rows conversion_gain (4.43 dB at ff_cold at least), iip3 (+0.44 dBm
       at ss_hot at least, +2.69 at ff_cold) and if_pole (103 MHz at
       ss_hot), met in the recorded run.
   * - 13
     - A 300 to 450 ohm termination with a Q 10 inductor is sensitive to the
       corners, and the AT bias resistor no longer isolates the AT gate.
     - medium
     - Lm 8.2 nH, shunt MIM sized against the extracted gate node (it holds
       about 0.4 pF of plate and wiring capacitance), AT bias resistor
       3.2 kohm.
     - Row s11 at every corner, met: -15.5 dB at worst (ff_hot).
   * - 14
     - The AT density that cancels g_m'' moves with process, and a pure AT
       replica leaves the fast corners off their optimum.
     - high
     - vba is the mean of the AT replica and a long-channel replica on one
       shift string, the law with the smallest worst error in the
       ``make size`` table (doc/notes/at-bias-law.md). The whole mixer's
       optimum moves further than any replica law found: code 100 is the
       best code at tt and four codes off at ss_cold, ff_cold and ff_hot.
     - ``make code-scan`` (doc/data/code_scan.md); listed in
       signoff/pending. Row iip3 holds at code 100 at every corner.
   * - 15
     - The step read on the extracted core is higher than on the schematic,
       so a redraw could hide a schematic miss.
     - medium
     - The step row stays on the schematic core, now with the wire and plate
       capacitance of its extraction, which the specification asks of a
       schematic.
     - Row mgtr_iip3_gain on the schematic core.
   * - 16
     - The cross-coupled neutralisation MIMs gave the LO pins a negative
       real part, so the port could oscillate from a source above 50 ohm.
     - medium
     - No capacitor on the pins. Resistors across the complementary nodes
       and small stage-2 neutralisation MIMs hold the buffer within its
       rails (doc/notes/lo-port.md).
     - New bench lo_port and row lo_input_passive at every corner, met:
       289 ohm at least (ff_cold).
   * - 17
     - The stage-2 LO outputs overshot to 2.016 V (steady) and 2.055 V
       (start) at ff_cold, 1.98 V.
     - medium
     - 5.1 and 3.6 kohm across the complementary pairs, stage 2 11.8/36
       (doc/notes/device-voltages.md).
     - ``make stress`` at ff_cold, 1.98 V, -40 C on the schematic: largest
       V_GS 1.9805 V, V_GD 1.9812 V, V_DS 1.9800 V, start included, when
       the buffer was changed; 1.9811, 1.98 and 1.98 V with the circuit of commit e0c1660,
       the circuit of the recorded run.
   * - 18
     - Power was 11.64 mW, so a reference current 4.7 % high broke the
       12 mW limit.
     - medium
     - The smaller transconductor and MT replica free core current; the
       stronger LO buffer takes part of it back.
     - mix at tt with ``--at ibias_scale=1.05`` on the extracted core
       (circuit of commit e0c1660): 11.61 mW against 11.27 mW at the nominal current,
       so row power holds with 0.39 mW to spare.
   * - 19
     - The mix bench named a net of the extraction
       (``xdut.xcore.xfold_src_p``) for its copy cascode, so
       ``signoff sim --schematic ... mix`` stopped at a singular operating
       point.
     - low
     - The fold source drains are ports of hodmix_fold and hodmix_core
       (src_p, src_n), with the same labels in the layout, and the quad's
       gate nodes likewise (gate_p, gate_n), so every whole-mixer bench
       names only ports and runs on both views.
     - ``signoff sim --schematic signoff/hodmix.toml mix --corner tt`` and
       the same bench on the extracted core both run; LVS of hodmix_core
       passes with the new ports.

Review of the redesigned core
-----------------------------

Before the redraw, a reviewer who had not made the new plan was given it and
the specification, with the task of breaking it with concrete cases on
scratch copies. Its runs were on the schematic core unless named; the
figures in the right-hand column are from the later runs that each row
names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - T1
     - The fold cascode margin is short at ss_cold (0.136 V) and ff_hot
       (0.149 V) on the schematic, because the level where the LO gates
       cross drifts from 56.5 % to 45.6 % of the supply over process. A
       wider stage-2 nfet centres it but costs 0.65 dB of MGTR step.
     - high
     - The crossing was left where it is, since the wider nfet costs more
       step. vbl was lowered by 27 mV at tt instead (R_top 110 um), for
       0.15 dB of step. The row is read on the extracted core.
     - Row fold_cascode_margin in the recorded run, after vbl was lowered
       by 27 mV at tt: ss_cold 0.159 V, ff_hot 0.185 V; ss_hot -0.096 V,
       pending with its attempts (doc/notes/fold-cascode-headroom.md).
   * - T2
     - Over eight mismatch seeds the step has a sigma of 0.89 dB, and two
       seeds fall under 6 dB.
     - medium
     - None in the circuit. The row is nominal, as the specification gives
       it; the seeds' spread is a datasheet figure, not a limit.
     - mgtr bench with the eight seeds on the schematic, outside CI:
       5.62 to 7.73 dB, sigma 0.80 dB, two seeds under 6 dB
       (doc/notes/mgtr-step.md, section "Mismatch").
   * - T3
     - The mgtr bench runs the schematic core, which lacks the wiring and
       plate capacitance of the drawing, so its step reads the wrong
       circuit.
     - high
     - ``make wires`` writes benches/core_wires.spice from the extraction
       (hodmix/wire_loads.py), and the schematic benches include it.
     - tests/test_wire_loads.py; row mgtr_iip3_gain on the schematic with
       wire loads.
   * - T4
     - No replica law found holds code 100 within one step of the whole
       mixer's optimum at every corner: the optimum vba moves from 0.512 to
       0.709 V.
     - high
     - The blended law (AT replica and a long-channel replica) is kept as
       the best of those tried (doc/notes/at-bias-law.md).
     - ``make code-scan`` (doc/data/code_scan.md); the goal stands in
       signoff/pending with the figures.
   * - T5
     - The LO buffer overstressed the stage-2 devices at ff_hot and 1.98 V.
     - medium
     - 5.1 and 3.6 kohm across the complementary pairs, stage 2 11.8/36.
     - ``make stress`` at ff_cold, -40 C, 1.98 V on the schematic (circuit of
       commit e0c1660): largest V_GS 1.9811 V, V_GD and V_DS 1.98 V.
   * - T6
     - Conversion gain has little margin at the crossings: ff at 1.62 V and
       -40 C 3.75 dB, ss with res and cap low 3.81 dB, against the 3 dB
       limit (reviewer's schematic runs).
     - low
     - None; these points are outside the locked corners and above the
       limit.
     - ``make crossings`` on the extracted core (doc/crossings.md): ss with
       res and cap low at 1.62 V and -40 C reads 3.30 dB and an IIP3 of
       -0.19 dBm, both met with little to spare; ff with res and cap high
       6.43 dB.
   * - T7
     - The README and the datasheet's conditions named the old match
       (3.3 nH) and the old sizes.
     - low
     - Both refreshed from the cells of commit 24c60a3. The shared
       architecture still names the old match; it is read-only here.
     - README, hodmix/datasheet.py.
   * - T8
     - The 10 kohm resistors across the buffer's complementary pairs burn
       0.49 mW, not the 0.2 mW assumed, and the buffer now takes 4.2 mW
       against a 3.5 mW budget.
     - low
     - Accepted: the whole mixer stays within 12 mW with 5 % more bench
       current, which the power row and its ibias_scale run show.
     - Row power; mix at tt with ``--at ibias_scale=1.05``: 11.61 mW.

The reviewer also worked cases that held: power 10.58 mW with 5 % more
reference current on the schematic; IIP3 +2.59 to +7.15 dBm over the five
corners; a switch-current sigma of 25.8 uA over the seeds; S11 -14.4 to
-24.3 dB; the IF pole at 114 MHz or more with the LO running; the LO port
passive up to 30 GHz; and the bias starting from zero at every corner.

Review of the noise and the 1.62 V stack
----------------------------------------

A review of the noise estimate and of the voltage stack of the fold branch
at 1.62 V split the noise of the recorded tt run by device and worked the
scratch points of a stack without bleed sinks and fold cascode. The rows
below take its findings in order. The runs of the right-hand column are
``signoff sim --schematic`` on scratch copies of the cells unless a row
names the recorded run; doc/notes/noise.md has their tables.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Covered by, and result
   * - 19
     - The estimate added the IF-side devices' noise at 2.46 GHz to its RF
       part (bleed sinks 27.0, R_L 3.0 source units), but in a switching
       mixer that noise stays at 2.46 GHz. The recorded run read 20.09 dB.
     - medium
     - The RF part counts every device but those of hodmix_load, which
       count at the IF alone. The post checks that the devices it reads add
       up to the spectrum, and prints the split by block.
     - tests/test_noise.py (an IF-side device raised at the sideband leaves
       the figure unchanged, an RF-side one raises it, an unread device
       fails). The recorded run of commit cd2ce8e reads 18.59 dB on the
       extracted core, against 20.09 dB by the old count.
   * - 20
     - The IF side (bleed sinks and R_L) is 42.8 of the 68.8 source units
       at tt (noise bench, schematic, circuit of commit a6bb069), and the
       parts this revision does not touch take about 13 of the 25.1 that
       14 dB allows, so even a third of the bleed noise would miss.
     - high
     - The budget is written as a sum in doc/notes/noise.md. The bleed
       sinks stay, because the attempts that cut their noise cost the
       binding step (rows 22 and 23).
     - Reported rows nf_part_* of the noise bench (recorded run of commit
       cd2ce8e: bleed sinks and R_L 45.3 of 72.2 units); noise attempts 2
       to 5: 15.80 to 17.98 dB, each with less step. Row nf_dsb stays
       pending.
   * - 21
     - The fold sources and cascodes take 16.3 units (recorded run of
       commit cd2ce8e, extracted core), twice what the budget leaves them.
     - high
     - An uncascoded 160/0.5 source at g_m/I_D 4.9 takes 11.7 units, not
       the 7.5 that g_m alone predicts. The cascode stays, because the split
       runs show that the step needs it (row 22).
     - Noise attempt 1: fold 11.7 units, NF 13.97 dB, step -0.90 dB.
       ``make split-stack``: with the cascoded sources made ideal currents
       the AT-on IIP3 falls from +6.64 to +2.76 dBm.
   * - 22
     - Without bleed and cascode the step reads -1.24 dB and the AT-on IIP3
       falls near +2 dBm; the fold branch then sets the IM3.
     - high
     - Split one element at a time (``make split-stack``). The bleed sinks'
       and the cascode's own IM3 is part of what the AT cancels at tt, and
       with both ideal or gone the AT-on IIP3 stays near +5 dBm over the AT
       bias, the IF common mode and the fold current. The stack of commit
       a6bb069 is kept.
     - split_ideal_bleed 2.83 dB, split_ideal_fold 4.62 dB, split_stack
       5.16 dB at best. Levers that reach 6 dB on split_stack: an ideal IF
       common-mode short, 20 ps LO edges, a 0.75 times transconductor
       (gain 2.3 dB lower). Row mgtr_iip3_gain met in the recorded run of
       commit cd2ce8e (7.63 dB).
   * - 23
     - A degenerated bleed sink at a 0.35 V common mode sits near its
       V_DS(sat) + I R_s, where the first circuit's sinks made IM3.
     - high
     - Not taken. Run as noise attempt 2, it broke the step and the gain at
       ff_cold.
     - Noise attempt 2: NF 15.80 dB, step 2.23 dB, gain 2.83 dB at ff_cold,
       IIP3 -1.48 dBm at ff_cold and no figure at ss_hot.
   * - 24
     - Without a bleed the IF common mode follows R_L I_sw from 0.52 V
       (ff_cold) to 1.07 V (ss_hot), the switches go into triode and the
       fold source loses its margin at ss_hot.
     - high
     - No bleed-free stack is kept, so the bound is not built. The mix bench
       prints the IF common mode, a reported row at every corner, and the
       datasheet's IF port row gives its range. The fold cascode margin at
       ss_hot stays pending.
     - Noise attempt 1: IF common mode 0.52 to 1.08 V, gain 0.18 dB at
       ss_hot. With ideal 0.9 mA IF sinks at ss_hot its fold node peaks at
       1.12 V against a source V_SD(sat) of 0.44 V, a margin near 0.06 V.
   * - 25
     - A buffer with no standing current brings back the stage-1 overshoot,
       and the 3.6 kohm output resistor alone carries about 0.9 mW.
     - medium
     - Nine buffers were run without the output resistor or with a larger
       one (doc/notes/lo-buffer-power.md). Each either overstresses a device
       on the first LO edge at ff and 1.98 V, at -40 or at 125 C, or breaks
       the fold cascode margin at ss_cold, except one that saves 0.23 mW
       for 0.48 dB of step. The buffer of commit a6bb069 is kept.
     - Stress at ff_cold and ff_hot, mix at tt, ss_cold and ff_hot, mgtr at
       tt, schematic, for each buffer. The 11 mW target with 5 % more bench
       current stays open in signoff/pending.
   * - 26
     - Code 100 is three to four codes from the best at four corners, and a
       new fold termination would move the optimum again.
     - medium
     - The stack is unchanged, so the committed code scan (make code-scan,
       circuit of commit e0c1660, which is that of a6bb069) still holds
       and the AT law stays.
     - doc/data/code_scan.md; project:at_bias_law in signoff/pending.
