* cml_div2 #2 highest dividing frequency, driven like #1's output (0.70 V common mode, 0.13 V peak: its least swing, at slow)
vdd1 vddd 0 1.0
* each copy: its own differential sine (common mode 0.7 V, 0.13 V peak a side), the cell
* with 50 uA sourced into ib (from bias_cgm in the chip); .ic tips the latches off their balanced point.
* With load, each copy drives a second cml_div2 (its real load, #2) instead of an open output.
* A copy passes when op - on has
* exactly 8 rising zero crossings in 16 input cycles after 1 ns and swings >= 0.2 V peak-to-peak.
vp0 ip0 0 dc 0.7 sin(0.7 0.13 2e9)
vn0 in0 0 dc 0.7 sin(0.7 -0.13 2e9)
ib0 vddd ib0 50u
xd0 ip0 in0 op0 on0 ib0 vddd 0 cml_div2
.ic v(op0)=0.9 v(on0)=0.8
vp1 ip1 0 dc 0.7 sin(0.7 0.13 3e9)
vn1 in1 0 dc 0.7 sin(0.7 -0.13 3e9)
ib1 vddd ib1 50u
xd1 ip1 in1 op1 on1 ib1 vddd 0 cml_div2
.ic v(op1)=0.9 v(on1)=0.8
vp2 ip2 0 dc 0.7 sin(0.7 0.13 4e9)
vn2 in2 0 dc 0.7 sin(0.7 -0.13 4e9)
ib2 vddd ib2 50u
xd2 ip2 in2 op2 on2 ib2 vddd 0 cml_div2
.ic v(op2)=0.9 v(on2)=0.8
vp3 ip3 0 dc 0.7 sin(0.7 0.13 5e9)
vn3 in3 0 dc 0.7 sin(0.7 -0.13 5e9)
ib3 vddd ib3 50u
xd3 ip3 in3 op3 on3 ib3 vddd 0 cml_div2
.ic v(op3)=0.9 v(on3)=0.8
vp4 ip4 0 dc 0.7 sin(0.7 0.13 6e9)
vn4 in4 0 dc 0.7 sin(0.7 -0.13 6e9)
ib4 vddd ib4 50u
xd4 ip4 in4 op4 on4 ib4 vddd 0 cml_div2
.ic v(op4)=0.9 v(on4)=0.8
vp5 ip5 0 dc 0.7 sin(0.7 0.13 7e9)
vn5 in5 0 dc 0.7 sin(0.7 -0.13 7e9)
ib5 vddd ib5 50u
xd5 ip5 in5 op5 on5 ib5 vddd 0 cml_div2
.ic v(op5)=0.9 v(on5)=0.8
vp6 ip6 0 dc 0.7 sin(0.7 0.13 8e9)
vn6 in6 0 dc 0.7 sin(0.7 -0.13 8e9)
ib6 vddd ib6 50u
xd6 ip6 in6 op6 on6 ib6 vddd 0 cml_div2
.ic v(op6)=0.9 v(on6)=0.8
vp7 ip7 0 dc 0.7 sin(0.7 0.13 9e9)
vn7 in7 0 dc 0.7 sin(0.7 -0.13 9e9)
ib7 vddd ib7 50u
xd7 ip7 in7 op7 on7 ib7 vddd 0 cml_div2
.ic v(op7)=0.9 v(on7)=0.8
vp8 ip8 0 dc 0.7 sin(0.7 0.13 10e9)
vn8 in8 0 dc 0.7 sin(0.7 -0.13 10e9)
ib8 vddd ib8 50u
xd8 ip8 in8 op8 on8 ib8 vddd 0 cml_div2
.ic v(op8)=0.9 v(on8)=0.8
vp9 ip9 0 dc 0.7 sin(0.7 0.13 11e9)
vn9 in9 0 dc 0.7 sin(0.7 -0.13 11e9)
ib9 vddd ib9 50u
xd9 ip9 in9 op9 on9 ib9 vddd 0 cml_div2
.ic v(op9)=0.9 v(on9)=0.8
vp10 ip10 0 dc 0.7 sin(0.7 0.13 12e9)
vn10 in10 0 dc 0.7 sin(0.7 -0.13 12e9)
ib10 vddd ib10 50u
xd10 ip10 in10 op10 on10 ib10 vddd 0 cml_div2
.ic v(op10)=0.9 v(on10)=0.8
.options method=trap
.control
set num_threads=1
tran 1.667e-12 1e-08
let b = (v(op0) - v(on0)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 9e-09)
let r = (db gt 0.5) * w
let cq0 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 9e-09)
let dv = (v(op0) - v(on0)) * wf
let sw0 = vecmax(dv) - vecmin(dv)
let ok0 = (cq0 eq 8) * (sw0 gt 0.2)
echo "ok_2000mhz = $&ok0"
echo "swing_2000mhz_v = $&sw0"
let b = (v(op1) - v(on1)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 6.33333e-09)
let r = (db gt 0.5) * w
let cq1 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 6.33333e-09)
let dv = (v(op1) - v(on1)) * wf
let sw1 = vecmax(dv) - vecmin(dv)
let ok1 = (cq1 eq 8) * (sw1 gt 0.2)
echo "ok_3000mhz = $&ok1"
echo "swing_3000mhz_v = $&sw1"
let b = (v(op2) - v(on2)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 5e-09)
let r = (db gt 0.5) * w
let cq2 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 5e-09)
let dv = (v(op2) - v(on2)) * wf
let sw2 = vecmax(dv) - vecmin(dv)
let ok2 = (cq2 eq 8) * (sw2 gt 0.2)
echo "ok_4000mhz = $&ok2"
echo "swing_4000mhz_v = $&sw2"
let b = (v(op3) - v(on3)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cq3 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 4.2e-09)
let dv = (v(op3) - v(on3)) * wf
let sw3 = vecmax(dv) - vecmin(dv)
let ok3 = (cq3 eq 8) * (sw3 gt 0.2)
echo "ok_5000mhz = $&ok3"
echo "swing_5000mhz_v = $&sw3"
let b = (v(op4) - v(on4)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 3.66667e-09)
let r = (db gt 0.5) * w
let cq4 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 3.66667e-09)
let dv = (v(op4) - v(on4)) * wf
let sw4 = vecmax(dv) - vecmin(dv)
let ok4 = (cq4 eq 8) * (sw4 gt 0.2)
echo "ok_6000mhz = $&ok4"
echo "swing_6000mhz_v = $&sw4"
let b = (v(op5) - v(on5)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 3.28571e-09)
let r = (db gt 0.5) * w
let cq5 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 3.28571e-09)
let dv = (v(op5) - v(on5)) * wf
let sw5 = vecmax(dv) - vecmin(dv)
let ok5 = (cq5 eq 8) * (sw5 gt 0.2)
echo "ok_7000mhz = $&ok5"
echo "swing_7000mhz_v = $&sw5"
let b = (v(op6) - v(on6)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 3e-09)
let r = (db gt 0.5) * w
let cq6 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 3e-09)
let dv = (v(op6) - v(on6)) * wf
let sw6 = vecmax(dv) - vecmin(dv)
let ok6 = (cq6 eq 8) * (sw6 gt 0.2)
echo "ok_8000mhz = $&ok6"
echo "swing_8000mhz_v = $&sw6"
let b = (v(op7) - v(on7)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 2.77778e-09)
let r = (db gt 0.5) * w
let cq7 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 2.77778e-09)
let dv = (v(op7) - v(on7)) * wf
let sw7 = vecmax(dv) - vecmin(dv)
let ok7 = (cq7 eq 8) * (sw7 gt 0.2)
echo "ok_9000mhz = $&ok7"
echo "swing_9000mhz_v = $&sw7"
let b = (v(op8) - v(on8)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 2.6e-09)
let r = (db gt 0.5) * w
let cq8 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 2.6e-09)
let dv = (v(op8) - v(on8)) * wf
let sw8 = vecmax(dv) - vecmin(dv)
let ok8 = (cq8 eq 8) * (sw8 gt 0.2)
echo "ok_10000mhz = $&ok8"
echo "swing_10000mhz_v = $&sw8"
let b = (v(op9) - v(on9)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 2.45455e-09)
let r = (db gt 0.5) * w
let cq9 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 2.45455e-09)
let dv = (v(op9) - v(on9)) * wf
let sw9 = vecmax(dv) - vecmin(dv)
let ok9 = (cq9 eq 8) * (sw9 gt 0.2)
echo "ok_11000mhz = $&ok9"
echo "swing_11000mhz_v = $&sw9"
let b = (v(op10) - v(on10)) gt 0
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 2.33333e-09)
let r = (db gt 0.5) * w
let cq10 = mean(r) * length(r)
let wf = (time gt 1e-09) * (time lt 2.33333e-09)
let dv = (v(op10) - v(on10)) * wf
let sw10 = vecmax(dv) - vecmin(dv)
let ok10 = (cq10 eq 8) * (sw10 gt 0.2)
echo "ok_12000mhz = $&ok10"
echo "swing_12000mhz_v = $&sw10"
.endc
.end
