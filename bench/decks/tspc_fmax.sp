* tspc_div2 highest dividing frequency on vddd = 1.0 V, on 0.95 V (vddd 5 % low) and on vdda
* each copy: a clock of its own frequency (a squared sine, edges ~12 % of the period), the
* divider, and a second divider as its realistic load (the next stage's clock input).
* A copy passes when q has exactly 8 rises and the load's q exactly 4 in 16 input cycles.
vvddd rvddd 0 1.0
vv095 rv095 0 0.95
vvdda rvdda 0 {vdd}
bcvddd_0 cvddd_0 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 2.0e9 * time)))
xdvddd_0 cvddd_0 qvddd_0 qbvddd_0 rvddd 0 tspc_div2
xlvddd_0 qvddd_0 qlvddd_0 qblvddd_0 rvddd 0 tspc_div2
bcvddd_1 cvddd_1 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 2.5e9 * time)))
xdvddd_1 cvddd_1 qvddd_1 qbvddd_1 rvddd 0 tspc_div2
xlvddd_1 qvddd_1 qlvddd_1 qblvddd_1 rvddd 0 tspc_div2
bcvddd_2 cvddd_2 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 3.0e9 * time)))
xdvddd_2 cvddd_2 qvddd_2 qbvddd_2 rvddd 0 tspc_div2
xlvddd_2 qvddd_2 qlvddd_2 qblvddd_2 rvddd 0 tspc_div2
bcvddd_3 cvddd_3 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 3.5e9 * time)))
xdvddd_3 cvddd_3 qvddd_3 qbvddd_3 rvddd 0 tspc_div2
xlvddd_3 qvddd_3 qlvddd_3 qblvddd_3 rvddd 0 tspc_div2
bcvddd_4 cvddd_4 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 4.0e9 * time)))
xdvddd_4 cvddd_4 qvddd_4 qbvddd_4 rvddd 0 tspc_div2
xlvddd_4 qvddd_4 qlvddd_4 qblvddd_4 rvddd 0 tspc_div2
bcvddd_5 cvddd_5 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 4.5e9 * time)))
xdvddd_5 cvddd_5 qvddd_5 qbvddd_5 rvddd 0 tspc_div2
xlvddd_5 qvddd_5 qlvddd_5 qblvddd_5 rvddd 0 tspc_div2
bcvddd_6 cvddd_6 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 5.0e9 * time)))
xdvddd_6 cvddd_6 qvddd_6 qbvddd_6 rvddd 0 tspc_div2
xlvddd_6 qvddd_6 qlvddd_6 qblvddd_6 rvddd 0 tspc_div2
bcvddd_7 cvddd_7 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 5.5e9 * time)))
xdvddd_7 cvddd_7 qvddd_7 qbvddd_7 rvddd 0 tspc_div2
xlvddd_7 qvddd_7 qlvddd_7 qblvddd_7 rvddd 0 tspc_div2
bcvddd_8 cvddd_8 0 v = v(rvddd) / 2 * (1 + tanh(3 * sin(2 * pi * 6.0e9 * time)))
xdvddd_8 cvddd_8 qvddd_8 qbvddd_8 rvddd 0 tspc_div2
xlvddd_8 qvddd_8 qlvddd_8 qblvddd_8 rvddd 0 tspc_div2
bcv095_0 cv095_0 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 2.0e9 * time)))
xdv095_0 cv095_0 qv095_0 qbv095_0 rv095 0 tspc_div2
xlv095_0 qv095_0 qlv095_0 qblv095_0 rv095 0 tspc_div2
bcv095_1 cv095_1 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 2.5e9 * time)))
xdv095_1 cv095_1 qv095_1 qbv095_1 rv095 0 tspc_div2
xlv095_1 qv095_1 qlv095_1 qblv095_1 rv095 0 tspc_div2
bcv095_2 cv095_2 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 3.0e9 * time)))
xdv095_2 cv095_2 qv095_2 qbv095_2 rv095 0 tspc_div2
xlv095_2 qv095_2 qlv095_2 qblv095_2 rv095 0 tspc_div2
bcv095_3 cv095_3 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 3.5e9 * time)))
xdv095_3 cv095_3 qv095_3 qbv095_3 rv095 0 tspc_div2
xlv095_3 qv095_3 qlv095_3 qblv095_3 rv095 0 tspc_div2
bcv095_4 cv095_4 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 4.0e9 * time)))
xdv095_4 cv095_4 qv095_4 qbv095_4 rv095 0 tspc_div2
xlv095_4 qv095_4 qlv095_4 qblv095_4 rv095 0 tspc_div2
bcv095_5 cv095_5 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 4.5e9 * time)))
xdv095_5 cv095_5 qv095_5 qbv095_5 rv095 0 tspc_div2
xlv095_5 qv095_5 qlv095_5 qblv095_5 rv095 0 tspc_div2
bcv095_6 cv095_6 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 5.0e9 * time)))
xdv095_6 cv095_6 qv095_6 qbv095_6 rv095 0 tspc_div2
xlv095_6 qv095_6 qlv095_6 qblv095_6 rv095 0 tspc_div2
bcv095_7 cv095_7 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 5.5e9 * time)))
xdv095_7 cv095_7 qv095_7 qbv095_7 rv095 0 tspc_div2
xlv095_7 qv095_7 qlv095_7 qblv095_7 rv095 0 tspc_div2
bcv095_8 cv095_8 0 v = v(rv095) / 2 * (1 + tanh(3 * sin(2 * pi * 6.0e9 * time)))
xdv095_8 cv095_8 qv095_8 qbv095_8 rv095 0 tspc_div2
xlv095_8 qv095_8 qlv095_8 qblv095_8 rv095 0 tspc_div2
bcvdda_0 cvdda_0 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 2.0e9 * time)))
xdvdda_0 cvdda_0 qvdda_0 qbvdda_0 rvdda 0 tspc_div2
xlvdda_0 qvdda_0 qlvdda_0 qblvdda_0 rvdda 0 tspc_div2
bcvdda_1 cvdda_1 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 2.5e9 * time)))
xdvdda_1 cvdda_1 qvdda_1 qbvdda_1 rvdda 0 tspc_div2
xlvdda_1 qvdda_1 qlvdda_1 qblvdda_1 rvdda 0 tspc_div2
bcvdda_2 cvdda_2 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 3.0e9 * time)))
xdvdda_2 cvdda_2 qvdda_2 qbvdda_2 rvdda 0 tspc_div2
xlvdda_2 qvdda_2 qlvdda_2 qblvdda_2 rvdda 0 tspc_div2
bcvdda_3 cvdda_3 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 3.5e9 * time)))
xdvdda_3 cvdda_3 qvdda_3 qbvdda_3 rvdda 0 tspc_div2
xlvdda_3 qvdda_3 qlvdda_3 qblvdda_3 rvdda 0 tspc_div2
bcvdda_4 cvdda_4 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 4.0e9 * time)))
xdvdda_4 cvdda_4 qvdda_4 qbvdda_4 rvdda 0 tspc_div2
xlvdda_4 qvdda_4 qlvdda_4 qblvdda_4 rvdda 0 tspc_div2
bcvdda_5 cvdda_5 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 4.5e9 * time)))
xdvdda_5 cvdda_5 qvdda_5 qbvdda_5 rvdda 0 tspc_div2
xlvdda_5 qvdda_5 qlvdda_5 qblvdda_5 rvdda 0 tspc_div2
bcvdda_6 cvdda_6 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 5.0e9 * time)))
xdvdda_6 cvdda_6 qvdda_6 qbvdda_6 rvdda 0 tspc_div2
xlvdda_6 qvdda_6 qlvdda_6 qblvdda_6 rvdda 0 tspc_div2
bcvdda_7 cvdda_7 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 5.5e9 * time)))
xdvdda_7 cvdda_7 qvdda_7 qbvdda_7 rvdda 0 tspc_div2
xlvdda_7 qvdda_7 qlvdda_7 qblvdda_7 rvdda 0 tspc_div2
bcvdda_8 cvdda_8 0 v = v(rvdda) / 2 * (1 + tanh(3 * sin(2 * pi * 6.0e9 * time)))
xdvdda_8 cvdda_8 qvdda_8 qbvdda_8 rvdda 0 tspc_div2
xlvdda_8 qvdda_8 qlvdda_8 qblvdda_8 rvdda 0 tspc_div2
.options method=trap
.control
set num_threads=1
tran 3.333e-12 1.1e-08
let half = v(rvddd)[0] / 2
let b = v(qvddd_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_2000mhz = $&ok"
let b = v(qvddd_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_2500mhz = $&ok"
let b = v(qvddd_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_3000mhz = $&ok"
let b = v(qvddd_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_3500mhz = $&ok"
let b = v(qvddd_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_4000mhz = $&ok"
let b = v(qvddd_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_4500mhz = $&ok"
let b = v(qvddd_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_5000mhz = $&ok"
let b = v(qvddd_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_5500mhz = $&ok"
let b = v(qvddd_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvddd_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vddd_ok_6000mhz = $&ok"
let half = v(rv095)[0] / 2
let b = v(qv095_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_2000mhz = $&ok"
let b = v(qv095_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_2500mhz = $&ok"
let b = v(qv095_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_3000mhz = $&ok"
let b = v(qv095_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_3500mhz = $&ok"
let b = v(qv095_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_4000mhz = $&ok"
let b = v(qv095_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_4500mhz = $&ok"
let b = v(qv095_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_5000mhz = $&ok"
let b = v(qv095_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_5500mhz = $&ok"
let b = v(qv095_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlv095_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_v095_ok_6000mhz = $&ok"
let half = v(rvdda)[0] / 2
let b = v(qvdda_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_0) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2.5e-09) * (tt lt 1.05e-08)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_2000mhz = $&ok"
let b = v(qvdda_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_1) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 2e-09) * (tt lt 8.4e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_2500mhz = $&ok"
let b = v(qvdda_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_2) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.66667e-09) * (tt lt 7e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_3000mhz = $&ok"
let b = v(qvdda_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_3) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.42857e-09) * (tt lt 6e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_3500mhz = $&ok"
let b = v(qvdda_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_4) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.25e-09) * (tt lt 5.25e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_4000mhz = $&ok"
let b = v(qvdda_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_5) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1.11111e-09) * (tt lt 4.66667e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_4500mhz = $&ok"
let b = v(qvdda_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_6) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 1e-09) * (tt lt 4.2e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_5000mhz = $&ok"
let b = v(qvdda_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_7) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 9.09091e-10) * (tt lt 3.81818e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_5500mhz = $&ok"
let b = v(qvdda_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cq = mean(r) * length(r)
let b = v(qlvdda_8) gt half
let n = length(b)
let db = b[1,n-1] - b[0,n-2]
let tt = time[1,n-1]
let w = (tt gt 8.33333e-10) * (tt lt 3.5e-09)
let r = (db gt 0.5) * w
let cl = mean(r) * length(r)
let ok = (cq eq 8) * (cl eq 4)
echo "tspc_vdda_ok_6000mhz = $&ok"
.endc
.end
