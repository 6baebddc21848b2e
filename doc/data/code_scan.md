IIP3 against the shift code at each corner, from code_scan.csv (make code-scan). A corner is judged only when all eight codes have a figure.

| Corner | Best code | IIP3 at best | IIP3 at 100 | 100 within one step of best | Codes without a figure |
|---|---|---|---|---|---|
| tt | 100 | +6.59 dBm | +6.59 dBm | yes | none |
| ss_cold | 001 | +3.85 dBm | +2.50 dBm | no | none |
| ss_hot | 111 | +3.83 dBm | +0.44 dBm | no | none |
| ff_cold | 001 | +3.91 dBm | +2.69 dBm | no | none |
| ff_hot | 000 | +7.51 dBm | +6.27 dBm | no | none |
