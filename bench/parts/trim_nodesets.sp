* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.
* Circuit: crc32 2415d9d9
.nodeset v(an)=2.366878
.nodeset v(ap)=2.36685
.nodeset v(b0)=8.126183e-08
.nodeset v(b1)=8.126183e-08
.nodeset v(b2)=8.126182e-08
.nodeset v(b3)=8.126182e-08
.nodeset v(bn)=2.366878
.nodeset v(bp)=2.36685
.nodeset v(bs0)=0
.nodeset v(bs1)=0
.nodeset v(bs2)=0
.nodeset v(bs3)=0
.nodeset v(c8fn)=1.26
.nodeset v(c8fp)=1.549473
.nodeset v(c8sn)=1.26
.nodeset v(c8sp)=1.55
.nodeset v(ckbn)=0
.nodeset v(ckbp)=0
.nodeset v(ckdn)=2.357781
.nodeset v(ckdp)=2.357781
.nodeset v(ckln)=1.503273
.nodeset v(cklp)=1.503273
.nodeset v(ckn)=1.893836
.nodeset v(ckp)=1.893836
.nodeset v(cksn)=0
.nodeset v(cksp)=0
.nodeset v(code0_hv)=2.5
.nodeset v(code0_hvb)=2.569028e-10
.nodeset v(code1_hv)=2.5
.nodeset v(code1_hvb)=2.569028e-10
.nodeset v(ctap)=1.897996
.nodeset v(ctl_high)=1.2
.nodeset v(ctl_low)=0
.nodeset v(ctle_code0)=1.2
.nodeset v(ctle_code1)=1.2
.nodeset v(eqn)=2.10011
.nodeset v(eqp)=2.10011
.nodeset v(idac0)=2.5
.nodeset v(idac1)=0.6686972
.nodeset v(idac2)=2.5
.nodeset v(qn)=2.299747
.nodeset v(qp)=2.499728
.nodeset v(rxn)=1.887364
.nodeset v(rxp)=1.887364
.nodeset v(trim_hv)=2.5
.nodeset v(trim_hvb)=2.569028e-10
.nodeset v(trim_short)=1.2
.nodeset v(trim_src)=1.2
.nodeset v(txn)=0
.nodeset v(txp)=0
.nodeset v(txsn)=0
.nodeset v(txsp)=0
.nodeset v(u0)=1.2
.nodeset v(u1)=1.2
.nodeset v(u2)=1.2
.nodeset v(u3)=1.2
.nodeset v(u4)=1.2
.nodeset v(u5)=1.2
.nodeset v(u6)=1.2
.nodeset v(u7)=1.2
.nodeset v(u8)=8.12618e-08
.nodeset v(u9)=8.12618e-08
.nodeset v(u10)=8.12618e-08
.nodeset v(u11)=8.12618e-08
.nodeset v(u12)=8.12618e-08
.nodeset v(u13)=8.12618e-08
.nodeset v(u14)=8.12618e-08
.nodeset v(us0)=1.2
.nodeset v(us1)=1.2
.nodeset v(us2)=1.2
.nodeset v(us3)=1.2
.nodeset v(us4)=1.2
.nodeset v(us5)=1.2
.nodeset v(us6)=1.2
.nodeset v(us7)=1.2
.nodeset v(us8)=0
.nodeset v(us9)=0
.nodeset v(us10)=0
.nodeset v(us11)=0
.nodeset v(us12)=0
.nodeset v(us13)=0
.nodeset v(us14)=0
.nodeset v(vtail)=0.5523305
.nodeset v(xbias.m1)=0.7830911
.nodeset v(xbias.m2)=0.9979357
.nodeset v(xbias.na)=0.6900566
.nodeset v(xbias.nb)=0.6900068
.nodeset v(xbias.nc)=1.051641
.nodeset v(xbias.ne2)=0.6349544
.nodeset v(xbias.ne3)=0.6900207
.nodeset v(xbias.o1)=0.7902795
.nodeset v(xbias.pb)=1.077786
.nodeset v(xbias.pg)=1.474594
.nodeset v(xbias.sn)=1.004279
.nodeset v(xbias.su)=0.0145151
.nodeset v(xbias.t1)=1.18145
.nodeset v(xbias.t2)=1.720232
.nodeset v(xbias.vbg)=1.060907
.nodeset v(xbias.vr)=1.061306
.nodeset v(xbias.xcc1.1)=0.7902795
.nodeset v(xbias.xcct.1)=1.897996
.nodeset v(xbias.xcpb.1)=1.077786
.nodeset v(xbias.xcvt.1)=0.5523305
.nodeset v(xbias.xq1[0].s1)=2.76775e-10
.nodeset v(xbias.xq1[0].t)=0.01989191
.nodeset v(xbias.xq1[1].s1)=2.76775e-10
.nodeset v(xbias.xq1[1].t)=0.01989191
.nodeset v(xbias.xq1[2].s1)=2.76775e-10
.nodeset v(xbias.xq1[2].t)=0.01989191
.nodeset v(xbias.xq1[3].s1)=2.76775e-10
.nodeset v(xbias.xq1[3].t)=0.01989191
.nodeset v(xbias.xq1[4].s1)=2.76775e-10
.nodeset v(xbias.xq1[4].t)=0.01989191
.nodeset v(xbias.xq1[5].s1)=2.76775e-10
.nodeset v(xbias.xq1[5].t)=0.01989191
.nodeset v(xbias.xq1[6].s1)=2.76775e-10
.nodeset v(xbias.xq1[6].t)=0.01989191
.nodeset v(xbias.xq1[7].s1)=2.76775e-10
.nodeset v(xbias.xq1[7].t)=0.01989191
.nodeset v(xbias.xq2[0].s1)=2.547785e-10
.nodeset v(xbias.xq2[0].t)=0.002287931
.nodeset v(xbias.xq2[1].s1)=2.547785e-10
.nodeset v(xbias.xq2[1].t)=0.002287931
.nodeset v(xbias.xq2[2].s1)=2.547785e-10
.nodeset v(xbias.xq2[2].t)=0.002287931
.nodeset v(xbias.xq2[3].s1)=2.547785e-10
.nodeset v(xbias.xq2[3].t)=0.002287931
.nodeset v(xbias.xq2[4].s1)=2.547785e-10
.nodeset v(xbias.xq2[4].t)=0.002287931
.nodeset v(xbias.xq2[5].s1)=2.547785e-10
.nodeset v(xbias.xq2[5].t)=0.002287931
.nodeset v(xbias.xq2[6].s1)=2.547785e-10
.nodeset v(xbias.xq2[6].t)=0.002287931
.nodeset v(xbias.xq2[7].s1)=2.547785e-10
.nodeset v(xbias.xq2[7].t)=0.002287931
.nodeset v(xbias.xq2[8].s1)=2.547785e-10
.nodeset v(xbias.xq2[8].t)=0.002287931
.nodeset v(xbias.xq2[9].s1)=2.547785e-10
.nodeset v(xbias.xq2[9].t)=0.002287931
.nodeset v(xbias.xq2[10].s1)=2.547785e-10
.nodeset v(xbias.xq2[10].t)=0.002287931
.nodeset v(xbias.xq2[11].s1)=2.547785e-10
.nodeset v(xbias.xq2[11].t)=0.002287931
.nodeset v(xbias.xq2[12].s1)=2.547785e-10
.nodeset v(xbias.xq2[12].t)=0.002287931
.nodeset v(xbias.xq2[13].s1)=2.547785e-10
.nodeset v(xbias.xq2[13].t)=0.002287931
.nodeset v(xbias.xq2[14].s1)=2.547785e-10
.nodeset v(xbias.xq2[14].t)=0.002287931
.nodeset v(xbias.xq2[15].s1)=2.547785e-10
.nodeset v(xbias.xq2[15].t)=0.002287931
.nodeset v(xbias.xq2[16].s1)=2.547785e-10
.nodeset v(xbias.xq2[16].t)=0.002287931
.nodeset v(xbias.xq2[17].s1)=2.547785e-10
.nodeset v(xbias.xq2[17].t)=0.002287931
.nodeset v(xbias.xq2[18].s1)=2.547785e-10
.nodeset v(xbias.xq2[18].t)=0.002287931
.nodeset v(xbias.xq2[19].s1)=2.547785e-10
.nodeset v(xbias.xq2[19].t)=0.002287931
.nodeset v(xbias.xq2[20].s1)=2.547785e-10
.nodeset v(xbias.xq2[20].t)=0.002287931
.nodeset v(xbias.xq2[21].s1)=2.547785e-10
.nodeset v(xbias.xq2[21].t)=0.002287931
.nodeset v(xbias.xq2[22].s1)=2.547785e-10
.nodeset v(xbias.xq2[22].t)=0.002287931
.nodeset v(xbias.xq2[23].s1)=2.547785e-10
.nodeset v(xbias.xq2[23].t)=0.002287931
.nodeset v(xbias.xq2[24].s1)=2.547785e-10
.nodeset v(xbias.xq2[24].t)=0.002287931
.nodeset v(xbias.xq2[25].s1)=2.547785e-10
.nodeset v(xbias.xq2[25].t)=0.002287931
.nodeset v(xbias.xq2[26].s1)=2.547785e-10
.nodeset v(xbias.xq2[26].t)=0.002287931
.nodeset v(xbias.xq2[27].s1)=2.547785e-10
.nodeset v(xbias.xq2[27].t)=0.002287931
.nodeset v(xbias.xq2[28].s1)=2.547785e-10
.nodeset v(xbias.xq2[28].t)=0.002287931
.nodeset v(xbias.xq2[29].s1)=2.547785e-10
.nodeset v(xbias.xq2[29].t)=0.002287931
.nodeset v(xbias.xq2[30].s1)=2.547785e-10
.nodeset v(xbias.xq2[30].t)=0.002287931
.nodeset v(xbias.xq2[31].s1)=2.547785e-10
.nodeset v(xbias.xq2[31].t)=0.002287931
.nodeset v(xbias.xq2[32].s1)=2.547785e-10
.nodeset v(xbias.xq2[32].t)=0.002287931
.nodeset v(xbias.xq2[33].s1)=2.547785e-10
.nodeset v(xbias.xq2[33].t)=0.002287931
.nodeset v(xbias.xq2[34].s1)=2.547785e-10
.nodeset v(xbias.xq2[34].t)=0.002287931
.nodeset v(xbias.xq2[35].s1)=2.547785e-10
.nodeset v(xbias.xq2[35].t)=0.002287931
.nodeset v(xbias.xq2[36].s1)=2.547785e-10
.nodeset v(xbias.xq2[36].t)=0.002287931
.nodeset v(xbias.xq2[37].s1)=2.547785e-10
.nodeset v(xbias.xq2[37].t)=0.002287931
.nodeset v(xbias.xq2[38].s1)=2.547785e-10
.nodeset v(xbias.xq2[38].t)=0.002287931
.nodeset v(xbias.xq2[39].s1)=2.547785e-10
.nodeset v(xbias.xq2[39].t)=0.002287931
.nodeset v(xbias.xq2[40].s1)=2.547785e-10
.nodeset v(xbias.xq2[40].t)=0.002287931
.nodeset v(xbias.xq2[41].s1)=2.547785e-10
.nodeset v(xbias.xq2[41].t)=0.002287931
.nodeset v(xbias.xq2[42].s1)=2.547785e-10
.nodeset v(xbias.xq2[42].t)=0.002287931
.nodeset v(xbias.xq2[43].s1)=2.547785e-10
.nodeset v(xbias.xq2[43].t)=0.002287931
.nodeset v(xbias.xq2[44].s1)=2.547785e-10
.nodeset v(xbias.xq2[44].t)=0.002287931
.nodeset v(xbias.xq2[45].s1)=2.547785e-10
.nodeset v(xbias.xq2[45].t)=0.002287931
.nodeset v(xbias.xq2[46].s1)=2.547785e-10
.nodeset v(xbias.xq2[46].t)=0.002287931
.nodeset v(xbias.xq2[47].s1)=2.547785e-10
.nodeset v(xbias.xq2[47].t)=0.002287931
.nodeset v(xbias.xq2[48].s1)=2.547785e-10
.nodeset v(xbias.xq2[48].t)=0.002287931
.nodeset v(xbias.xq2[49].s1)=2.547785e-10
.nodeset v(xbias.xq2[49].t)=0.002287931
.nodeset v(xbias.xq2[50].s1)=2.547785e-10
.nodeset v(xbias.xq2[50].t)=0.002287931
.nodeset v(xbias.xq2[51].s1)=2.547785e-10
.nodeset v(xbias.xq2[51].t)=0.002287931
.nodeset v(xbias.xq2[52].s1)=2.547785e-10
.nodeset v(xbias.xq2[52].t)=0.002287931
.nodeset v(xbias.xq2[53].s1)=2.547785e-10
.nodeset v(xbias.xq2[53].t)=0.002287931
.nodeset v(xbias.xq2[54].s1)=2.547785e-10
.nodeset v(xbias.xq2[54].t)=0.002287931
.nodeset v(xbias.xq2[55].s1)=2.547785e-10
.nodeset v(xbias.xq2[55].t)=0.002287931
.nodeset v(xbias.xq2[56].s1)=2.547785e-10
.nodeset v(xbias.xq2[56].t)=0.002287931
.nodeset v(xbias.xq2[57].s1)=2.547785e-10
.nodeset v(xbias.xq2[57].t)=0.002287931
.nodeset v(xbias.xq2[58].s1)=2.547785e-10
.nodeset v(xbias.xq2[58].t)=0.002287931
.nodeset v(xbias.xq2[59].s1)=2.547785e-10
.nodeset v(xbias.xq2[59].t)=0.002287931
.nodeset v(xbias.xq2[60].s1)=2.547785e-10
.nodeset v(xbias.xq2[60].t)=0.002287931
.nodeset v(xbias.xq2[61].s1)=2.547785e-10
.nodeset v(xbias.xq2[61].t)=0.002287931
.nodeset v(xbias.xq2[62].s1)=2.547785e-10
.nodeset v(xbias.xq2[62].t)=0.002287931
.nodeset v(xbias.xq2[63].s1)=2.547785e-10
.nodeset v(xbias.xq2[63].t)=0.002287931
.nodeset v(xbias.xq3[0].s1)=2.767607e-10
.nodeset v(xbias.xq3[0].t)=0.01986398
.nodeset v(xbias.xq3[1].s1)=2.767607e-10
.nodeset v(xbias.xq3[1].t)=0.01986398
.nodeset v(xbias.xq3[2].s1)=2.767607e-10
.nodeset v(xbias.xq3[2].t)=0.01986398
.nodeset v(xbias.xq3[3].s1)=2.767607e-10
.nodeset v(xbias.xq3[3].t)=0.01986398
.nodeset v(xbias.xq3[4].s1)=2.767607e-10
.nodeset v(xbias.xq3[4].t)=0.01986398
.nodeset v(xbias.xq3[5].s1)=2.767607e-10
.nodeset v(xbias.xq3[5].t)=0.01986398
.nodeset v(xbias.xq3[6].s1)=2.767607e-10
.nodeset v(xbias.xq3[6].t)=0.01986398
.nodeset v(xbias.xq3[7].s1)=2.767607e-10
.nodeset v(xbias.xq3[7].t)=0.01986398
.nodeset v(xbias.xr1.dt)=0
.nodeset v(xbias.xr2.dt)=0
.nodeset v(xbias.xrb.dt)=0
.nodeset v(xbias.xrc.dt)=0
.nodeset v(xbias.xrsn.dt)=0
.nodeset v(xclk.ct)=1.894035
.nodeset v(xclk.e)=1.029651
.nodeset v(xclk.et)=0.6230388
.nodeset v(xclk.f1)=0.8584441
.nodeset v(xclk.f2)=0.8584441
.nodeset v(xclk.xct.1)=1.894035
.nodeset v(xclk.xq1.s1)=1.405338e-09
.nodeset v(xclk.xq1.t)=14.2968
.nodeset v(xclk.xq2.s1)=1.405338e-09
.nodeset v(xclk.xq2.t)=14.2968
.nodeset v(xclk.xq3.s1)=1.23789e-09
.nodeset v(xclk.xq3.t)=7.834881
.nodeset v(xclk.xq4.s1)=1.23789e-09
.nodeset v(xclk.xq4.t)=7.834881
.nodeset v(xclk.xr1.dt)=0
.nodeset v(xclk.xr2.dt)=0
.nodeset v(xclk.xrc.dt)=0
.nodeset v(xclk.xre.dt)=0
.nodeset v(xclk.xrf1.dt)=0
.nodeset v(xclk.xrf2.dt)=0
.nodeset v(xclk.xrt1.dt)=0
.nodeset v(xclk.xrt2.dt)=0
.nodeset v(xcode0.inb)=7.728613e-08
.nodeset v(xcode0.x)=2.5
.nodeset v(xcode0.xb)=1.382431e-11
.nodeset v(xcode1.inb)=7.728613e-08
.nodeset v(xcode1.x)=2.5
.nodeset v(xcode1.xb)=1.38244e-11
.nodeset v(xctle.ea)=0.9617269
.nodeset v(xctle.eb)=0.9617269
.nodeset v(xctle.m0a)=0
.nodeset v(xctle.m0b)=0
.nodeset v(xctle.m1a)=0
.nodeset v(xctle.m1b)=0
.nodeset v(xctle.s0a)=0
.nodeset v(xctle.s0b)=0
.nodeset v(xctle.s1a)=0
.nodeset v(xctle.s1b)=0
.nodeset v(xctle.x1)=0.9617269
.nodeset v(xctle.xc0a.1)=0.9617269
.nodeset v(xctle.xc0b.1)=0.9617269
.nodeset v(xctle.xc1a.1)=0.9617269
.nodeset v(xctle.xc1b.1)=0.9617269
.nodeset v(xctle.xq1.s1)=1.059285e-09
.nodeset v(xctle.xq1.t)=30.42856
.nodeset v(xctle.xq2.s1)=1.059285e-09
.nodeset v(xctle.xq2.t)=30.42856
.nodeset v(xctle.xrb0a.dt)=0
.nodeset v(xctle.xrb0b.dt)=0
.nodeset v(xctle.xrb1a.dt)=0
.nodeset v(xctle.xrb1b.dt)=0
.nodeset v(xctle.xrd1.dt)=0
.nodeset v(xctle.xrd2.dt)=0
.nodeset v(xctle.xrh1.dt)=0
.nodeset v(xctle.xrh2.dt)=0
.nodeset v(xctle.xrp1.dt)=0
.nodeset v(xctle.xrp2.dt)=0
.nodeset v(xctle.xrs0a.dt)=0
.nodeset v(xctle.xrs0b.dt)=0
.nodeset v(xctle.xrs1a.dt)=0
.nodeset v(xctle.xrs1b.dt)=0
.nodeset v(xl1.a1n)=2.234329
.nodeset v(xl1.a1p)=2.499401
.nodeset v(xl1.a2n)=2.366491
.nodeset v(xl1.a2p)=2.366481
.nodeset v(xl1.b1n)=2.366491
.nodeset v(xl1.b1p)=2.366481
.nodeset v(xl1.xa1.e1)=1.607393
.nodeset v(xl1.xa1.e2)=1.89968
.nodeset v(xl1.xa1.t)=0.660352
.nodeset v(xl1.xa1.xq1.s1)=8.724026e-10
.nodeset v(xl1.xa1.xq1.t)=8.766212
.nodeset v(xl1.xa1.xq2.s1)=1.000509e-09
.nodeset v(xl1.xa1.xq2.t)=0.02806522
.nodeset v(xl1.xa1.xq3.s1)=8.94609e-10
.nodeset v(xl1.xa1.xq3.t)=0.0003186234
.nodeset v(xl1.xa1.xq4.s1)=1.000564e-09
.nodeset v(xl1.xa1.xq4.t)=2.58253e-08
.nodeset v(xl1.xa1.xq5.s1)=6.210845e-10
.nodeset v(xl1.xa1.xq5.t)=13.28397
.nodeset v(xl1.xa1.xq6.s1)=7.606735e-10
.nodeset v(xl1.xa1.xq6.t)=0.001179245
.nodeset v(xl1.xa1.xr1.dt)=0
.nodeset v(xl1.xa1.xr2.dt)=0
.nodeset v(xl1.xa2.e1)=1.898698
.nodeset v(xl1.xa2.e2)=1.512792
.nodeset v(xl1.xa2.t)=0.6593524
.nodeset v(xl1.xa2.xq1.s1)=9.473982e-10
.nodeset v(xl1.xa2.xq1.t)=0.0004621302
.nodeset v(xl1.xa2.xq2.s1)=9.473956e-10
.nodeset v(xl1.xa2.xq2.t)=2.09545e-08
.nodeset v(xl1.xa2.xq3.s1)=9.353976e-10
.nodeset v(xl1.xa2.xq3.t)=5.975579
.nodeset v(xl1.xa2.xq4.s1)=9.353913e-10
.nodeset v(xl1.xa2.xq4.t)=5.976878
.nodeset v(xl1.xa2.xq5.s1)=7.602808e-10
.nodeset v(xl1.xa2.xq5.t)=0.001224648
.nodeset v(xl1.xa2.xq6.s1)=5.826806e-10
.nodeset v(xl1.xa2.xq6.t)=11.97016
.nodeset v(xl1.xa2.xr1.dt)=0
.nodeset v(xl1.xa2.xr2.dt)=0
.nodeset v(xl1.xa3.e1)=1.512794
.nodeset v(xl1.xa3.e2)=1.784542
.nodeset v(xl1.xa3.t)=0.6593524
.nodeset v(xl1.xa3.xq1.s1)=9.355532e-10
.nodeset v(xl1.xa3.xq1.t)=5.978321
.nodeset v(xl1.xa3.xq2.s1)=9.355395e-10
.nodeset v(xl1.xa3.xq2.t)=5.979484
.nodeset v(xl1.xa3.xq3.s1)=9.475536e-10
.nodeset v(xl1.xa3.xq3.t)=0.0002871682
.nodeset v(xl1.xa3.xq4.s1)=9.475424e-10
.nodeset v(xl1.xa3.xq4.t)=0.0002874573
.nodeset v(xl1.xa3.xq5.s1)=5.826815e-10
.nodeset v(xl1.xa3.xq5.t)=11.97019
.nodeset v(xl1.xa3.xq6.s1)=7.146183e-10
.nodeset v(xl1.xa3.xq6.t)=0.001111274
.nodeset v(xl1.xa3.xr1.dt)=0
.nodeset v(xl1.xa3.xr2.dt)=0
.nodeset v(xl1.xb1.e1)=1.899037
.nodeset v(xl1.xb1.e2)=1.512792
.nodeset v(xl1.xb1.t)=0.6593524
.nodeset v(xl1.xb1.xq1.s1)=9.473982e-10
.nodeset v(xl1.xb1.xq1.t)=0.0004615973
.nodeset v(xl1.xb1.xq2.s1)=9.473956e-10
.nodeset v(xl1.xb1.xq2.t)=2.423898e-07
.nodeset v(xl1.xb1.xq3.s1)=9.353976e-10
.nodeset v(xl1.xb1.xq3.t)=5.975579
.nodeset v(xl1.xb1.xq4.s1)=9.353913e-10
.nodeset v(xl1.xb1.xq4.t)=5.976879
.nodeset v(xl1.xb1.xq5.s1)=7.604164e-10
.nodeset v(xl1.xb1.xq5.t)=0.001224985
.nodeset v(xl1.xb1.xq6.s1)=5.826806e-10
.nodeset v(xl1.xb1.xq6.t)=11.97016
.nodeset v(xl1.xb1.xr1.dt)=0
.nodeset v(xl1.xb1.xr2.dt)=0
.nodeset v(xl1.xb2.e1)=1.512794
.nodeset v(xl1.xb2.e2)=1.784542
.nodeset v(xl1.xb2.t)=0.6593524
.nodeset v(xl1.xb2.xq1.s1)=9.355532e-10
.nodeset v(xl1.xb2.xq1.t)=5.978321
.nodeset v(xl1.xb2.xq2.s1)=9.355395e-10
.nodeset v(xl1.xb2.xq2.t)=5.979484
.nodeset v(xl1.xb2.xq3.s1)=9.475536e-10
.nodeset v(xl1.xb2.xq3.t)=0.000287168
.nodeset v(xl1.xb2.xq4.s1)=9.475424e-10
.nodeset v(xl1.xb2.xq4.t)=0.0002874575
.nodeset v(xl1.xb2.xq5.s1)=5.826815e-10
.nodeset v(xl1.xb2.xq5.t)=11.97019
.nodeset v(xl1.xb2.xq6.s1)=7.146183e-10
.nodeset v(xl1.xb2.xq6.t)=0.001111274
.nodeset v(xl1.xb2.xr1.dt)=0
.nodeset v(xl1.xb2.xr2.dt)=0
.nodeset v(xs1.dn)=2.298152
.nodeset v(xs1.dp)=2.297535
.nodeset v(xs1.refn)=2.100925
.nodeset v(xs1.refp)=2.102134
.nodeset v(xs1.xadder.e1)=1.277562
.nodeset v(xs1.xadder.e2)=1.277561
.nodeset v(xs1.xadder.e3)=1.279465
.nodeset v(xs1.xadder.e4)=1.278472
.nodeset v(xs1.xadder.tr)=1.11709
.nodeset v(xs1.xadder.ts)=1.11572
.nodeset v(xs1.xadder.xq1[0].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[0].t)=3.269407
.nodeset v(xs1.xadder.xq1[1].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[1].t)=3.269407
.nodeset v(xs1.xadder.xq1[2].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[2].t)=3.269407
.nodeset v(xs1.xadder.xq1[3].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[3].t)=3.269407
.nodeset v(xs1.xadder.xq1[4].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[4].t)=3.269407
.nodeset v(xs1.xadder.xq1[5].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[5].t)=3.269407
.nodeset v(xs1.xadder.xq1[6].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[6].t)=3.269407
.nodeset v(xs1.xadder.xq1[7].s1)=9.145814e-10
.nodeset v(xs1.xadder.xq1[7].t)=3.269407
.nodeset v(xs1.xadder.xq2[0].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[0].t)=3.267318
.nodeset v(xs1.xadder.xq2[1].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[1].t)=3.267318
.nodeset v(xs1.xadder.xq2[2].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[2].t)=3.267318
.nodeset v(xs1.xadder.xq2[3].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[3].t)=3.267318
.nodeset v(xs1.xadder.xq2[4].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[4].t)=3.267318
.nodeset v(xs1.xadder.xq2[5].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[5].t)=3.267318
.nodeset v(xs1.xadder.xq2[6].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[6].t)=3.267318
.nodeset v(xs1.xadder.xq2[7].s1)=9.143344e-10
.nodeset v(xs1.xadder.xq2[7].t)=3.267318
.nodeset v(xs1.xadder.xq3[0].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[0].t)=3.272106
.nodeset v(xs1.xadder.xq3[1].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[1].t)=3.272106
.nodeset v(xs1.xadder.xq3[2].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[2].t)=3.272106
.nodeset v(xs1.xadder.xq3[3].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[3].t)=3.272106
.nodeset v(xs1.xadder.xq3[4].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[4].t)=3.272106
.nodeset v(xs1.xadder.xq3[5].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[5].t)=3.272106
.nodeset v(xs1.xadder.xq3[6].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[6].t)=3.272106
.nodeset v(xs1.xadder.xq3[7].s1)=9.143157e-10
.nodeset v(xs1.xadder.xq3[7].t)=3.272106
.nodeset v(xs1.xadder.xq4[0].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[0].t)=3.257124
.nodeset v(xs1.xadder.xq4[1].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[1].t)=3.257124
.nodeset v(xs1.xadder.xq4[2].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[2].t)=3.257124
.nodeset v(xs1.xadder.xq4[3].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[3].t)=3.257124
.nodeset v(xs1.xadder.xq4[4].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[4].t)=3.257124
.nodeset v(xs1.xadder.xq4[5].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[5].t)=3.257124
.nodeset v(xs1.xadder.xq4[6].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[6].t)=3.257124
.nodeset v(xs1.xadder.xq4[7].s1)=9.145964e-10
.nodeset v(xs1.xadder.xq4[7].t)=3.257124
.nodeset v(xs1.xadder.xre1.dt)=0
.nodeset v(xs1.xadder.xre2.dt)=0
.nodeset v(xs1.xadder.xre3.dt)=0
.nodeset v(xs1.xadder.xre4.dt)=0
.nodeset v(xs1.xadder.xrl1.dt)=0
.nodeset v(xs1.xadder.xrl2.dt)=0
.nodeset v(xs1.xdac.mr_1)=0.2140366
.nodeset v(xs1.xdac.mr_2)=0.1236764
.nodeset v(xs1.xdac.mr_3)=0.05628107
.nodeset v(xs1.xdac.mx_1)=0.2060288
.nodeset v(xs1.xdac.mx_2)=0.118895
.nodeset v(xs1.xdac.mx_3)=0.05405931
.nodeset v(xs1.xdac.top)=2.256491
.nodeset v(xs1.xdac.vb)=0.6498794
.nodeset v(xs1.xdac.vcas)=1.517874
.nodeset v(xs1.xdac.xb0.dn)=1.114975
.nodeset v(xs1.xdac.xb0.dp)=0.6583053
.nodeset v(xs1.xdac.xb0.mid1)=0.2134316
.nodeset v(xs1.xdac.xb0.mid2)=0.1234039
.nodeset v(xs1.xdac.xb0.mid3)=0.05617145
.nodeset v(xs1.xdac.xb0.off)=1.199994
.nodeset v(xs1.xdac.xb0.on)=9.601323e-07
.nodeset v(xs1.xdac.xb0.src)=0.6238329
.nodeset v(xs1.xdac.xb1.dn)=1.114974
.nodeset v(xs1.xdac.xb1.dp)=0.6583053
.nodeset v(xs1.xdac.xb1.mid1)=0.2134316
.nodeset v(xs1.xdac.xb1.mid2)=0.1234039
.nodeset v(xs1.xdac.xb1.mid3)=0.05617146
.nodeset v(xs1.xdac.xb1.off)=1.199994
.nodeset v(xs1.xdac.xb1.on)=9.830796e-07
.nodeset v(xs1.xdac.xb1.src)=0.6238329
.nodeset v(xs1.xdac.xb2.dn)=1.114973
.nodeset v(xs1.xdac.xb2.dp)=0.6583053
.nodeset v(xs1.xdac.xb2.mid1)=0.2134316
.nodeset v(xs1.xdac.xb2.mid2)=0.1234039
.nodeset v(xs1.xdac.xb2.mid3)=0.05617146
.nodeset v(xs1.xdac.xb2.off)=1.199994
.nodeset v(xs1.xdac.xb2.on)=1.028974e-06
.nodeset v(xs1.xdac.xb2.src)=0.6238329
.nodeset v(xs1.xdac.xb3.dn)=1.114973
.nodeset v(xs1.xdac.xb3.dp)=0.6583053
.nodeset v(xs1.xdac.xb3.mid1)=0.2134316
.nodeset v(xs1.xdac.xb3.mid2)=0.1234039
.nodeset v(xs1.xdac.xb3.mid3)=0.05617147
.nodeset v(xs1.xdac.xb3.off)=1.199994
.nodeset v(xs1.xdac.xb3.on)=1.120763e-06
.nodeset v(xs1.xdac.xb3.src)=0.6238329
.nodeset v(xs1.xdac.xcb.1)=1.517874
.nodeset v(xs1.xdac.xcf.1)=2.102134
.nodeset v(xs1.xdac.xrb.dt)=0
.nodeset v(xs1.xdac.xrc.dt)=0
.nodeset v(xs1.xdac.xrn.dt)=0
.nodeset v(xs1.xdac.xrp.dt)=0
.nodeset v(xs1.xdac.xu[0].dn)=0.6582773
.nodeset v(xs1.xdac.xu[0].dp)=1.114998
.nodeset v(xs1.xdac.xu[0].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[0].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[0].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[0].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[0].on)=1.199998
.nodeset v(xs1.xdac.xu[0].src)=0.6238189
.nodeset v(xs1.xdac.xu[1].dn)=0.6582773
.nodeset v(xs1.xdac.xu[1].dp)=1.114998
.nodeset v(xs1.xdac.xu[1].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[1].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[1].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[1].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[1].on)=1.199998
.nodeset v(xs1.xdac.xu[1].src)=0.6238189
.nodeset v(xs1.xdac.xu[2].dn)=0.6582773
.nodeset v(xs1.xdac.xu[2].dp)=1.114998
.nodeset v(xs1.xdac.xu[2].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[2].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[2].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[2].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[2].on)=1.199998
.nodeset v(xs1.xdac.xu[2].src)=0.6238189
.nodeset v(xs1.xdac.xu[3].dn)=0.6582773
.nodeset v(xs1.xdac.xu[3].dp)=1.114998
.nodeset v(xs1.xdac.xu[3].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[3].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[3].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[3].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[3].on)=1.199998
.nodeset v(xs1.xdac.xu[3].src)=0.6238189
.nodeset v(xs1.xdac.xu[4].dn)=0.6582773
.nodeset v(xs1.xdac.xu[4].dp)=1.114998
.nodeset v(xs1.xdac.xu[4].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[4].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[4].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[4].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[4].on)=1.199998
.nodeset v(xs1.xdac.xu[4].src)=0.6238189
.nodeset v(xs1.xdac.xu[5].dn)=0.6582773
.nodeset v(xs1.xdac.xu[5].dp)=1.114998
.nodeset v(xs1.xdac.xu[5].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[5].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[5].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[5].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[5].on)=1.199998
.nodeset v(xs1.xdac.xu[5].src)=0.6238189
.nodeset v(xs1.xdac.xu[6].dn)=0.6582773
.nodeset v(xs1.xdac.xu[6].dp)=1.114998
.nodeset v(xs1.xdac.xu[6].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[6].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[6].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[6].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[6].on)=1.199998
.nodeset v(xs1.xdac.xu[6].src)=0.6238189
.nodeset v(xs1.xdac.xu[7].dn)=0.6582773
.nodeset v(xs1.xdac.xu[7].dp)=1.114998
.nodeset v(xs1.xdac.xu[7].mid1)=0.2134314
.nodeset v(xs1.xdac.xu[7].mid2)=0.1234038
.nodeset v(xs1.xdac.xu[7].mid3)=0.05617143
.nodeset v(xs1.xdac.xu[7].off)=1.818928e-06
.nodeset v(xs1.xdac.xu[7].on)=1.199998
.nodeset v(xs1.xdac.xu[7].src)=0.6238189
.nodeset v(xs1.xdac.xu[8].dn)=1.114973
.nodeset v(xs1.xdac.xu[8].dp)=0.6583053
.nodeset v(xs1.xdac.xu[8].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[8].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[8].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[8].off)=1.199994
.nodeset v(xs1.xdac.xu[8].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[8].src)=0.6238328
.nodeset v(xs1.xdac.xu[9].dn)=1.114973
.nodeset v(xs1.xdac.xu[9].dp)=0.6583053
.nodeset v(xs1.xdac.xu[9].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[9].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[9].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[9].off)=1.199994
.nodeset v(xs1.xdac.xu[9].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[9].src)=0.6238328
.nodeset v(xs1.xdac.xu[10].dn)=1.114973
.nodeset v(xs1.xdac.xu[10].dp)=0.6583053
.nodeset v(xs1.xdac.xu[10].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[10].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[10].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[10].off)=1.199994
.nodeset v(xs1.xdac.xu[10].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[10].src)=0.6238328
.nodeset v(xs1.xdac.xu[11].dn)=1.114973
.nodeset v(xs1.xdac.xu[11].dp)=0.6583053
.nodeset v(xs1.xdac.xu[11].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[11].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[11].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[11].off)=1.199994
.nodeset v(xs1.xdac.xu[11].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[11].src)=0.6238328
.nodeset v(xs1.xdac.xu[12].dn)=1.114973
.nodeset v(xs1.xdac.xu[12].dp)=0.6583053
.nodeset v(xs1.xdac.xu[12].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[12].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[12].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[12].off)=1.199994
.nodeset v(xs1.xdac.xu[12].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[12].src)=0.6238328
.nodeset v(xs1.xdac.xu[13].dn)=1.114973
.nodeset v(xs1.xdac.xu[13].dp)=0.6583053
.nodeset v(xs1.xdac.xu[13].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[13].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[13].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[13].off)=1.199994
.nodeset v(xs1.xdac.xu[13].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[13].src)=0.6238328
.nodeset v(xs1.xdac.xu[14].dn)=1.114973
.nodeset v(xs1.xdac.xu[14].dp)=0.6583053
.nodeset v(xs1.xdac.xu[14].mid1)=0.2134316
.nodeset v(xs1.xdac.xu[14].mid2)=0.1234039
.nodeset v(xs1.xdac.xu[14].mid3)=0.05617147
.nodeset v(xs1.xdac.xu[14].off)=1.199994
.nodeset v(xs1.xdac.xu[14].on)=1.304342e-06
.nodeset v(xs1.xdac.xu[14].src)=0.6238328
.nodeset v(xs1.xff.be)=1.477059
.nodeset v(xs1.xff.bn)=2.364718
.nodeset v(xs1.xff.bp)=2.364713
.nodeset v(xs1.xff.bt)=0.8351736
.nodeset v(xs1.xff.k1)=0.6826283
.nodeset v(xs1.xff.k2)=0.6828386
.nodeset v(xs1.xff.kn)=1.454912
.nodeset v(xs1.xff.kp)=1.454662
.nodeset v(xs1.xff.mh)=1.709241
.nodeset v(xs1.xff.mn)=2.2
.nodeset v(xs1.xff.mp)=2.5
.nodeset v(xs1.xff.ms)=1.507763
.nodeset v(xs1.xff.sh)=1.680286
.nodeset v(xs1.xff.ss)=1.620349
.nodeset v(xs1.xff.t1)=0.5784485
.nodeset v(xs1.xff.t2)=0.5789835
.nodeset v(xs1.xff.xcs1.1)=2.364713
.nodeset v(xs1.xff.xcs2.1)=2.364718
.nodeset v(xs1.xff.xq1[0].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[0].t)=0.7716473
.nodeset v(xs1.xff.xq1[1].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[1].t)=0.7716473
.nodeset v(xs1.xff.xq1[2].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[2].t)=0.7716473
.nodeset v(xs1.xff.xq1[3].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[3].t)=0.7716473
.nodeset v(xs1.xff.xq1[4].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[4].t)=0.7716473
.nodeset v(xs1.xff.xq1[5].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[5].t)=0.7716473
.nodeset v(xs1.xff.xq1[6].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[6].t)=0.7716473
.nodeset v(xs1.xff.xq1[7].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[7].t)=0.7716473
.nodeset v(xs1.xff.xq1[8].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[8].t)=0.7716473
.nodeset v(xs1.xff.xq1[9].s1)=8.788425e-10
.nodeset v(xs1.xff.xq1[9].t)=0.7716473
.nodeset v(xs1.xff.xq2[0].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[0].t)=1.143202
.nodeset v(xs1.xff.xq2[1].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[1].t)=1.143202
.nodeset v(xs1.xff.xq2[2].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[2].t)=1.143202
.nodeset v(xs1.xff.xq2[3].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[3].t)=1.143202
.nodeset v(xs1.xff.xq2[4].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[4].t)=1.143202
.nodeset v(xs1.xff.xq2[5].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[5].t)=1.143202
.nodeset v(xs1.xff.xq2[6].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[6].t)=1.143202
.nodeset v(xs1.xff.xq2[7].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[7].t)=1.143202
.nodeset v(xs1.xff.xq2[8].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[8].t)=1.143202
.nodeset v(xs1.xff.xq2[9].s1)=9.988135e-10
.nodeset v(xs1.xff.xq2[9].t)=1.143202
.nodeset v(xs1.xff.xq3[0].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[0].t)=0.5611728
.nodeset v(xs1.xff.xq3[1].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[1].t)=0.5611728
.nodeset v(xs1.xff.xq3[2].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[2].t)=0.5611728
.nodeset v(xs1.xff.xq3[3].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[3].t)=0.5611728
.nodeset v(xs1.xff.xq3[4].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[4].t)=0.5611728
.nodeset v(xs1.xff.xq3[5].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[5].t)=0.5611728
.nodeset v(xs1.xff.xq3[6].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[6].t)=0.5611728
.nodeset v(xs1.xff.xq3[7].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[7].t)=0.5611728
.nodeset v(xs1.xff.xq3[8].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[8].t)=0.5611728
.nodeset v(xs1.xff.xq3[9].s1)=8.791286e-10
.nodeset v(xs1.xff.xq3[9].t)=0.5611728
.nodeset v(xs1.xff.xq4[0].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[0].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[1].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[1].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[2].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[2].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[3].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[3].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[4].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[4].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[5].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[5].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[6].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[6].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[7].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[7].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[8].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[8].t)=1.227886e-05
.nodeset v(xs1.xff.xq4[9].s1)=1.000803e-09
.nodeset v(xs1.xff.xq4[9].t)=1.227886e-05
.nodeset v(xs1.xff.xq5.s1)=1.128782e-09
.nodeset v(xs1.xff.xq5.t)=8.386029
.nodeset v(xs1.xff.xq6.s1)=1.251729e-09
.nodeset v(xs1.xff.xq6.t)=0.0004207113
.nodeset v(xs1.xff.xq7.s1)=1.606995e-09
.nodeset v(xs1.xff.xq7.t)=2.03157
.nodeset v(xs1.xff.xq8.s1)=1.754704e-09
.nodeset v(xs1.xff.xq8.t)=0.001890312
.nodeset v(xs1.xff.xq9.s1)=7.349015e-10
.nodeset v(xs1.xff.xq9.t)=11.3068
.nodeset v(xs1.xff.xq10.s1)=7.922249e-10
.nodeset v(xs1.xff.xq10.t)=12.87268
.nodeset v(xs1.xff.xq11.s1)=6.66434e-10
.nodeset v(xs1.xff.xq11.t)=12.93099
.nodeset v(xs1.xff.xq12.s1)=6.54708e-10
.nodeset v(xs1.xff.xq12.t)=12.59701
.nodeset v(xs1.xff.xqb1.s1)=1.161728e-09
.nodeset v(xs1.xff.xqb1.t)=11.57574
.nodeset v(xs1.xff.xqb2.s1)=1.161726e-09
.nodeset v(xs1.xff.xqb2.t)=11.57566
.nodeset v(xs1.xff.xrb1.dt)=0
.nodeset v(xs1.xff.xrb2.dt)=0
.nodeset v(xs1.xff.xrbt.dt)=0
.nodeset v(xs1.xff.xrm1.dt)=0
.nodeset v(xs1.xff.xrm2.dt)=0
.nodeset v(xs1.xff.xrq1.dt)=0
.nodeset v(xs1.xff.xrq2.dt)=0
.nodeset v(xs1.xff.xrs1.dt)=0
.nodeset v(xs1.xff.xrs2.dt)=0
.nodeset v(xs1.xff.xrt1.dt)=0
.nodeset v(xs1.xff.xrt2.dt)=0
.nodeset v(xterm.mid)=1.887814
.nodeset v(xterm.xc1.1)=1.887814
.nodeset v(xterm.xr1.dt)=0
.nodeset v(xterm.xr2.dt)=0
.nodeset v(xterm.xr3.dt)=0
.nodeset v(xtrim.inb)=7.728613e-08
.nodeset v(xtrim.x)=2.5
.nodeset v(xtrim.xb)=1.38244e-11
