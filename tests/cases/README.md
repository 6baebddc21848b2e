# Test inputs

The records and raw files here are written by `tests/test_iip3.py` and
`tests/test_noise.py` on every run, from fixed seeds, and are not committed.

`datasheet/` holds small inputs of the datasheet generator, made up for
`tests/test_datasheet.py` and committed: a recorded table and values with
their configuration, curve CSVs, and a model power sweep computed from a
gain of 6 dB, an IIP3 of +10 dBm and a P1dB of -2 dBm at tt (5 dB, +8 dBm
and -3 dBm at ss_hot). None of them is a simulation result.
