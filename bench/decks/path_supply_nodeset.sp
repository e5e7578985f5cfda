* The supply network's nodeset for path_supply.sp and noise_supply.sp (bench/paths.py puts it
* in at their marker): every net of the network and its loads at the operating point that
* path_supply.sp found at tt (1.2 V, 27 C), written by
* `python3 bench/paths.py --figs FILE --nodeset`. Remake it when a cell of the network or its
* loads changes: a net that is gone fails the run (ngspice only warns), and values far from
* the new point make direct Newton fail, so the decks fall back on gmin stepping, source
* stepping and the transient (correct, at 15 to 40 CPU-s an operating point).
.nodeset v(byp)=0.0000 v(en)=1.2000 v(fast)=0.0000 v(fb)=0.9995 v(ib_d1)=0.6153 v(ib_d2)=0.6153
.nodeset v(ib_ld)=0.3519 v(ib_lv)=0.3519 v(ib_ob)=0.4673 v(ib_vco)=0.4030 v(ii)=0.7037 v(ip)=0.6881
.nodeset v(outn)=0.9944 v(outp)=0.9944 v(pgood_d)=1.2000 v(pgood_v)=1.2000 v(ready)=1.2000 v(sgn)=0.7197
.nodeset v(sgp)=0.7197 v(shold)=0.3000 v(sholdn)=0.3000 v(sin)=0.3000 v(tap)=0.9996 v(vbo)=0.7197
.nodeset v(vbv)=0.9337 v(vdda)=1.2000 v(vddd)=0.9996 v(vdddl)=0.9996 v(vddv)=0.9976 v(vddvl)=0.9976
.nodeset v(vi)=0.5770 v(vih)=0.6000 v(vmid)=0.5937 v(vp)=0.5937 v(vref)=0.9888
.nodeset v(xbias.a1)=0.7789 v(xbias.a1d)=0.8180 v(xbias.a1t)=0.6437 v(xbias.a2d)=0.3579 v(xbias.a2t)=0.8079 v(xbias.enb)=0.0000
.nodeset v(xbias.ng)=0.4191 v(xbias.nk)=0.4216 v(xbias.nrs)=0.0978 v(xbias.pg)=0.6091 v(xbias.q)=0.4333 v(xbias.sn)=0.0295
.nodeset v(xbias.vh)=0.3284 v(xbias.vqs)=1.1943 v(xbias.vrb)=0.9856 v(xbias.x)=0.3312
.nodeset v(xcpi.a0)=0.9515 v(xcpi.a1)=0.9334 v(xcpi.a2)=0.9481 v(xcpi.b0)=0.2197 v(xcpi.b2)=0.2165 v(xcpi.cd)=0.3573
.nodeset v(xcpi.cu)=0.6539 v(xcpi.enb)=0.0000 v(xcpi.gdd)=0.9996 v(xcpi.gdn)=0.0000 v(xcpi.gud)=0.0000 v(xcpi.gup)=0.9996
.nodeset v(xcpi.holdb)=1.2000 v(xcpi.m)=0.3314 v(xcpi.nd)=0.3872 v(xcpi.q)=0.7023 v(xcpi.r)=0.5782 v(xcpi.tn)=0.3292
.nodeset v(xcpi.tp)=0.9819 v(xcpi.vcn)=0.7730 v(xcpi.vcp)=0.4005 v(xcpi.vn)=0.5814 v(xcpi.vz)=0.5812 v(xcpi.xa)=0.7144
.nodeset v(xcpi.xb)=0.7168 v(xcpi.ya)=0.3314 v(xcpi.yb)=0.3332
.nodeset v(xcpp.a0)=0.9639 v(xcpp.a1)=0.9493 v(xcpp.a2)=0.9728 v(xcpp.b0)=0.2326 v(xcpp.b2)=0.2245 v(xcpp.cd)=0.3496
.nodeset v(xcpp.cu)=0.8011 v(xcpp.enb)=0.0000 v(xcpp.gdd)=0.9996 v(xcpp.gdn)=0.0000 v(xcpp.gud)=0.0000 v(xcpp.gup)=0.9996
.nodeset v(xcpp.nd)=0.4252 v(xcpp.rt)=0.2610 v(xcpp.rx)=0.6888 v(xcpp.vcn)=0.7842 v(xcpp.vcp)=0.4174 v(xcpp.vmr)=0.5949
.nodeset v(xdiv.d16)=0.0000 v(xdiv.d16b)=0.9996 v(xdiv.d2n)=0.7467 v(xdiv.d2p)=0.7467 v(xdiv.d4)=0.0000 v(xdiv.d4n)=0.7525
.nodeset v(xdiv.d4p)=0.7525 v(xdiv.d64)=0.0000 v(xdiv.d64b)=0.9996 v(xdiv.d8)=0.9995 v(xdiv.d8b)=0.0000 v(xdiv.fbb)=0.0000
.nodeset v(xdiv.tapb)=0.0000 v(xdiv.xc1.ckn)=0.6152 v(xdiv.xc1.ckp)=0.6152 v(xdiv.xc1.mn)=0.7467 v(xdiv.xc1.mp)=0.7467 v(xdiv.xc1.s1h)=0.1203
.nodeset v(xdiv.xc1.s1t)=0.1203 v(xdiv.xc1.s2h)=0.1203 v(xdiv.xc1.s2t)=0.1203 v(xdiv.xc2.ckn)=0.6152 v(xdiv.xc2.ckp)=0.6152 v(xdiv.xc2.mn)=0.7525
.nodeset v(xdiv.xc2.mp)=0.7525 v(xdiv.xc2.s1h)=0.2236 v(xdiv.xc2.s1t)=0.2236 v(xdiv.xc2.s2h)=0.2236 v(xdiv.xc2.s2t)=0.2236 v(xdiv.xcc.a)=0.2982
.nodeset v(xdiv.xcc.b)=0.9988 v(xdiv.xcc.qn)=0.8459 v(xdiv.xcc.qp)=0.8459 v(xdiv.xcc.s)=0.1412 v(xdiv.xcc.t)=0.1373 v(xdiv.xcc.x)=0.2982
.nodeset v(xdiv.xt1.a)=0.9996 v(xdiv.xt1.b)=0.7620 v(xdiv.xt1.c)=0.0000 v(xdiv.xt1.x)=0.9996 v(xdiv.xt1.y)=0.9996 v(xdiv.xt1.z)=0.0164
.nodeset v(xdiv.xt2.a)=0.0642 v(xdiv.xt2.b)=0.0000 v(xdiv.xt2.c)=0.7612 v(xdiv.xt2.x)=0.0000 v(xdiv.xt2.y)=0.0198 v(xdiv.xt2.z)=0.9995
.nodeset v(xdiv.xt3.a)=0.9996 v(xdiv.xt3.b)=0.7620 v(xdiv.xt3.c)=0.0000 v(xdiv.xt3.x)=0.9996 v(xdiv.xt3.y)=0.9996 v(xdiv.xt3.z)=0.0164
.nodeset v(xdiv.xt4.a)=0.0642 v(xdiv.xt4.b)=0.0000 v(xdiv.xt4.c)=0.7612 v(xdiv.xt4.x)=0.0000 v(xdiv.xt4.y)=0.0198 v(xdiv.xt4.z)=0.9995
.nodeset v(xdiv.xt5.a)=0.9996 v(xdiv.xt5.b)=0.7620 v(xdiv.xt5.c)=0.0000 v(xdiv.xt5.x)=0.9996 v(xdiv.xt5.y)=0.9996 v(xdiv.xt5.z)=0.0164
.nodeset v(xldod.c)=1.0666 v(xldod.c1)=0.6618 v(xldod.cb)=0.0000 v(xldod.ct)=0.5808 v(xldod.d1)=0.7453 v(xldod.d2)=0.7320
.nodeset v(xldod.enb)=0.0000 v(xldod.fb)=0.9996 v(xldod.g)=0.7213 v(xldod.n7)=0.3778 v(xldod.sn)=0.4675 v(xldod.tl)=0.5909
.nodeset v(xldod.ts)=0.0043
.nodeset v(xldov.c)=1.0616 v(xldov.c1)=0.6649 v(xldov.cb)=0.0000 v(xldov.ct)=0.5814 v(xldov.d1)=0.7182 v(xldov.d2)=0.7072
.nodeset v(xldov.enb)=0.0000 v(xldov.fb)=0.9976 v(xldov.g)=0.6889 v(xldov.n7)=0.4114 v(xldov.sn)=0.5214 v(xldov.tl)=0.5727
.nodeset v(xldov.ts)=0.0058
.nodeset v(xob.dn)=0.6573 v(xob.dp)=0.6573 v(xob.g)=0.6107 v(xob.pg)=0.3464 v(xob.tail)=0.1588 v(xob.vlo)=0.2045
.nodeset v(xob.vr)=0.7253
.nodeset v(xrefs.fastb)=1.2000 v(xrefs.m1)=0.5059 v(xrefs.mt)=0.2389 v(xrefs.n98)=0.9796 v(xrefs.n99)=0.9895 v(xrefs.nb)=0.3121
.nodeset v(xrefs.nbm)=0.2982 v(xrefs.nbp)=0.9335 v(xrefs.nfs)=1.1999 v(xrefs.nm)=0.5995 v(xrefs.nmf)=1.1999 v(xrefs.nr)=0.9993
.nodeset v(xrefs.nr2)=0.8019 v(xrefs.nrf)=1.2000 v(xrefs.nrv)=1.2000 v(xrefs.nth)=0.9796 v(xrefs.nvf)=1.1632 v(xrefs.r1)=0.7238
.nodeset v(xrefs.rc)=0.8680 v(xrefs.rcb)=0.0007 v(xrefs.rt)=0.6284 v(xrefs.v1)=0.7907 v(xrefs.vmf)=0.5938 v(xrefs.vrb)=0.9920
.nodeset v(xrefs.vrf)=0.9898 v(xrefs.vt)=0.5167
.nodeset v(xvco.tail)=0.3465 v(xvco.x)=0.3304 v(xvco.xbank.bb0)=0.9976 v(xvco.xbank.bb1)=0.9976 v(xvco.xbank.bb2)=0.9976 v(xvco.xbank.bb3)=0.9976
.nodeset v(xvco.xbank.bb4)=0.9976 v(xvco.xbank.bb5)=0.9976 v(xvco.xbank.bb6)=0.0000 v(xvco.xbank.g0)=0.0000 v(xvco.xbank.g1)=0.0000 v(xvco.xbank.g2)=0.0000
.nodeset v(xvco.xbank.g3)=0.0000 v(xvco.xbank.g4)=0.0000 v(xvco.xbank.g5)=0.0000 v(xvco.xbank.g6)=0.9976 v(xvco.xbank.nn0)=0.9974 v(xvco.xbank.nn1)=0.9975
.nodeset v(xvco.xbank.nn2)=0.9975 v(xvco.xbank.nn3)=0.9976 v(xvco.xbank.nn4)=0.9976 v(xvco.xbank.nn5)=0.9976 v(xvco.xbank.nn6)=0.0000 v(xvco.xbank.np0)=0.9974
.nodeset v(xvco.xbank.np1)=0.9975 v(xvco.xbank.np2)=0.9975 v(xvco.xbank.np3)=0.9976 v(xvco.xbank.np4)=0.9976 v(xvco.xbank.np5)=0.9976 v(xvco.xbank.np6)=0.0000
.nodeset v(xvco.xlm.m1)=0.9944 v(xvco.xlm.m2)=0.9976 v(xvco.xlt.m1)=0.3304 v(xvco.xtb.g0)=0.0000 v(xvco.xtb.g1)=0.0000 v(xvco.xtb.g2)=0.0000
.nodeset v(xvco.xtb.g3)=0.0000 v(xvco.xtb.g4)=0.0000 v(xvco.xtb.n0)=0.9975 v(xvco.xtb.n1)=0.9975 v(xvco.xtb.n2)=0.9975 v(xvco.xtb.n3)=0.9975
.nodeset v(xvco.xtb.n4)=0.9975 v(xvco.xtb.tb0)=0.9976 v(xvco.xtb.tb1)=0.9976 v(xvco.xtb.tb2)=0.9976 v(xvco.xtb.tb3)=0.9976 v(xvco.xtb.tb4)=0.9976
.nodeset v(xvco.xts.g)=0.3998 v(xvco.xvi.bypn)=0.9336 v(xvco.xvi.gn)=0.8709 v(xvco.xvi.gp)=0.8709 v(xvco.xvi.mn)=0.8709 v(xvco.xvi.mp)=0.8709
.nodeset v(xvco.xvp.bypn)=0.9336 v(xvco.xvp.gn)=0.8866 v(xvco.xvp.gp)=0.8866 v(xvco.xvp.mn)=0.8866 v(xvco.xvp.mp)=0.8866
