* Written by scripts/settled_start.tcl from ctle.sp; do not edit.
.param start1=0
.param start2=0
.param start3=0
.param start4=0
.param start5=0
.param start6=0
.param start7=0
.param start8=0
.param start9=0
.param start10=0
.param start11=0
.param start12=0
.param start13=0
.param start14=0
.param start15=0
.param start16=0
.param start17=0
.param start18=0
.param start19=0
.param start20=0
.param start21=0
.param start22=0
.param start23=0
.param start24=0
.param start25=0
.param start26=0
.param start27=0
.param start28=0
.param start29=0
.param start30=0
.param start31=0
.param start32=0
.param start33=0
.param start34=0
.param start35=0
.param start36=0
.param start37=0
.param start38=0
.param start39=0
.param start40=0
.param start41=0
.param start42=0
.param start43=0
.param start44=0
.param start45=0
.param start46=0
.param start47=0
.param start48=0
.param start49=0
.param start50=0
.param start51=0
.param start52=0
.param start53=0
.param start54=0
.param start55=0
.param start56=0
.param start57=0
.param start58=0
.param start59=0
.param start60=0
.param start61=0
.param start62=0
.param start63=0
.param start64=0
.param start65=0
.param start66=0
.param start67=0
.param start68=0
.param start69=0
.param start70=0
.param start71=0
.param start72=0
.param start73=0
.param start74=0
.param start75=0
.param start76=0
.param start77=0
.param start78=0
.param start79=0
.param start80=0
.param start81=0
.param start82=0
.param start83=0
.param start84=0
.param start85=0
.param start86=0
.param start87=0
.param start88=0
.param start89=0
.param start90=0
.param start91=0
.param start92=0
.param start93=0
.param start94=0
.param start95=0
.param start96=0
.param start97=0
.param start98=0
.param start99=0
.param start100=0
.param start101=0
.param start102=0
.param start103=0
.param start104=0
.param start105=0
.param start106=0
.param start107=0
.param start108=0
.param start109=0
.param start110=0
.param start111=0
.param start112=0
.param start113=0
.param start114=0
.param start115=0
.param start116=0
.param start117=0
.param start118=0
.param start119=0
.param start120=0
.param start121=0
.param start122=0
.param start123=0
.param start124=0
.param start125=0
.param start126=0
.param start127=0
.param start128=0
.param start129=0
.param start130=0
.param start131=0
.param start132=0
.param start133=0
.param start134=0
.param start135=0
.param start136=0
.param start137=0
.param start138=0
.param start139=0
.param start140=0
.param start141=0
.param start142=0
.param start143=0
.param start144=0
.param start145=0
.param start146=0
.param start147=0
.param start148=0
.param start149=0
.param start150=0
.param start151=0
.param start152=0
.param start153=0
.param start154=0
.param start155=0
.param start156=0
.param start157=0
.param start158=0
.param start159=0
.param start160=0
.param start161=0
.param start162=0
.param start163=0
.param start164=0
.param start165=0
.param start166=0
.param start167=0
.param start168=0
.param start169=0
.param start170=0
.param start171=0
.param start172=0
.param start173=0
.param start174=0
.param start175=0
.param start176=0
.param start177=0
.param start178=0
.param start179=0
.param start180=0
.param start181=0
.param start182=0
.param start183=0
.param start184=0
.param start185=0
.param start186=0
.param start187=0
.param start188=0
.param start189=0
.param start190=0
.param start191=0
.param start192=0
.param start193=0
.param start194=0
.param start195=0
.param start196=0
.param start197=0
.param start198=0
.param start199=0
.param start200=0
.param start201=0
.param start202=0
.param start203=0
.param start204=0
.param start205=0
.param start206=0
.param start207=0
.param start208=0
.param start209=0
.param start210=0
.param start211=0
.param start212=0
.param start213=0
.param start214=0
.param start215=0
.param start216=0
.param start217=0
.param start218=0
.param start219=0
.param start220=0
.param start221=0
.param start222=0
.param start223=0
.param start224=0
.param start225=0
.param start226=0
.param start227=0
.param start228=0
.param start229=0
.param start230=0
.param start231=0
.param start232=0
.param start233=0
.param start234=0
.param start235=0
.param start236=0
.param start237=0
.param start238=0
.param start239=0
.param start240=0
.param start241=0
.param start242=0
.param start243=0
.param start244=0
.param start245=0
.param start246=0
.param start247=0
.param start248=0
.param start249=0
.param start250=0
.param start251=0
.if (settled == 1)
.nodeset v(vtail)={start1}
.nodeset v(ctap)={start2}
.nodeset v(idac0)={start3}
.nodeset v(idac1)={start4}
.nodeset v(idac2)={start5}
.nodeset v(xbias.na)={start6}
.nodeset v(xbias.pg)={start7}
.nodeset v(xbias.nb)={start8}
.nodeset v(xbias.vbg)={start9}
.nodeset v(xbias.ne2)={start10}
.nodeset v(xbias.ne3)={start11}
.nodeset v(xbias.t1)={start12}
.nodeset v(xbias.m1)={start13}
.nodeset v(xbias.o1)={start14}
.nodeset v(xbias.sn)={start15}
.nodeset v(xbias.su)={start16}
.nodeset v(xbias.t2)={start17}
.nodeset v(xbias.m2)={start18}
.nodeset v(xbias.vr)={start19}
.nodeset v(xbias.pb)={start20}
.nodeset v(xbias.nc)={start21}
.nodeset v(trim)={start22}
.nodeset v(trimb)={start23}
.nodeset v(xlvlt.inb)={start24}
.nodeset v(xlvlt.xb)={start25}
.nodeset v(xlvlt.x)={start26}
.nodeset v(rxp)={start27}
.nodeset v(rxn)={start28}
.nodeset v(xterm.mid)={start29}
.nodeset v(outp)={start30}
.nodeset v(outn)={start31}
.nodeset v(xctle.ea)={start32}
.nodeset v(xctle.eb)={start33}
.nodeset v(xctle.x1)={start34}
.nodeset v(xctle.m0a)={start35}
.nodeset v(xctle.m0b)={start36}
.nodeset v(xctle.s0a)={start37}
.nodeset v(xctle.s0b)={start38}
.nodeset v(xctle.m1a)={start39}
.nodeset v(xctle.m1b)={start40}
.nodeset v(xctle.s1a)={start41}
.nodeset v(xctle.s1b)={start42}
.nodeset v(ref0p)={start43}
.nodeset v(ref0n)={start44}
.nodeset v(xdac0.mr_1)={start45}
.nodeset v(xdac0.mr_2)={start46}
.nodeset v(xdac0.mr_3)={start47}
.nodeset v(xdac0.vcas)={start48}
.nodeset v(xdac0.vb)={start49}
.nodeset v(xdac0.mx_1)={start50}
.nodeset v(xdac0.mx_2)={start51}
.nodeset v(xdac0.mx_3)={start52}
.nodeset v(xdac0.xb3.off)={start53}
.nodeset v(xdac0.xb3.on)={start54}
.nodeset v(xdac0.xb3.dn)={start55}
.nodeset v(xdac0.xb3.dp)={start56}
.nodeset v(xdac0.xb3.src)={start57}
.nodeset v(xdac0.xb3.mid1)={start58}
.nodeset v(xdac0.xb3.mid2)={start59}
.nodeset v(xdac0.xb3.mid3)={start60}
.nodeset v(xdac0.xb2.off)={start61}
.nodeset v(xdac0.xb2.on)={start62}
.nodeset v(xdac0.xb2.dn)={start63}
.nodeset v(xdac0.xb2.dp)={start64}
.nodeset v(xdac0.xb2.src)={start65}
.nodeset v(xdac0.xb2.mid1)={start66}
.nodeset v(xdac0.xb2.mid2)={start67}
.nodeset v(xdac0.xb2.mid3)={start68}
.nodeset v(xdac0.xb1.off)={start69}
.nodeset v(xdac0.xb1.on)={start70}
.nodeset v(xdac0.xb1.dn)={start71}
.nodeset v(xdac0.xb1.dp)={start72}
.nodeset v(xdac0.xb1.src)={start73}
.nodeset v(xdac0.xb1.mid1)={start74}
.nodeset v(xdac0.xb1.mid2)={start75}
.nodeset v(xdac0.xb1.mid3)={start76}
.nodeset v(xdac0.xb0.off)={start77}
.nodeset v(xdac0.xb0.on)={start78}
.nodeset v(xdac0.xb0.dn)={start79}
.nodeset v(xdac0.xb0.dp)={start80}
.nodeset v(xdac0.xb0.src)={start81}
.nodeset v(xdac0.xb0.mid1)={start82}
.nodeset v(xdac0.xb0.mid2)={start83}
.nodeset v(xdac0.xb0.mid3)={start84}
.nodeset v(xdac0.top)={start85}
.nodeset v(ref1p)={start86}
.nodeset v(ref1n)={start87}
.nodeset v(xdac1.mr_1)={start88}
.nodeset v(xdac1.mr_2)={start89}
.nodeset v(xdac1.mr_3)={start90}
.nodeset v(xdac1.vcas)={start91}
.nodeset v(xdac1.vb)={start92}
.nodeset v(xdac1.mx_1)={start93}
.nodeset v(xdac1.mx_2)={start94}
.nodeset v(xdac1.mx_3)={start95}
.nodeset v(xdac1.xb3.off)={start96}
.nodeset v(xdac1.xb3.on)={start97}
.nodeset v(xdac1.xb3.dn)={start98}
.nodeset v(xdac1.xb3.dp)={start99}
.nodeset v(xdac1.xb3.src)={start100}
.nodeset v(xdac1.xb3.mid1)={start101}
.nodeset v(xdac1.xb3.mid2)={start102}
.nodeset v(xdac1.xb3.mid3)={start103}
.nodeset v(xdac1.xb2.off)={start104}
.nodeset v(xdac1.xb2.on)={start105}
.nodeset v(xdac1.xb2.dn)={start106}
.nodeset v(xdac1.xb2.dp)={start107}
.nodeset v(xdac1.xb2.src)={start108}
.nodeset v(xdac1.xb2.mid1)={start109}
.nodeset v(xdac1.xb2.mid2)={start110}
.nodeset v(xdac1.xb2.mid3)={start111}
.nodeset v(xdac1.xb1.off)={start112}
.nodeset v(xdac1.xb1.on)={start113}
.nodeset v(xdac1.xb1.dn)={start114}
.nodeset v(xdac1.xb1.dp)={start115}
.nodeset v(xdac1.xb1.src)={start116}
.nodeset v(xdac1.xb1.mid1)={start117}
.nodeset v(xdac1.xb1.mid2)={start118}
.nodeset v(xdac1.xb1.mid3)={start119}
.nodeset v(xdac1.xb0.off)={start120}
.nodeset v(xdac1.xb0.on)={start121}
.nodeset v(xdac1.xb0.dn)={start122}
.nodeset v(xdac1.xb0.dp)={start123}
.nodeset v(xdac1.xb0.src)={start124}
.nodeset v(xdac1.xb0.mid1)={start125}
.nodeset v(xdac1.xb0.mid2)={start126}
.nodeset v(xdac1.xb0.mid3)={start127}
.nodeset v(xdac1.top)={start128}
.nodeset v(ref2p)={start129}
.nodeset v(ref2n)={start130}
.nodeset v(xdac2.mr_1)={start131}
.nodeset v(xdac2.mr_2)={start132}
.nodeset v(xdac2.mr_3)={start133}
.nodeset v(xdac2.vcas)={start134}
.nodeset v(xdac2.vb)={start135}
.nodeset v(xdac2.mx_1)={start136}
.nodeset v(xdac2.mx_2)={start137}
.nodeset v(xdac2.mx_3)={start138}
.nodeset v(xdac2.xb3.off)={start139}
.nodeset v(xdac2.xb3.on)={start140}
.nodeset v(xdac2.xb3.dn)={start141}
.nodeset v(xdac2.xb3.dp)={start142}
.nodeset v(xdac2.xb3.src)={start143}
.nodeset v(xdac2.xb3.mid1)={start144}
.nodeset v(xdac2.xb3.mid2)={start145}
.nodeset v(xdac2.xb3.mid3)={start146}
.nodeset v(xdac2.xb2.off)={start147}
.nodeset v(xdac2.xb2.on)={start148}
.nodeset v(xdac2.xb2.dn)={start149}
.nodeset v(xdac2.xb2.dp)={start150}
.nodeset v(xdac2.xb2.src)={start151}
.nodeset v(xdac2.xb2.mid1)={start152}
.nodeset v(xdac2.xb2.mid2)={start153}
.nodeset v(xdac2.xb2.mid3)={start154}
.nodeset v(xdac2.xb1.off)={start155}
.nodeset v(xdac2.xb1.on)={start156}
.nodeset v(xdac2.xb1.dn)={start157}
.nodeset v(xdac2.xb1.dp)={start158}
.nodeset v(xdac2.xb1.src)={start159}
.nodeset v(xdac2.xb1.mid1)={start160}
.nodeset v(xdac2.xb1.mid2)={start161}
.nodeset v(xdac2.xb1.mid3)={start162}
.nodeset v(xdac2.xb0.off)={start163}
.nodeset v(xdac2.xb0.on)={start164}
.nodeset v(xdac2.xb0.dn)={start165}
.nodeset v(xdac2.xb0.dp)={start166}
.nodeset v(xdac2.xb0.src)={start167}
.nodeset v(xdac2.xb0.mid1)={start168}
.nodeset v(xdac2.xb0.mid2)={start169}
.nodeset v(xdac2.xb0.mid3)={start170}
.nodeset v(xdac2.top)={start171}
.nodeset v(sum0p)={start172}
.nodeset v(sum0n)={start173}
.nodeset v(xadd0.e1)={start174}
.nodeset v(xadd0.e2)={start175}
.nodeset v(xadd0.e3)={start176}
.nodeset v(xadd0.e4)={start177}
.nodeset v(xadd0.ts)={start178}
.nodeset v(xadd0.tr)={start179}
.nodeset v(sum1p)={start180}
.nodeset v(sum1n)={start181}
.nodeset v(xadd1.e1)={start182}
.nodeset v(xadd1.e2)={start183}
.nodeset v(xadd1.e3)={start184}
.nodeset v(xadd1.e4)={start185}
.nodeset v(xadd1.ts)={start186}
.nodeset v(xadd1.tr)={start187}
.nodeset v(sum2p)={start188}
.nodeset v(sum2n)={start189}
.nodeset v(xadd2.e1)={start190}
.nodeset v(xadd2.e2)={start191}
.nodeset v(xadd2.e3)={start192}
.nodeset v(xadd2.e4)={start193}
.nodeset v(xadd2.ts)={start194}
.nodeset v(xadd2.tr)={start195}
.nodeset v(ckdp)={start196}
.nodeset v(ckdn)={start197}
.nodeset v(q0p)={start198}
.nodeset v(q0n)={start199}
.nodeset v(xff0.bn)={start200}
.nodeset v(xff0.be)={start201}
.nodeset v(xff0.bp)={start202}
.nodeset v(xff0.bt)={start203}
.nodeset v(xff0.kp)={start204}
.nodeset v(xff0.k1)={start205}
.nodeset v(xff0.kn)={start206}
.nodeset v(xff0.k2)={start207}
.nodeset v(xff0.mp)={start208}
.nodeset v(xff0.mn)={start209}
.nodeset v(xff0.ms)={start210}
.nodeset v(xff0.mh)={start211}
.nodeset v(xff0.ss)={start212}
.nodeset v(xff0.sh)={start213}
.nodeset v(xff0.t1)={start214}
.nodeset v(xff0.t2)={start215}
.nodeset v(q1p)={start216}
.nodeset v(q1n)={start217}
.nodeset v(xff1.bn)={start218}
.nodeset v(xff1.be)={start219}
.nodeset v(xff1.bp)={start220}
.nodeset v(xff1.bt)={start221}
.nodeset v(xff1.kp)={start222}
.nodeset v(xff1.k1)={start223}
.nodeset v(xff1.kn)={start224}
.nodeset v(xff1.k2)={start225}
.nodeset v(xff1.mp)={start226}
.nodeset v(xff1.mn)={start227}
.nodeset v(xff1.ms)={start228}
.nodeset v(xff1.mh)={start229}
.nodeset v(xff1.ss)={start230}
.nodeset v(xff1.sh)={start231}
.nodeset v(xff1.t1)={start232}
.nodeset v(xff1.t2)={start233}
.nodeset v(q2p)={start234}
.nodeset v(q2n)={start235}
.nodeset v(xff2.bn)={start236}
.nodeset v(xff2.be)={start237}
.nodeset v(xff2.bp)={start238}
.nodeset v(xff2.bt)={start239}
.nodeset v(xff2.kp)={start240}
.nodeset v(xff2.k1)={start241}
.nodeset v(xff2.kn)={start242}
.nodeset v(xff2.k2)={start243}
.nodeset v(xff2.mp)={start244}
.nodeset v(xff2.mn)={start245}
.nodeset v(xff2.ms)={start246}
.nodeset v(xff2.mh)={start247}
.nodeset v(xff2.ss)={start248}
.nodeset v(xff2.sh)={start249}
.nodeset v(xff2.t1)={start250}
.nodeset v(xff2.t2)={start251}
.endif
.control
set start_nets = (
+ vtail
+ ctap
+ idac0
+ idac1
+ idac2
+ xbias.na
+ xbias.pg
+ xbias.nb
+ xbias.vbg
+ xbias.ne2
+ xbias.ne3
+ xbias.t1
+ xbias.m1
+ xbias.o1
+ xbias.sn
+ xbias.su
+ xbias.t2
+ xbias.m2
+ xbias.vr
+ xbias.pb
+ xbias.nc
+ trim
+ trimb
+ xlvlt.inb
+ xlvlt.xb
+ xlvlt.x
+ rxp
+ rxn
+ xterm.mid
+ outp
+ outn
+ xctle.ea
+ xctle.eb
+ xctle.x1
+ xctle.m0a
+ xctle.m0b
+ xctle.s0a
+ xctle.s0b
+ xctle.m1a
+ xctle.m1b
+ xctle.s1a
+ xctle.s1b
+ ref0p
+ ref0n
+ xdac0.mr_1
+ xdac0.mr_2
+ xdac0.mr_3
+ xdac0.vcas
+ xdac0.vb
+ xdac0.mx_1
+ xdac0.mx_2
+ xdac0.mx_3
+ xdac0.xb3.off
+ xdac0.xb3.on
+ xdac0.xb3.dn
+ xdac0.xb3.dp
+ xdac0.xb3.src
+ xdac0.xb3.mid1
+ xdac0.xb3.mid2
+ xdac0.xb3.mid3
+ xdac0.xb2.off
+ xdac0.xb2.on
+ xdac0.xb2.dn
+ xdac0.xb2.dp
+ xdac0.xb2.src
+ xdac0.xb2.mid1
+ xdac0.xb2.mid2
+ xdac0.xb2.mid3
+ xdac0.xb1.off
+ xdac0.xb1.on
+ xdac0.xb1.dn
+ xdac0.xb1.dp
+ xdac0.xb1.src
+ xdac0.xb1.mid1
+ xdac0.xb1.mid2
+ xdac0.xb1.mid3
+ xdac0.xb0.off
+ xdac0.xb0.on
+ xdac0.xb0.dn
+ xdac0.xb0.dp
+ xdac0.xb0.src
+ xdac0.xb0.mid1
+ xdac0.xb0.mid2
+ xdac0.xb0.mid3
+ xdac0.top
+ ref1p
+ ref1n
+ xdac1.mr_1
+ xdac1.mr_2
+ xdac1.mr_3
+ xdac1.vcas
+ xdac1.vb
+ xdac1.mx_1
+ xdac1.mx_2
+ xdac1.mx_3
+ xdac1.xb3.off
+ xdac1.xb3.on
+ xdac1.xb3.dn
+ xdac1.xb3.dp
+ xdac1.xb3.src
+ xdac1.xb3.mid1
+ xdac1.xb3.mid2
+ xdac1.xb3.mid3
+ xdac1.xb2.off
+ xdac1.xb2.on
+ xdac1.xb2.dn
+ xdac1.xb2.dp
+ xdac1.xb2.src
+ xdac1.xb2.mid1
+ xdac1.xb2.mid2
+ xdac1.xb2.mid3
+ xdac1.xb1.off
+ xdac1.xb1.on
+ xdac1.xb1.dn
+ xdac1.xb1.dp
+ xdac1.xb1.src
+ xdac1.xb1.mid1
+ xdac1.xb1.mid2
+ xdac1.xb1.mid3
+ xdac1.xb0.off
+ xdac1.xb0.on
+ xdac1.xb0.dn
+ xdac1.xb0.dp
+ xdac1.xb0.src
+ xdac1.xb0.mid1
+ xdac1.xb0.mid2
+ xdac1.xb0.mid3
+ xdac1.top
+ ref2p
+ ref2n
+ xdac2.mr_1
+ xdac2.mr_2
+ xdac2.mr_3
+ xdac2.vcas
+ xdac2.vb
+ xdac2.mx_1
+ xdac2.mx_2
+ xdac2.mx_3
+ xdac2.xb3.off
+ xdac2.xb3.on
+ xdac2.xb3.dn
+ xdac2.xb3.dp
+ xdac2.xb3.src
+ xdac2.xb3.mid1
+ xdac2.xb3.mid2
+ xdac2.xb3.mid3
+ xdac2.xb2.off
+ xdac2.xb2.on
+ xdac2.xb2.dn
+ xdac2.xb2.dp
+ xdac2.xb2.src
+ xdac2.xb2.mid1
+ xdac2.xb2.mid2
+ xdac2.xb2.mid3
+ xdac2.xb1.off
+ xdac2.xb1.on
+ xdac2.xb1.dn
+ xdac2.xb1.dp
+ xdac2.xb1.src
+ xdac2.xb1.mid1
+ xdac2.xb1.mid2
+ xdac2.xb1.mid3
+ xdac2.xb0.off
+ xdac2.xb0.on
+ xdac2.xb0.dn
+ xdac2.xb0.dp
+ xdac2.xb0.src
+ xdac2.xb0.mid1
+ xdac2.xb0.mid2
+ xdac2.xb0.mid3
+ xdac2.top
+ sum0p
+ sum0n
+ xadd0.e1
+ xadd0.e2
+ xadd0.e3
+ xadd0.e4
+ xadd0.ts
+ xadd0.tr
+ sum1p
+ sum1n
+ xadd1.e1
+ xadd1.e2
+ xadd1.e3
+ xadd1.e4
+ xadd1.ts
+ xadd1.tr
+ sum2p
+ sum2n
+ xadd2.e1
+ xadd2.e2
+ xadd2.e3
+ xadd2.e4
+ xadd2.ts
+ xadd2.tr
+ ckdp
+ ckdn
+ q0p
+ q0n
+ xff0.bn
+ xff0.be
+ xff0.bp
+ xff0.bt
+ xff0.kp
+ xff0.k1
+ xff0.kn
+ xff0.k2
+ xff0.mp
+ xff0.mn
+ xff0.ms
+ xff0.mh
+ xff0.ss
+ xff0.sh
+ xff0.t1
+ xff0.t2
+ q1p
+ q1n
+ xff1.bn
+ xff1.be
+ xff1.bp
+ xff1.bt
+ xff1.kp
+ xff1.k1
+ xff1.kn
+ xff1.k2
+ xff1.mp
+ xff1.mn
+ xff1.ms
+ xff1.mh
+ xff1.ss
+ xff1.sh
+ xff1.t1
+ xff1.t2
+ q2p
+ q2n
+ xff2.bn
+ xff2.be
+ xff2.bp
+ xff2.bt
+ xff2.kp
+ xff2.k1
+ xff2.kn
+ xff2.k2
+ xff2.mp
+ xff2.mn
+ xff2.ms
+ xff2.mh
+ xff2.ss
+ xff2.sh
+ xff2.t1
+ xff2.t2
+ )
set start_devices = (
+ q.xbias.xq1[7].qnpn13g2
+ q.xbias.xq1[6].qnpn13g2
+ q.xbias.xq1[5].qnpn13g2
+ q.xbias.xq1[4].qnpn13g2
+ q.xbias.xq1[3].qnpn13g2
+ q.xbias.xq1[2].qnpn13g2
+ q.xbias.xq1[1].qnpn13g2
+ q.xbias.xq1[0].qnpn13g2
+ q.xbias.xq2[63].qnpn13g2
+ q.xbias.xq2[62].qnpn13g2
+ q.xbias.xq2[61].qnpn13g2
+ q.xbias.xq2[60].qnpn13g2
+ q.xbias.xq2[59].qnpn13g2
+ q.xbias.xq2[58].qnpn13g2
+ q.xbias.xq2[57].qnpn13g2
+ q.xbias.xq2[56].qnpn13g2
+ q.xbias.xq2[55].qnpn13g2
+ q.xbias.xq2[54].qnpn13g2
+ q.xbias.xq2[53].qnpn13g2
+ q.xbias.xq2[52].qnpn13g2
+ q.xbias.xq2[51].qnpn13g2
+ q.xbias.xq2[50].qnpn13g2
+ q.xbias.xq2[49].qnpn13g2
+ q.xbias.xq2[48].qnpn13g2
+ q.xbias.xq2[47].qnpn13g2
+ q.xbias.xq2[46].qnpn13g2
+ q.xbias.xq2[45].qnpn13g2
+ q.xbias.xq2[44].qnpn13g2
+ q.xbias.xq2[43].qnpn13g2
+ q.xbias.xq2[42].qnpn13g2
+ q.xbias.xq2[41].qnpn13g2
+ q.xbias.xq2[40].qnpn13g2
+ q.xbias.xq2[39].qnpn13g2
+ q.xbias.xq2[38].qnpn13g2
+ q.xbias.xq2[37].qnpn13g2
+ q.xbias.xq2[36].qnpn13g2
+ q.xbias.xq2[35].qnpn13g2
+ q.xbias.xq2[34].qnpn13g2
+ q.xbias.xq2[33].qnpn13g2
+ q.xbias.xq2[32].qnpn13g2
+ q.xbias.xq2[31].qnpn13g2
+ q.xbias.xq2[30].qnpn13g2
+ q.xbias.xq2[29].qnpn13g2
+ q.xbias.xq2[28].qnpn13g2
+ q.xbias.xq2[27].qnpn13g2
+ q.xbias.xq2[26].qnpn13g2
+ q.xbias.xq2[25].qnpn13g2
+ q.xbias.xq2[24].qnpn13g2
+ q.xbias.xq2[23].qnpn13g2
+ q.xbias.xq2[22].qnpn13g2
+ q.xbias.xq2[21].qnpn13g2
+ q.xbias.xq2[20].qnpn13g2
+ q.xbias.xq2[19].qnpn13g2
+ q.xbias.xq2[18].qnpn13g2
+ q.xbias.xq2[17].qnpn13g2
+ q.xbias.xq2[16].qnpn13g2
+ q.xbias.xq2[15].qnpn13g2
+ q.xbias.xq2[14].qnpn13g2
+ q.xbias.xq2[13].qnpn13g2
+ q.xbias.xq2[12].qnpn13g2
+ q.xbias.xq2[11].qnpn13g2
+ q.xbias.xq2[10].qnpn13g2
+ q.xbias.xq2[9].qnpn13g2
+ q.xbias.xq2[8].qnpn13g2
+ q.xbias.xq2[7].qnpn13g2
+ q.xbias.xq2[6].qnpn13g2
+ q.xbias.xq2[5].qnpn13g2
+ q.xbias.xq2[4].qnpn13g2
+ q.xbias.xq2[3].qnpn13g2
+ q.xbias.xq2[2].qnpn13g2
+ q.xbias.xq2[1].qnpn13g2
+ q.xbias.xq2[0].qnpn13g2
+ q.xbias.xq3[7].qnpn13g2
+ q.xbias.xq3[6].qnpn13g2
+ q.xbias.xq3[5].qnpn13g2
+ q.xbias.xq3[4].qnpn13g2
+ q.xbias.xq3[3].qnpn13g2
+ q.xbias.xq3[2].qnpn13g2
+ q.xbias.xq3[1].qnpn13g2
+ q.xbias.xq3[0].qnpn13g2
+ q.xctle.xq1.qnpn13g2
+ q.xctle.xq2.qnpn13g2
+ q.xadd0.xq1[7].qnpn13g2
+ q.xadd0.xq1[6].qnpn13g2
+ q.xadd0.xq1[5].qnpn13g2
+ q.xadd0.xq1[4].qnpn13g2
+ q.xadd0.xq1[3].qnpn13g2
+ q.xadd0.xq1[2].qnpn13g2
+ q.xadd0.xq1[1].qnpn13g2
+ q.xadd0.xq1[0].qnpn13g2
+ q.xadd0.xq2[7].qnpn13g2
+ q.xadd0.xq2[6].qnpn13g2
+ q.xadd0.xq2[5].qnpn13g2
+ q.xadd0.xq2[4].qnpn13g2
+ q.xadd0.xq2[3].qnpn13g2
+ q.xadd0.xq2[2].qnpn13g2
+ q.xadd0.xq2[1].qnpn13g2
+ q.xadd0.xq2[0].qnpn13g2
+ q.xadd0.xq3[7].qnpn13g2
+ q.xadd0.xq3[6].qnpn13g2
+ q.xadd0.xq3[5].qnpn13g2
+ q.xadd0.xq3[4].qnpn13g2
+ q.xadd0.xq3[3].qnpn13g2
+ q.xadd0.xq3[2].qnpn13g2
+ q.xadd0.xq3[1].qnpn13g2
+ q.xadd0.xq3[0].qnpn13g2
+ q.xadd0.xq4[7].qnpn13g2
+ q.xadd0.xq4[6].qnpn13g2
+ q.xadd0.xq4[5].qnpn13g2
+ q.xadd0.xq4[4].qnpn13g2
+ q.xadd0.xq4[3].qnpn13g2
+ q.xadd0.xq4[2].qnpn13g2
+ q.xadd0.xq4[1].qnpn13g2
+ q.xadd0.xq4[0].qnpn13g2
+ q.xadd1.xq1[7].qnpn13g2
+ q.xadd1.xq1[6].qnpn13g2
+ q.xadd1.xq1[5].qnpn13g2
+ q.xadd1.xq1[4].qnpn13g2
+ q.xadd1.xq1[3].qnpn13g2
+ q.xadd1.xq1[2].qnpn13g2
+ q.xadd1.xq1[1].qnpn13g2
+ q.xadd1.xq1[0].qnpn13g2
+ q.xadd1.xq2[7].qnpn13g2
+ q.xadd1.xq2[6].qnpn13g2
+ q.xadd1.xq2[5].qnpn13g2
+ q.xadd1.xq2[4].qnpn13g2
+ q.xadd1.xq2[3].qnpn13g2
+ q.xadd1.xq2[2].qnpn13g2
+ q.xadd1.xq2[1].qnpn13g2
+ q.xadd1.xq2[0].qnpn13g2
+ q.xadd1.xq3[7].qnpn13g2
+ q.xadd1.xq3[6].qnpn13g2
+ q.xadd1.xq3[5].qnpn13g2
+ q.xadd1.xq3[4].qnpn13g2
+ q.xadd1.xq3[3].qnpn13g2
+ q.xadd1.xq3[2].qnpn13g2
+ q.xadd1.xq3[1].qnpn13g2
+ q.xadd1.xq3[0].qnpn13g2
+ q.xadd1.xq4[7].qnpn13g2
+ q.xadd1.xq4[6].qnpn13g2
+ q.xadd1.xq4[5].qnpn13g2
+ q.xadd1.xq4[4].qnpn13g2
+ q.xadd1.xq4[3].qnpn13g2
+ q.xadd1.xq4[2].qnpn13g2
+ q.xadd1.xq4[1].qnpn13g2
+ q.xadd1.xq4[0].qnpn13g2
+ q.xadd2.xq1[7].qnpn13g2
+ q.xadd2.xq1[6].qnpn13g2
+ q.xadd2.xq1[5].qnpn13g2
+ q.xadd2.xq1[4].qnpn13g2
+ q.xadd2.xq1[3].qnpn13g2
+ q.xadd2.xq1[2].qnpn13g2
+ q.xadd2.xq1[1].qnpn13g2
+ q.xadd2.xq1[0].qnpn13g2
+ q.xadd2.xq2[7].qnpn13g2
+ q.xadd2.xq2[6].qnpn13g2
+ q.xadd2.xq2[5].qnpn13g2
+ q.xadd2.xq2[4].qnpn13g2
+ q.xadd2.xq2[3].qnpn13g2
+ q.xadd2.xq2[2].qnpn13g2
+ q.xadd2.xq2[1].qnpn13g2
+ q.xadd2.xq2[0].qnpn13g2
+ q.xadd2.xq3[7].qnpn13g2
+ q.xadd2.xq3[6].qnpn13g2
+ q.xadd2.xq3[5].qnpn13g2
+ q.xadd2.xq3[4].qnpn13g2
+ q.xadd2.xq3[3].qnpn13g2
+ q.xadd2.xq3[2].qnpn13g2
+ q.xadd2.xq3[1].qnpn13g2
+ q.xadd2.xq3[0].qnpn13g2
+ q.xadd2.xq4[7].qnpn13g2
+ q.xadd2.xq4[6].qnpn13g2
+ q.xadd2.xq4[5].qnpn13g2
+ q.xadd2.xq4[4].qnpn13g2
+ q.xadd2.xq4[3].qnpn13g2
+ q.xadd2.xq4[2].qnpn13g2
+ q.xadd2.xq4[1].qnpn13g2
+ q.xadd2.xq4[0].qnpn13g2
+ q.xff0.xqb1.qnpn13g2
+ q.xff0.xqb2.qnpn13g2
+ q.xff0.xq1[9].qnpn13g2
+ q.xff0.xq1[8].qnpn13g2
+ q.xff0.xq1[7].qnpn13g2
+ q.xff0.xq1[6].qnpn13g2
+ q.xff0.xq1[5].qnpn13g2
+ q.xff0.xq1[4].qnpn13g2
+ q.xff0.xq1[3].qnpn13g2
+ q.xff0.xq1[2].qnpn13g2
+ q.xff0.xq1[1].qnpn13g2
+ q.xff0.xq1[0].qnpn13g2
+ q.xff0.xq2[9].qnpn13g2
+ q.xff0.xq2[8].qnpn13g2
+ q.xff0.xq2[7].qnpn13g2
+ q.xff0.xq2[6].qnpn13g2
+ q.xff0.xq2[5].qnpn13g2
+ q.xff0.xq2[4].qnpn13g2
+ q.xff0.xq2[3].qnpn13g2
+ q.xff0.xq2[2].qnpn13g2
+ q.xff0.xq2[1].qnpn13g2
+ q.xff0.xq2[0].qnpn13g2
+ q.xff0.xq3[9].qnpn13g2
+ q.xff0.xq3[8].qnpn13g2
+ q.xff0.xq3[7].qnpn13g2
+ q.xff0.xq3[6].qnpn13g2
+ q.xff0.xq3[5].qnpn13g2
+ q.xff0.xq3[4].qnpn13g2
+ q.xff0.xq3[3].qnpn13g2
+ q.xff0.xq3[2].qnpn13g2
+ q.xff0.xq3[1].qnpn13g2
+ q.xff0.xq3[0].qnpn13g2
+ q.xff0.xq4[9].qnpn13g2
+ q.xff0.xq4[8].qnpn13g2
+ q.xff0.xq4[7].qnpn13g2
+ q.xff0.xq4[6].qnpn13g2
+ q.xff0.xq4[5].qnpn13g2
+ q.xff0.xq4[4].qnpn13g2
+ q.xff0.xq4[3].qnpn13g2
+ q.xff0.xq4[2].qnpn13g2
+ q.xff0.xq4[1].qnpn13g2
+ q.xff0.xq4[0].qnpn13g2
+ q.xff0.xq5.qnpn13g2
+ q.xff0.xq6.qnpn13g2
+ q.xff0.xq7.qnpn13g2
+ q.xff0.xq8.qnpn13g2
+ q.xff0.xq9.qnpn13g2
+ q.xff0.xq10.qnpn13g2
+ q.xff0.xq11.qnpn13g2
+ q.xff0.xq12.qnpn13g2
+ q.xff1.xqb1.qnpn13g2
+ q.xff1.xqb2.qnpn13g2
+ q.xff1.xq1[9].qnpn13g2
+ q.xff1.xq1[8].qnpn13g2
+ q.xff1.xq1[7].qnpn13g2
+ q.xff1.xq1[6].qnpn13g2
+ q.xff1.xq1[5].qnpn13g2
+ q.xff1.xq1[4].qnpn13g2
+ q.xff1.xq1[3].qnpn13g2
+ q.xff1.xq1[2].qnpn13g2
+ q.xff1.xq1[1].qnpn13g2
+ q.xff1.xq1[0].qnpn13g2
+ q.xff1.xq2[9].qnpn13g2
+ q.xff1.xq2[8].qnpn13g2
+ q.xff1.xq2[7].qnpn13g2
+ q.xff1.xq2[6].qnpn13g2
+ q.xff1.xq2[5].qnpn13g2
+ q.xff1.xq2[4].qnpn13g2
+ q.xff1.xq2[3].qnpn13g2
+ q.xff1.xq2[2].qnpn13g2
+ q.xff1.xq2[1].qnpn13g2
+ q.xff1.xq2[0].qnpn13g2
+ q.xff1.xq3[9].qnpn13g2
+ q.xff1.xq3[8].qnpn13g2
+ q.xff1.xq3[7].qnpn13g2
+ q.xff1.xq3[6].qnpn13g2
+ q.xff1.xq3[5].qnpn13g2
+ q.xff1.xq3[4].qnpn13g2
+ q.xff1.xq3[3].qnpn13g2
+ q.xff1.xq3[2].qnpn13g2
+ q.xff1.xq3[1].qnpn13g2
+ q.xff1.xq3[0].qnpn13g2
+ q.xff1.xq4[9].qnpn13g2
+ q.xff1.xq4[8].qnpn13g2
+ q.xff1.xq4[7].qnpn13g2
+ q.xff1.xq4[6].qnpn13g2
+ q.xff1.xq4[5].qnpn13g2
+ q.xff1.xq4[4].qnpn13g2
+ q.xff1.xq4[3].qnpn13g2
+ q.xff1.xq4[2].qnpn13g2
+ q.xff1.xq4[1].qnpn13g2
+ q.xff1.xq4[0].qnpn13g2
+ q.xff1.xq5.qnpn13g2
+ q.xff1.xq6.qnpn13g2
+ q.xff1.xq7.qnpn13g2
+ q.xff1.xq8.qnpn13g2
+ q.xff1.xq9.qnpn13g2
+ q.xff1.xq10.qnpn13g2
+ q.xff1.xq11.qnpn13g2
+ q.xff1.xq12.qnpn13g2
+ q.xff2.xqb1.qnpn13g2
+ q.xff2.xqb2.qnpn13g2
+ q.xff2.xq1[9].qnpn13g2
+ q.xff2.xq1[8].qnpn13g2
+ q.xff2.xq1[7].qnpn13g2
+ q.xff2.xq1[6].qnpn13g2
+ q.xff2.xq1[5].qnpn13g2
+ q.xff2.xq1[4].qnpn13g2
+ q.xff2.xq1[3].qnpn13g2
+ q.xff2.xq1[2].qnpn13g2
+ q.xff2.xq1[1].qnpn13g2
+ q.xff2.xq1[0].qnpn13g2
+ q.xff2.xq2[9].qnpn13g2
+ q.xff2.xq2[8].qnpn13g2
+ q.xff2.xq2[7].qnpn13g2
+ q.xff2.xq2[6].qnpn13g2
+ q.xff2.xq2[5].qnpn13g2
+ q.xff2.xq2[4].qnpn13g2
+ q.xff2.xq2[3].qnpn13g2
+ q.xff2.xq2[2].qnpn13g2
+ q.xff2.xq2[1].qnpn13g2
+ q.xff2.xq2[0].qnpn13g2
+ q.xff2.xq3[9].qnpn13g2
+ q.xff2.xq3[8].qnpn13g2
+ q.xff2.xq3[7].qnpn13g2
+ q.xff2.xq3[6].qnpn13g2
+ q.xff2.xq3[5].qnpn13g2
+ q.xff2.xq3[4].qnpn13g2
+ q.xff2.xq3[3].qnpn13g2
+ q.xff2.xq3[2].qnpn13g2
+ q.xff2.xq3[1].qnpn13g2
+ q.xff2.xq3[0].qnpn13g2
+ q.xff2.xq4[9].qnpn13g2
+ q.xff2.xq4[8].qnpn13g2
+ q.xff2.xq4[7].qnpn13g2
+ q.xff2.xq4[6].qnpn13g2
+ q.xff2.xq4[5].qnpn13g2
+ q.xff2.xq4[4].qnpn13g2
+ q.xff2.xq4[3].qnpn13g2
+ q.xff2.xq4[2].qnpn13g2
+ q.xff2.xq4[1].qnpn13g2
+ q.xff2.xq4[0].qnpn13g2
+ q.xff2.xq5.qnpn13g2
+ q.xff2.xq6.qnpn13g2
+ q.xff2.xq7.qnpn13g2
+ q.xff2.xq8.qnpn13g2
+ q.xff2.xq9.qnpn13g2
+ q.xff2.xq10.qnpn13g2
+ q.xff2.xq11.qnpn13g2
+ q.xff2.xq12.qnpn13g2
+ )
.endc
