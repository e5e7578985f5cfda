# Supply sweeps

Test input for tests/test_sweep.py (an earlier document, cut short), not a result.

## A tone through the whole transistor loop

Intro.

### tt, 2 MHz

The run with the tone: commit 92d5f9b+, `bench/sweep_supply.py --corner tt --loop-tone 2`, 2026-12-23 12:32 UTC to 13:18 UTC (77.0 CPU-minutes, 2 run(s)); the run without ripple: commit 92d5f9b+, 2026-12-23 12:32 UTC to 13:18 UTC; read by commit 1cc317d, `bench/sweep_supply.py --corner tt --loop-tone 2 10 --reuse-floor --periods 2`, 2026-12-23 13:25 UTC to 13:51 UTC, 28.6 CPU-minutes. Band 93, tail code 14, vi 0.5905 V (bisected: 8.00008 GHz, 1 run(s), 1.3 CPU-minutes); the tone from 49.1 ns, read over 1 period(s) from 149.1 ns. vdda read 10.00 mV peak; vddv carried 0.0205 of it (0 deg).

| edge | transistors ps/V (deg) | trend orders 0-3: ps/V | fs rms at 20 mV p-p | model at 8 GHz ps/V (deg) | fs rms | model, loop's band and vi ps/V (deg) | fs rms |
|---|---|---|---|---|---|---|---|
| VCO output | 41.91 (152) | 32.6 to 52.6 | 296.4 | 57.67 (-24) | 407.8 | 57.88 (-25) | 409.2 |
| sampling (sampler gate) | 38.74 (149) | 29.4 to 49.7 | 273.9 | 57.39 (-24) | 405.8 | 57.60 (-25) | 407.3 |
| sampling less VCO output (outbuf) | 3.99 (8) | – | 28.2 | 0.31 (-180) | 2.2 | 0.31 (-180) | 2.2 |
| feedback | 69.47 (166) | 62.9 to 76.0 | 491.2 | – | – | – | – |

VCO output, transistors against the model at 8 GHz: 0.73 times its size, +176 degrees from its phase. The sampling edge's 274 fs rms is within the 700 fs limit at this tone.

The model's paths at 8 GHz (band 81, vi 0.606 V), fs rms: vco 15.2, code 3.2, vmid 23.9, vbv 51.6, refbuf 6.5, div 241.9, pfd 124.7, outbuf 2.2.

### slow, 2 MHz

The run with the tone: commit e097831, `bench/sweep_supply.py --corner slow --loop-tone 2`, 2026-12-23 13:47 UTC to 14:21 UTC (67.0 CPU-minutes, 2 run(s)); the run without ripple: commit e097831, 2026-12-23 13:47 UTC to 14:21 UTC; read by commit e097831, `bench/sweep_supply.py --corner slow --loop-tone 2`, 2026-12-23 13:33 UTC to 14:21 UTC, 80.9 CPU-minutes. Band 76, tail code 12, vi 0.6008 V (bisected: 7.99967 GHz, 3 run(s), 2.7 CPU-minutes); the tone from 47.5 ns, read over 1 period(s) from 147.5 ns. vdda read 10.00 mV peak; vddv carried 0.0173 of it (11 deg).

| edge | transistors ps/V (deg) | trend orders 0-3: ps/V | fs rms at 20 mV p-p | model at 8 GHz ps/V (deg) | fs rms | model, loop's band and vi ps/V (deg) | fs rms |
|---|---|---|---|---|---|---|---|
| VCO output | 132.92 (149) | 118.1 to 151.0 | 939.9 | 54.87 (-10) | 388.0 | 54.87 (-11) | 388.0 |
| sampling (sampler gate) | 131.37 (148) | 116.7 to 149.3 | 928.9 | 54.55 (-10) | 385.8 | 54.56 (-11) | 385.8 |
| sampling less VCO output (outbuf) | 1.98 (7) | – | 14.0 | 0.33 (-170) | 2.4 | 0.33 (-170) | 2.4 |
| feedback | 162.13 (160) | 153.0 to 170.8 | 1146.5 | – | – | – | – |

VCO output, transistors against the model at 8 GHz: 2.42 times its size, +159 degrees from its phase. The sampling edge's 929 fs rms is OVER the 700 fs limit at this tone.

The model's paths at 8 GHz (band 66, vi 0.606 V), fs rms: vco 1.8, code 0.0, vmid 16.8, vbv 47.2, refbuf 6.2, div 232.1, pfd 124.2, outbuf 2.4.
