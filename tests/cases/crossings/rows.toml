# rows for tests/test_crossings.py: one of each kind the driver meets
[[spec]]
name = "f_low"
figure = "blocks.f_low_ghz"
max = 7.84
unit = "GHz"

[[spec]]
name = "f_high"
figure = "blocks.f_high_ghz"
min = 8.16
unit = "GHz"

[[spec]]
name = "viwin_lo"
figure = "blocks.viwin_lo_v"
min = 0.48
max = 0.52
unit = "V"

[[spec]]
name = "dr11_bank_low"
figure = "blocks.f_low_ghz"
max = 7.3
unit = "GHz"
corners = ["tt"]

[[spec]]
name = "ref_spur"
figure = "pfdcp.spur_dbc"
max = -45
