Recorded by make record from signoff run signoff/test.toml, commit 1234567, run on 2026-01-02.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the test | at least 3 | 4.5 | dB | ss_hot | 4.5 | 7 | met on the schematic |
| Step of the test | at least 6 | 2.5 | dB | tt | 2.5 | 2.5 | missed on the schematic |
| Model error of the test | at most 1.5 |  | dB |  |  |  | not measured |
| Area of the test | no limit | 1000 | um2 | the bounding box of core | 1000 | 1000 | measured (stretch) |
