noise_edges: the edges whose noise sets the detector's floor: ref through refbuf, 8 GHz through the divider to fb, both into the pfd
* As in the chip, on an ideal vddd of 1.0 V (its noise is noise_vddd's): the outside reference
* (CMOS at vdd, 100 ps edges, 50 ohm) into refbuf; the VCO's outputs (centre at vddv = 1.0 V,
* 0.45 V peak a side, 8 GHz) through the tank's ~140 ohm a side into the divider; refbuf's output
* and fb into the pfd, which drives both pumps (idle, outputs held) and lockwin. bench/noise.py
* reads the saved window (.save lines it adds at the marker) around one fb edge and the ref edge
* next to it, finds each cell's switching nodes between its input's edge and its output's edge,
* and rebuilds every one's operating point at its switching instant (noise_hold).
.param tref=1.88n
* tref: the ref edge's delay. bench/noise.py runs the deck once as it stands to find fb's second
* rising edge and refbuf's delay, then again with tref moved so that refbuf's output meets that
* edge as in lock (UP and DN overlapping by the detector's reset), saving the window around it
vvddd vddd 0 dc 1.0
vvdda vdda 0 dc {vdd}
vrefsrc refs 0 pulse(0 {vdd} {tref} 100p 100p 1.9n 4n)
rref refs ref 50
xrb ref refd vddd 0 refbuf
vip ips 0 dc 1.0 sin(1.0 0.45 8e9)
vin ins 0 dc 1.0 sin(1.0 -0.45 8e9)
rip ips outp 140
rin ins outn 140
ib1 vdda ib1 50u
ib2 vdda ib2 50u
xdiv outp outn fb tap ib1 ib2 vddd 0 divider
ctap tap 0 5f
xpfd refd fb up upb dn dnb vddd 0 pfd
xcpp up upb dn dnb vdda vp vmid ip vdda 0 cp_p
xcpi up upb dn dnb vdda 0 vi vmid ii vdda 0 cp_i
iip ip 0 75u
iii ii 0 75u
vvmid vmid 0 dc 0.6
vvp vp 0 dc 0.6
vvi vi 0 dc 0.6
xlw up dn refd phase_ok vddd 0 lockwin
clw phase_ok 0 5f
.nodeset v(xdiv.d2p)=0.9 v(xdiv.d2n)=0.8 v(xdiv.d4p)=0.9 v(xdiv.d4n)=0.8
* the divider's nets, 1 Gohm each to ground (no DC path without a clock)
* shunts here
* saves
.options method=trap
.control
set num_threads=1
set filetype=ascii
* to past fb's second rising edge (4.5 and 8.5 ns at tt), the divider in its steady state; the
* bench's second run saves from 1.6 ns before that edge to 1.4 ns after it; 2 ps steps (60 a VCO cycle)
tran 2p 12n 0 2p
write edges.raw
.endc
.end
