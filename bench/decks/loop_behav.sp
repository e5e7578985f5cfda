thulc8 behavioural loop: ideal VCO (phase integrator), tri-state PFD, two pumps, dual-path filter, /32
* The architecture's loop constants (Loop): K_p = K_i = 400 MHz/V, I_p = 0.75 mA into R_p = 2.5 kOhm
* to vmid with C_r = 2 pF, I_i = 75 uA onto C_int = 20 pF, N = 32, f_ref = 250 MHz.
* f_c = K_p*I_p*R_p/(2*pi*N) = 3.7 MHz; w_c/w_z = (K_p*I_p*R_p)^2*C_int/(N*K_i*I_i) = 11.7.
* The same stimulus serves the transistor loop: the reference is a 250 MHz square at vdd levels,
* and the loop starts near lock: the VCO's free frequency is off by foff and the first feedback
* edge lags by tlag. Figures come from the waveform (bench/loop.py reads it).
.param fref=250e6 nn=32 kp=400e6 ki=400e6 ip=0.75e-3 rp=2.5e3 cr=2e-12 ii=75e-6 cint=20e-12
.param vmid=0.6 vi0=0.6 foff=8e6 tlag=300e-12 vlog=1.0
* reference: 250 MHz square at vdd levels, first rising edge at 1 ns
vref ref 0 pulse(0 {vdd} 1n 20p 20p {0.5/fref-20p} {1/fref})
* VCO as a phase integrator. theta is the VCO's phase ahead of 32 reference cycles, in VCO
* cycles: d(theta)/dt = f_vco - N*f_ref, with f_vco = N*f_ref + foff + K_p*(vp-vmid) + K_i*(vi-vi0).
* Feedback: a square of phase fref*t + theta/N, started tlag late.
bth 0 theta i = {foff} + {kp}*(v(vp)-{vmid}) + {ki}*(v(vi)-{vi0})
cth theta 0 1 ic=0
bfb fbv 0 v = {vdd} * (sin(2*pi*({fref}*(time-1n-{tlag}) + v(theta)/{nn})) >= 0 ? 1 : 0)
rfb fbv fb 1
cfb fb 0 0.1p
* tri-state PFD: two flip-flops clocked by ref and fb with D = 1, reset together after 70 ps
aref [ref fb] [refd fbd] adc1
.model adc1 adc_bridge(in_low={vlog/2} in_high={vlog/2} rise_delay=1e-12 fall_delay=1e-12)
aup one refd nc1 rst up upn dff1
adn one fbd nc2 rst dn dnn dff1
.model dff1 d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=5e-12 fall_delay=5e-12)
aand [up dn] rst and1
.model and1 d_and(rise_delay=50e-12 fall_delay=5e-12)
aone one pull1
.model pull1 d_pullup
anc1 nc1 pull0
anc2 nc2 pull0
.model pull0 d_pulldown
ada [up dn] [upa dna] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)
* proportional pump into R_p to vmid with C_r; integral pump onto C_int (UP raises both)
bcp 0 vp i = {ip}*(v(upa)-v(dna))
rp vp vm {rp}
vm vm 0 {vmid}
cr vp 0 {cr}
bci 0 vi i = {ii}*(v(upa)-v(dna))
cint vi 0 {cint}
.ic v(vi)={vi0} v(vp)={vmid} v(theta)=0
.options method=trap
.control
set num_threads=1
save v(ref) v(fb) v(vp) v(vi)
tran 2p 2u 0 2p uic
wrdata loop.dat v(ref) v(fb) v(vp) v(vi)
.endc
.end
