* div_behav: the /32 divider as its feedback edge, for the settling run (bench/decks/loop_settle.sp).
* Fitted by bench/loop.py to the divider bench at the corner (bench/divider.py):
*   fb rises when fref*(t - t0 - tdiv) + ph/nn crosses an integer
* (ph: the VCO's phase ahead of nn*fref*t in VCO cycles, from vco_behav; t0 sets the start's phase;
* tdiv the VCO-edge-to-fb-edge delay). The edge is a tanh of tr 10-90 % at vddd's level (the TSPC
* stage's rail), through rout onto the detector's input.
* Supply: the divider's mean current from vddd (idd), of which qfb is drawn as a charge on each
* rising fb edge (the 250 MHz content that reaches ldo_d) and the rest as a steady current.
.subckt div_behav ph fb vddd vss nn=32 fref=250e6 t0=0 tdiv=200e-12 tr=40e-12 rout=200
+ idd=1e-3 qfb=0
* phase of fb in reference cycles, and a 0..1 square with tanh edges (eps from tr: 2*atanh(0.8) = 2.197)
bsq sq vss v = 0.5*(1 + tanh(sin(2*pi*({fref}*(time - {t0} - {tdiv}) + v(ph)/{nn}))
+ / ({tr*2*pi*fref/2.197})))
bfb fbi vss v = v(vddd)*v(sq)
rfb fbi fb {rout}
* supply current: steady part, and qfb on each rising edge of the square
bdc vddd vss i = ({idd - qfb*fref})
bq vddd vss i = {qfb}*max(ddt(v(sq)), 0)
.ends div_behav
