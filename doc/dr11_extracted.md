Made by `bench/dr11_table.py` from the runs of `make dr11` at 4e230df, 22 Dec 2026 21:15-21:22 UTC: the VCO bench (`bench/vco.py --analog`, the bench `vco` of `signoff/thulc8_vco.toml`) on the schematics and on the four extracted cells (vco_bank, vco_varp, vco_vari, vco_pair; capacitance only), both with today's schematics and the same coils (spice/coils.sp). A generated file: rerun `make dr11`, do not edit.

| corner | figure | unit | schematic | extracted | change |
|---|---|---|---|---|---|
| tt | f_low: code 127, vi 0.3 V | GHz | 7.957 | 7.470 | -6.1 % |
| tt | f_high: code 0, vi 0.9 V | GHz | 10.456 | 8.913 | -14.8 % |
| tt | least adjacent-code overlap | % | 93.5 | 93.0 | -0.5 % |
| tt | K_p at vmid | MHz/V | 452 | 372 | -17.7 % |
| tt | K_i over vi 0.3 to 0.9 V | MHz/V | 550 | 473 | -14.0 % |
| tt | largest bank step | % | 0.307 | 0.270 | -12.0 % |
| tt | start-up margin (gm Rp / 2) |  | 1.74 | 1.70 | -2.7 % |
| slow | f_low: code 127, vi 0.3 V | GHz | 7.804 | 7.329 | -6.1 % |
| slow | f_high: code 0, vi 0.9 V | GHz | 10.445 | 8.848 | -15.3 % |
| slow | least adjacent-code overlap | % | 92.2 | 91.9 | -0.3 % |
| slow | K_p at vmid | MHz/V | 458 | 375 | -18.2 % |
| slow | K_i over vi 0.3 to 0.9 V | MHz/V | 485 | 444 | -8.5 % |
| slow | largest bank step | % | 0.365 | 0.291 | -20.4 % |
| slow | start-up margin (gm Rp / 2) |  | 1.40 | 1.37 | -2.2 % |
| fast | f_low: code 127, vi 0.3 V | GHz | 8.106 | 7.605 | -6.2 % |
| fast | f_high: code 0, vi 0.9 V | GHz | 10.434 | 8.958 | -14.1 % |
| fast | least adjacent-code overlap | % | 94.5 | 94.0 | -0.5 % |
| fast | K_p at vmid | MHz/V | 491 | 389 | -20.7 % |
| fast | K_i over vi 0.3 to 0.9 V | MHz/V | 625 | 504 | -19.3 % |
| fast | largest bank step | % | 0.278 | 0.244 | -12.3 % |
| fast | start-up margin (gm Rp / 2) |  | 1.95 | 1.91 | -2.0 % |
