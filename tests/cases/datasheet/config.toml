# A small configuration for tests/test_datasheet.py, with real bench decks

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[bench]]
name = "mix"
deck = "benches/mix.sp"

[[bench]]
name = "mgtr"
deck = "benches/mgtr.sp"

[[spec]]
name = "gain"
figure = "mix.cg_db"
min = 3
unit = "dB"
about = "Gain of the test"

[[spec]]
name = "step"
figure = "mgtr.iip3_gain_db"
min = 6
unit = "dB"
about = "Step of the test"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "model_error"
figure = "model.iip3_error_db"
max = 1.5
unit = "dB"
about = "Model error of the test"
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "area"
figure = "$core.area_um2"
unit = "um2"
about = "Area of the test"
stretch = true
