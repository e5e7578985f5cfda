sampler: the load of outbuf: gate capacitance at vb, on-resistance and tracking bandwidth
* gate at vb = 1.0 V (the sampling instant) and at 1.25 V (top of the clock), input at 0.5 V
vg clk 0 dc 1.0 ac 1
vsig vin 0 dc 0.5
x1 clk vin vhold 0 sampler
vg2 clk2 0 dc 1.25
vt vin2 0 dc 0.5 ac 1
x2 clk2 vin2 vhold2 0 sampler
* on-resistance: 5 mV across the switch, gate at the top of the clock
vg3 clk3 0 dc 1.25
vt3 vin3 0 dc 0.505
vh3 vhold3 0 dc 0.5
x3 clk3 vin3 vhold3 0 sampler
.control
set num_threads=1
op
let sampler_ron_ohm = 0.005/(-i(vt3))
print sampler_ron_ohm
set ron_v = $&sampler_ron_ohm
ac lin 1 8g 8g
let sampler_cg_ff = imag(-i(vg))/(2*pi*8e9)*1e15
print sampler_cg_ff
* the hold node's -3 dB frequency from the input at the top of the clock
ac dec 20 10meg 100g
meas ac sampler_bw_hz when vdb(vhold2)=-3.0103
let sampler_bw_ghz = sampler_bw_hz/1e9
print sampler_bw_ghz
.endc
.end
