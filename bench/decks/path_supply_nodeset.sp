* The supply network's nodeset for path_supply.sp and noise_supply.sp (bench/paths.py puts it
* in at their marker): every net of the network and its loads at the operating point that
* path_supply.sp found at tt (1.2 V, 27 C), written by
* `python3 bench/paths.py --figs FILE --nodeset`. Remake it when a cell of the network or its
* loads changes: a net that is gone fails the run (ngspice only warns), and values far from
* the new point make direct Newton fail, so the decks fall back on gmin stepping, source
* stepping and the transient (correct, at 15 to 40 CPU-s an operating point).
.nodeset v(byp)=0.0000 v(en)=1.2000 v(fast)=0.0000 v(fb)=1.0064 v(ib_d1)=0.6152 v(ib_d2)=0.6152
.nodeset v(ib_ld)=0.3519 v(ib_lv)=0.3519 v(ib_ob)=0.4672 v(ib_vco)=0.4029 v(ii)=0.7029 v(ip)=0.6873
.nodeset v(outn)=1.0023 v(outp)=1.0023 v(pgood_d)=1.2000 v(pgood_v)=1.2000 v(ready)=1.2000 v(sgn)=0.7279
.nodeset v(sgp)=0.7279 v(shold)=0.3000 v(sholdn)=0.3000 v(sin)=0.3000 v(tap)=1.0064 v(vbo)=0.7279
.nodeset v(vbv)=0.9923 v(vdda)=1.2000 v(vddd)=1.0064 v(vdddl)=1.0064 v(vddv)=1.0050 v(vddvl)=1.0050
.nodeset v(vi)=0.6002 v(vih)=0.6000 v(vmid)=0.6002 v(vp)=0.6002 v(vref)=0.9983
.nodeset v(xbias.a1)=0.7779 v(xbias.a1d)=0.8180 v(xbias.a1t)=0.6516 v(xbias.a2d)=0.3579 v(xbias.a2t)=0.8105 v(xbias.enb)=0.0000
.nodeset v(xbias.ng)=0.4190 v(xbias.nk)=0.4226 v(xbias.nrs)=0.0978 v(xbias.pg)=0.6092 v(xbias.q)=0.4313 v(xbias.sn)=0.0296
.nodeset v(xbias.vh)=0.3315 v(xbias.vqs)=1.1942 v(xbias.vrb)=0.9950 v(xbias.x)=0.3343
.nodeset v(xcpi.a0)=0.9506 v(xcpi.a1)=0.9326 v(xcpi.a2)=0.9481 v(xcpi.b0)=0.2211 v(xcpi.b2)=0.2188 v(xcpi.cd)=0.3645
.nodeset v(xcpi.cu)=0.6660 v(xcpi.enb)=0.0000 v(xcpi.gdd)=1.0064 v(xcpi.gdn)=0.0000 v(xcpi.gud)=0.0000 v(xcpi.gup)=1.0064
.nodeset v(xcpi.holdb)=1.2000 v(xcpi.m)=0.3321 v(xcpi.nd)=0.3879 v(xcpi.q)=0.7023 v(xcpi.r)=0.6014 v(xcpi.tn)=0.3490
.nodeset v(xcpi.tp)=1.0018 v(xcpi.vcn)=0.7753 v(xcpi.vcp)=0.3989 v(xcpi.vn)=0.5820 v(xcpi.vz)=0.5820 v(xcpi.xa)=0.7135
.nodeset v(xcpi.xb)=0.7160 v(xcpi.ya)=0.3316 v(xcpi.yb)=0.3335
.nodeset v(xcpp.a0)=0.9632 v(xcpp.a1)=0.9486 v(xcpp.a2)=0.9724 v(xcpp.b0)=0.2341 v(xcpp.b2)=0.2265 v(xcpp.cd)=0.3549
.nodeset v(xcpp.cu)=0.8038 v(xcpp.enb)=0.0000 v(xcpp.gdd)=1.0064 v(xcpp.gdn)=0.0000 v(xcpp.gud)=0.0000 v(xcpp.gup)=1.0064
.nodeset v(xcpp.nd)=0.4259 v(xcpp.rt)=0.2658 v(xcpp.rx)=0.6873 v(xcpp.vcn)=0.7866 v(xcpp.vcp)=0.4159 v(xcpp.vmr)=0.6003
.nodeset v(xdiv.d16)=0.0000 v(xdiv.d16b)=1.0064 v(xdiv.d2n)=0.7277 v(xdiv.d2p)=0.7277 v(xdiv.d4)=0.0000 v(xdiv.d4n)=0.7600
.nodeset v(xdiv.d4p)=0.7600 v(xdiv.d64)=0.0000 v(xdiv.d64b)=1.0064 v(xdiv.d8)=1.0064 v(xdiv.d8b)=0.0000 v(xdiv.fbb)=0.0000
.nodeset v(xdiv.tapb)=0.0000 v(xdiv.xc1.ckn)=0.6152 v(xdiv.xc1.ckp)=0.6152 v(xdiv.xc1.mn)=0.7277 v(xdiv.xc1.mp)=0.7277 v(xdiv.xc1.s1h)=0.1080
.nodeset v(xdiv.xc1.s1t)=0.1080 v(xdiv.xc1.s2h)=0.1080 v(xdiv.xc1.s2t)=0.1080 v(xdiv.xc2.ckn)=0.6152 v(xdiv.xc2.ckp)=0.6152 v(xdiv.xc2.mn)=0.7600
.nodeset v(xdiv.xc2.mp)=0.7600 v(xdiv.xc2.s1h)=0.2253 v(xdiv.xc2.s1t)=0.2164 v(xdiv.xc2.s2h)=0.2253 v(xdiv.xc2.s2t)=0.2164 v(xdiv.xcc.a)=0.3868
.nodeset v(xdiv.xcc.b)=0.9945 v(xdiv.xcc.qn)=0.6772 v(xdiv.xcc.qp)=0.6772 v(xdiv.xcc.s)=0.0751 v(xdiv.xcc.t)=0.1293 v(xdiv.xcc.x)=0.3868
.nodeset v(xdiv.xt1.a)=1.0064 v(xdiv.xt1.b)=0.7681 v(xdiv.xt1.c)=0.0000 v(xdiv.xt1.x)=1.0064 v(xdiv.xt1.y)=1.0064 v(xdiv.xt1.z)=0.0983
.nodeset v(xdiv.xt2.a)=0.0646 v(xdiv.xt2.b)=0.0000 v(xdiv.xt2.c)=0.7735 v(xdiv.xt2.x)=0.0000 v(xdiv.xt2.y)=0.0600 v(xdiv.xt2.z)=1.0064
.nodeset v(xdiv.xt3.a)=1.0064 v(xdiv.xt3.b)=0.7681 v(xdiv.xt3.c)=0.0000 v(xdiv.xt3.x)=1.0064 v(xdiv.xt3.y)=1.0064 v(xdiv.xt3.z)=0.0983
.nodeset v(xdiv.xt4.a)=0.0646 v(xdiv.xt4.b)=0.0000 v(xdiv.xt4.c)=0.7735 v(xdiv.xt4.x)=0.0000 v(xdiv.xt4.y)=0.0600 v(xdiv.xt4.z)=1.0064
.nodeset v(xdiv.xt5.a)=1.0064 v(xdiv.xt5.b)=0.7681 v(xdiv.xt5.c)=0.0000 v(xdiv.xt5.x)=1.0064 v(xdiv.xt5.y)=1.0064 v(xdiv.xt5.z)=0.0983
.nodeset v(xldod.c)=1.0467 v(xldod.c1)=0.6635 v(xldod.cb)=0.0000 v(xldod.ct)=0.5867 v(xldod.d1)=0.7666 v(xldod.d2)=0.7559
.nodeset v(xldod.enb)=0.0000 v(xldod.fb)=1.0064 v(xldod.g)=0.7221 v(xldod.n7)=0.3483 v(xldod.sn)=0.4086 v(xldod.tl)=0.6164
.nodeset v(xldod.ts)=0.0041
.nodeset v(xldov.c)=1.0423 v(xldov.c1)=0.6661 v(xldov.cb)=0.0000 v(xldov.ct)=0.5874 v(xldov.d1)=0.7417 v(xldov.d2)=0.7326
.nodeset v(xldov.enb)=0.0000 v(xldov.fb)=1.0050 v(xldov.g)=0.6898 v(xldov.n7)=0.3800 v(xldov.sn)=0.4503 v(xldov.tl)=0.6006
.nodeset v(xldov.ts)=0.0056
.nodeset v(xob.dn)=0.6618 v(xob.dp)=0.6618 v(xob.g)=0.6126 v(xob.pg)=0.3534 v(xob.tail)=0.1643 v(xob.vlo)=0.2060
.nodeset v(xob.vr)=0.7279
.nodeset v(xrefs.fastb)=1.2000 v(xrefs.m1)=0.5117 v(xrefs.mt)=0.2441 v(xrefs.n98)=0.9703 v(xrefs.n99)=0.9801 v(xrefs.nb)=0.3122
.nodeset v(xrefs.nbm)=0.2987 v(xrefs.nbp)=0.9923 v(xrefs.nfs)=1.2000 v(xrefs.nm)=0.6002 v(xrefs.nmf)=1.2000 v(xrefs.nr)=1.0000
.nodeset v(xrefs.nr2)=0.9691 v(xrefs.nrf)=1.2000 v(xrefs.nrv)=1.2000 v(xrefs.nth)=0.9703 v(xrefs.nvf)=1.1696 v(xrefs.r1)=0.7191
.nodeset v(xrefs.rc)=1.0768 v(xrefs.rcb)=0.0000 v(xrefs.rt)=0.6333 v(xrefs.v1)=0.7903 v(xrefs.vmf)=0.6002 v(xrefs.vrb)=1.0015
.nodeset v(xrefs.vrf)=1.0000 v(xrefs.vt)=0.5250
.nodeset v(xvco.tail)=0.3497 v(xvco.x)=0.3418 v(xvco.xbank.bb0)=1.0050 v(xvco.xbank.bb1)=1.0050 v(xvco.xbank.bb2)=1.0050 v(xvco.xbank.bb3)=1.0050
.nodeset v(xvco.xbank.bb4)=1.0050 v(xvco.xbank.bb5)=1.0050 v(xvco.xbank.bb6)=0.0000 v(xvco.xbank.g0)=0.0000 v(xvco.xbank.g1)=0.0000 v(xvco.xbank.g2)=0.0000
.nodeset v(xvco.xbank.g3)=0.0000 v(xvco.xbank.g4)=0.0000 v(xvco.xbank.g5)=0.0000 v(xvco.xbank.g6)=1.0050 v(xvco.xbank.net_n11_41_6)=0.0000 v(xvco.xbank.net_n12_85_44_36)=0.0000
.nodeset v(xvco.xbank.net_n14_2_41_08)=0.0000 v(xvco.xbank.net_n16_05_44_88)=0.0000 v(xvco.xbank.net_n17_4_40_56)=0.0000 v(xvco.xbank.net_n19_25_45_4)=0.0000 v(xvco.xbank.net_n20_6_40_04)=0.0000 v(xvco.xbank.net_n22_45_8_8)=0.0000
.nodeset v(xvco.xbank.net_n23_8_8_8)=0.0000 v(xvco.xbank.net_n25_65_8_8)=0.0000 v(xvco.xbank.net_n27_8_8)=0.0000 v(xvco.xbank.net_n6_45_43_32)=0.0000 v(xvco.xbank.net_n7_8_42_12)=0.0000 v(xvco.xbank.net_n9_65_43_84)=0.0000
.nodeset v(xvco.xbank.nn0)=1.0050 v(xvco.xbank.nn1)=1.0050 v(xvco.xbank.nn2)=1.0050 v(xvco.xbank.nn3)=1.0050 v(xvco.xbank.nn4)=1.0050 v(xvco.xbank.nn5)=1.0050
.nodeset v(xvco.xbank.nn6)=0.0002 v(xvco.xbank.np0)=1.0050 v(xvco.xbank.np1)=1.0050 v(xvco.xbank.np2)=1.0050 v(xvco.xbank.np3)=1.0050 v(xvco.xbank.np4)=1.0050
.nodeset v(xvco.xbank.np5)=1.0050 v(xvco.xbank.np6)=0.0002 v(xvco.xlm.m1)=1.0023 v(xvco.xlm.m2)=1.0050 v(xvco.xlt.m1)=0.3418 v(xvco.xtb.g0)=0.0000
.nodeset v(xvco.xtb.g1)=0.0000 v(xvco.xtb.g2)=0.0000 v(xvco.xtb.g3)=0.0000 v(xvco.xtb.g4)=0.0000 v(xvco.xtb.n0)=1.0050 v(xvco.xtb.n1)=1.0050
.nodeset v(xvco.xtb.n2)=1.0049 v(xvco.xtb.n3)=1.0049 v(xvco.xtb.n4)=1.0048 v(xvco.xtb.tb0)=1.0050 v(xvco.xtb.tb1)=1.0050 v(xvco.xtb.tb2)=1.0050
.nodeset v(xvco.xtb.tb3)=1.0050 v(xvco.xtb.tb4)=1.0050 v(xvco.xts.g)=0.4025 v(xvco.xvi.bypn)=0.9923 v(xvco.xvi.gn)=0.9922 v(xvco.xvi.gp)=0.9922
.nodeset v(xvco.xvi.mn)=0.9922 v(xvco.xvi.mp)=0.9922 v(xvco.xvi.net_3_6_n43_565)=0.0000 v(xvco.xvi.net_4_8_1_6)=0.0000 v(xvco.xvi.net_n13_8_1_6)=0.0000 v(xvco.xvi.net_n68_7_n43_565)=0.0000
.nodeset v(xvco.xvp.bypn)=0.9923 v(xvco.xvp.gn)=0.9923 v(xvco.xvp.gp)=0.9923 v(xvco.xvp.mn)=0.9923 v(xvco.xvp.mp)=0.9923 v(xvco.xvp.net_13_6_45_17)=0.0000
.nodeset v(xvco.xvp.net_2_6_4_82)=0.0000 v(xvco.xvp.net_n22_6_45_17)=0.0000 v(xvco.xvp.net_n55_96_4_82)=0.0000
