# Datasheet data

These files feed `make datasheet` (`hodmix/datasheet.py`). Each curve CSV is
written by its make target, and its first line names that target, the
`signoff sim` command, the commit that the runs started from, the netlist and
the CPU time. The runs use `signoff/datasheet/hodmix_datasheet.toml`, which
includes `signoff/hodmix.toml` and is not run by CI.

| File | Written by | Contents |
|---|---|---|
| iip3_code.csv | `make curve-iip3` | IIP3 at tt for each shift code with aux_en high, and at code 100 with aux_en low, with the mean of vba over the second window |
| gain_temperature.csv | `make curve-gain` | conversion gain and supply power at tt, -40 to 125 C, at 1.62, 1.8 and 1.98 V |
| s11_sweep.csv | `make curve-s11` | S11 from 2.30 to 2.60 GHz in 10 MHz steps at the five corners |
| signoff/table.md, signoff/values.csv | `make record` | a whole `signoff run signoff/hodmix.toml`, with its command, commit and date on the first line |
| code_scan.csv, code_scan.md | `make code-scan` | IIP3 and both floor margins for each shift code at each corner, with the commit of each run, and each corner's best code and whether code 100 is within one step of it |
| sweep_tt.csv, sweep_ss_hot.csv, sweep_summary.json | `make sweep` | input power sweep of the Verilog-A model fitted afresh at tt and at ss_hot, the corner of lowest IIP3, and its IIP3 and P1dB |

The curve runs simulate the whole mixer with the extracted hodmix_core
(capacitance only) and the schematics of hodmix_load, hodmix_bias and
hodmix_lobuf, one run a point and three at a time. `make record` refuses a
run whose input files differ from those of the commit that it is given.
