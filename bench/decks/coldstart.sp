coldstart: every rail at 0 V, vdda ramps up, the sequencer's enables in their order (DR-1, DR-2, R3-9, R3-14)
* The transistor cells of the start-up path: bias_cgm, vrefs, ldo_v and ldo_d with stand-ins for
* their loads, refbuf_a and the TSPC /2 making the logic clock from the reference on vdda alone,
* and the VCO's varactor cells and tail source, whose gates the search needs settled.
*
* vdda: a supply's soft start, 0 to vdd in 1 us (a smooth S-curve, 10 to 90 % in about 0.8 us),
* through 0.5 ohm, with 100 pF standing in for the chip's decoupling. The power-on reset releases
* the sequencer at 1.0 us (vdda at its final value); the sequencer's times below count from there.
vsup vsup 0 dc {vdd} pwl(0 0 0.1u {0.028*vdd} 0.2u {0.104*vdd} 0.3u {0.216*vdd} 0.4u {0.352*vdd}
+ 0.5u {0.5*vdd} 0.6u {0.648*vdd} 0.7u {0.784*vdd} 0.8u {0.896*vdd} 0.9u {0.972*vdd} 1u {vdd})
rsup vsup vdda 0.5
cdec vdda 0 100p
*
* The outside reference: 250 MHz CMOS at 1.2 V from its own supply, 100 ps edges, through 50 ohm
* (the board's driver and trace) onto the reference pad. It runs from 0.9 us (vdda at 97 % of its
* value; 25 periods before the sequencer starts) to 1.4 us: the logic clock is read over 1.0 to
* 1.4 us, vdda settled and vddd still off (DR-1). It is then held low: every edge costs the whole
* deck small steps, and the rest of the bench does not need the clock (these 125 periods cost
* about half the bench's time; against 225 from 0.5 us, bench/coldstart.py: the same clock, every
* time within 0.1 %, the gate errors within 2 % at tt and 0.1 % at slow).
vrefin refs 0 dc 0 pulse(0 1.2 0.9u 100p 100p 1.9n 4n 125)
rref refs ref 50
*
* The sequencer (logic on clk, outputs at vdda level, so each is vdda times its state): reset
* closes byp; at 1.0 us en_bias and fast (refs, 1.75 us); at 1.5 us, ready having risen, both
* rails, inside the fast pulse, so that vmid's buffer (on vddd), vbv and the varactor gates
* (lifted by the tank's step to vddv through their coupling capacitors) settle while the filters
* are bypassed; the search may begin once pgood, ready and the gates are settled: byp opens at
* 3.0 us.
* Each state is a source: 0 V in the transient, 1 in the operating point (dc), which so gives
* every node's final value (enables on, fast low, byp open). 1 ns edges.
vsbias sbias 0 dc 1 pwl(0 0 1.0u 0 1.001u 1)
vsfast sfast 0 dc 0 pwl(0 0 1.0u 0 1.001u 1 2.75u 1 2.751u 0)
vsldo sldo 0 dc 1 pwl(0 0 1.5u 0 1.501u 1)
vsbyp sbyp 0 dc 0 pwl(0 1 3.0u 1 3.001u 0)
bbias en_bias 0 v = v(vdda)*v(sbias)
bfast fast 0 v = v(vdda)*v(sfast)
bldov en_ldo_v 0 v = v(vdda)*v(sldo)
bldod en_ldo_d 0 v = v(vdda)*v(sldo)
bbyp byp 0 v = v(vdda)*v(sbyp)
*
* bias: ib_lv, ib_ld to the regulators, ib_vco to the tail source; the others into diodes like
* their blocks' mirrors (dividers, output buffer on their rails; pump mirrors on vdda)
xbias vdda 0 en_bias vref ib_vco ib_d1 ib_d2 ib_ob ib_lv ib_ld ip ii bias_cgm
xd1 ib_d1 ib_d1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd2 ib_d2 ib_d2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd3 ib_ob ib_ob 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
xd7 ip ip vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 m=1
xd8 ii ii vdda vdda sg13_lv_pmos w=20u l=0.5u ng=4 m=1
*
* references and the two regulators
xrefs vdda vddd fast vref vmid vbv refs_ready 0 vrefs
xldov vdda vref vddv ib_lv en_ldo_v pgood_v 0 ldo
xldod vdda vref vddd ib_ld en_ldo_d pgood_d 0 ldo
*
* ldo_v's load: the VCO's tail source (5 mA from ib_vco) under a 120 ohm stand-in for the pair
* and tail coil (x sits near 0.4 V), and 143 ohm for the output buffer (7 mA at 1.0 V): ~12 mA.
* ldo_d's load: 125 ohm for the dividers, detector and windows (8 mA at 1.0 V); vrefs' vmid and
* vbv buffers are on it as cells.
rpair vddv x 120
xts x ib_vco byp 0 vco_tailsrc
robuf vddv 0 143
rdiv vddd 0 125
*
* the varactor cells with the tank nodes at vddv (the coil's centre tap); vp sits at vmid through
* Rp and vi is held at vmid (hold_vi) until the search closes the loop
xvp vddv vddv vmid vbv byp 0 vco_varp
xvi vddv vddv vmid vbv byp 0 vco_vari
*
* the logic clock: refbuf_a and a TSPC /2 on vdda, loaded by an estimate of the clock tree
xrba ref refa vdda 0 refbuf_a
xclk refa clk clkb vdda 0 tspc_div2
cclk clk 0 20f
* trap damped: less damped (xmu 0.49) the run stops at a reference edge at tt and at ff, 1.14 V,
* 125 C (time step too small at a node held at its rail);
* against 0.49 the gates move 0.04 mV, times 1 ns, the rails' peak 3 mV at most
* (gear stops the same way at ff, 1.14 V, 125 C)
.options method=trap xmu=0.45
.control
set num_threads=1
* the end state (every enable at its dc value, byp open, fast low): each node's final value
op
echo "cs_final vref $&v(vref) vmid $&v(vmid) vbv $&v(vbv) vddv $&v(vddv) vddd $&v(vddd)"
echo "cs_final gvpp $&v(xvp.gP) gvpn $&v(xvp.gN) gvip $&v(xvi.gP) gvin $&v(xvi.gN) gts $&v(xts.g)"
* from every node at 0 V (uic): 3.6 us, steps of at most 0.5 ns (at 1 ns the run stops at a
* reference edge at tt and fast, time step too small at xbias.enb)
tran 0.5n 3.6u 0 0.5n uic
set wr_singlescale
set wr_vecnames
option numdgt=7
* the logic signals at the simulator's own time points (edges resolved)
wrdata cs_logic.txt v(vdda) v(ref) v(clk) v(vddd) v(en_bias) v(en_ldo_v) v(pgood_v) v(pgood_d) v(refs_ready) v(byp)
* the analog nodes on a 1 ns grid
linearize v(vdda) v(vref) v(vmid) v(vbv) v(vddv) v(vddd) v(xvp.gP) v(xvp.gN) v(xvi.gP) v(xvi.gN) v(xts.g)
wrdata cs_analog.txt v(vdda) v(vref) v(vmid) v(vbv) v(vddv) v(vddd) v(xvp.gP) v(xvp.gN) v(xvi.gP) v(xvi.gN) v(xts.g)
.endc
.end
