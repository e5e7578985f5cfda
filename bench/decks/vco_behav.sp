* vco_behav: the VCO as its phase, for the settling run (bench/decks/loop_settle.sp). Fitted by
* bench/loop.py to the VCO bench at the corner (bench/vco.py), in the band the loop uses:
*   f = f(vi) + kp*(vp - vpz) + kvbv*(vbv - vbvz) + kpush*(vddv - vddvz)
* f(vi) is the quartic through the bench's five measured points at vi = 0.3 .. 0.9 V (x = vi - 0.6,
* held to the measured range); kp is the bench's K_p at vp = vmid; vbv and vddv enter through the
* bench's sensitivities where it prints them (zero otherwise, and bench/loop.py says so).
* ph is the VCO's phase ahead of ftgt*t, in VCO cycles, on a 1 F capacitor: d(ph)/dt = f - ftgt.
* The core and the output buffer draw their measured mean currents from vddv (at 8 GHz both are
* steady: their 16 GHz ripple is far above ldo_v's loop and is not modelled).
.subckt vco_behav ph vp vi vbv vddv vss c0=8e9 c1=500e6 c2=0 c3=0 c4=0 kp=400e6 vpz=0.6
+ kvbv=0 vbvz=1.0 kpush=0 vddvz=1.0 ftgt=8e9 ivco=5e-3 iob=0
bx x vss v = min(max(v(vi) - 0.6, -0.3), 0.3)
bph vss ph i = ({c0-ftgt}) + {c1}*v(x) + {c2}*v(x)^2 + {c3}*v(x)^3 + {c4}*v(x)^4
+ + {kp}*(v(vp)-{vpz}) + {kvbv}*(v(vbv)-{vbvz}) + {kpush}*(v(vddv)-{vddvz})
cph ph vss 1
* supply: the core's mean current (vco_i_ma) and the output buffer's (outbuf_i_ma)
ivco vddv vss {ivco + iob}
.ends vco_behav
