# Test inputs

The records and raw files here are written by `tests/test_iip3.py` and
`tests/test_noise.py` on every run, from fixed seeds, and are not committed.
