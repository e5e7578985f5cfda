[[spec]]
name = "f_low"
figure = "blocks.f_low_ghz"
max = "7.84"
