thulc8 settling run: the loop with the VCO and the divider behavioural, every other block as transistors
* Run 1 of the architecture's loop runs (design review R3-2, R3-17). Transistors, wired as in
* spice/thulc8.sp: bias_cgm, vrefs, ldo_v, ldo_d, refbuf, pfd, cp_p (R_p, C_r), cp_i (C_int),
* viwin, lockwin. Behavioural, fitted by bench/loop.py to their block benches at this corner
* (bench/decks/vco_behav.sp, div_behav.sp, inlined by bench/loop.py): the VCO as its phase,
* drawing the core's and the output buffer's measured currents from vddv; the /32 divider as its
* feedback edge after its measured delay, drawing its measured current from vddd. The bias
* outputs that fed them (VCO tail, CML dividers, output buffer) end in 0.6 V, their diodes' level.
* Start: the VCO is off frequency by foff (vi starts at vi0, where the fitted curve gives
* ftgt + foff) and the first fb edge lags the first reference edge by tlag. After nstep reference
* edges the reference steps by dstep (later), after the settled window, for the model comparison.
* bench/loop.py sets the parameters below (the last .param wins) and appends the .control.
.param fref=250e6 nn=32 tref0=2n tlag=0.7n tcp0=3.2n tdiv=200p nstep=550 dstep=100p
.param vi0=0.6 ftgt=8e9 c0=8e9 c1=500e6 c2=0 c3=0 c4=0 kp=400e6 kvbv=0 kpush=0
.param vpz=0.6 vbvz=1.0 vddvz=1.0
.param ivco=5e-3 iob=0 idd=1e-3 qfb=0
vdda vdda 0 {vdd}
* reference: a 1.2 V square of 80 ps edges from a 50 Ohm generator, its first rising edge
* crossing half-way at tref0; nstep edges, then the same square delayed by dstep (the two PULSE
* sources in series, the first stopped after nstep pulses). PULSE corners are breakpoints, so the
* time step resolves every reference edge (the kit's OSDI transistors give ngspice no truncation
* error to do it with).
vgen1 refg refg2 pulse(0 {vdd} {tref0-40p} 80p 80p {0.5/fref-80p} {1/fref} {nstep})
vgen2 refg2 0 pulse(0 {vdd} {tref0-40p+nstep/fref+dstep} 80p 80p {0.5/fref-80p} {1/fref})
rgen refg ref 50
* the logic's outputs as in the locked state
ven_bias en_bias 0 {vdd}
vfast fast 0 0
ven_ldo_v en_ldo_v 0 {vdd}
ven_ldo_d en_ldo_d 0 {vdd}
* the pumps are enabled at tcp0, after the first fb edge has cleared the detector's state from the
* operating point (UP or DN may sit high there)
ven_cp en_cp 0 pwl(0 0 {tcp0} 0 {tcp0+50p} {vdd})
vhold hold_vi 0 0
* bias, references, regulators (transistors)
xbias vdda 0 en_bias vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
vlvco ib_vco 0 0.6
vld1 ib_d1 0 0.6
vld2 ib_d2 0 0.6
vlob ib_ob 0 0.6
xrefs vdda vddd fast vref vmid vbv refs_ready 0 vrefs
xldov vdda vref vddv_o ib_lv en_ldo_v pgood_v 0 ldo
xldod vdda vref vddd_o ib_ld en_ldo_d pgood_d 0 ldo
* the regulators' loads
vsv vddv_o vddv 0
vsd vddd_o vddd 0
* behavioural VCO and divider, fitted at this corner
xvco ph vp vi vbv vddv 0 vco_behav c0={c0} c1={c1} c2={c2} c3={c3} c4={c4} kp={kp} kvbv={kvbv}
+ kpush={kpush} vpz={vpz} vbvz={vbvz} vddvz={vddvz} ftgt={ftgt} ivco={ivco} iob={iob}
xdiv ph fb vddd 0 div_behav nn={nn} fref={fref} t0={tref0 + tlag - tdiv} tdiv={tdiv} idd={idd} qfb={qfb}
* receiver, detector, pumps and loop filter, windows (transistors)
xrb ref refd vddd 0 refbuf
xpfd refd fb up upb dn dnb vddd 0 pfd
xcpp up upb dn dnb en_cp vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb en_cp hold_vi vi vmid ii vdda 0 cp_i
xviw vi vddd 0 vi_lo vi_hi viwin
xlw up dn refd phase_ok vddd 0 lockwin
.ic v(ph)=0 v(vi)={vi0}
.include vco_behav.sp
.include div_behav.sp
