[[spec]]
name = "viwin_lo"
figure = "blocks.viwin_lo_v"
min = 0.52
max = 0.48
