* Written by scripts/thermal_nodesets.tcl from trim.sp; do not edit.
.nodeset v(xbias.xq1[7].t)=0
.nodeset v(xbias.xq1[6].t)=0
.nodeset v(xbias.xq1[5].t)=0
.nodeset v(xbias.xq1[4].t)=0
.nodeset v(xbias.xq1[3].t)=0
.nodeset v(xbias.xq1[2].t)=0
.nodeset v(xbias.xq1[1].t)=0
.nodeset v(xbias.xq1[0].t)=0
.nodeset v(xbias.xq2[63].t)=0
.nodeset v(xbias.xq2[62].t)=0
.nodeset v(xbias.xq2[61].t)=0
.nodeset v(xbias.xq2[60].t)=0
.nodeset v(xbias.xq2[59].t)=0
.nodeset v(xbias.xq2[58].t)=0
.nodeset v(xbias.xq2[57].t)=0
.nodeset v(xbias.xq2[56].t)=0
.nodeset v(xbias.xq2[55].t)=0
.nodeset v(xbias.xq2[54].t)=0
.nodeset v(xbias.xq2[53].t)=0
.nodeset v(xbias.xq2[52].t)=0
.nodeset v(xbias.xq2[51].t)=0
.nodeset v(xbias.xq2[50].t)=0
.nodeset v(xbias.xq2[49].t)=0
.nodeset v(xbias.xq2[48].t)=0
.nodeset v(xbias.xq2[47].t)=0
.nodeset v(xbias.xq2[46].t)=0
.nodeset v(xbias.xq2[45].t)=0
.nodeset v(xbias.xq2[44].t)=0
.nodeset v(xbias.xq2[43].t)=0
.nodeset v(xbias.xq2[42].t)=0
.nodeset v(xbias.xq2[41].t)=0
.nodeset v(xbias.xq2[40].t)=0
.nodeset v(xbias.xq2[39].t)=0
.nodeset v(xbias.xq2[38].t)=0
.nodeset v(xbias.xq2[37].t)=0
.nodeset v(xbias.xq2[36].t)=0
.nodeset v(xbias.xq2[35].t)=0
.nodeset v(xbias.xq2[34].t)=0
.nodeset v(xbias.xq2[33].t)=0
.nodeset v(xbias.xq2[32].t)=0
.nodeset v(xbias.xq2[31].t)=0
.nodeset v(xbias.xq2[30].t)=0
.nodeset v(xbias.xq2[29].t)=0
.nodeset v(xbias.xq2[28].t)=0
.nodeset v(xbias.xq2[27].t)=0
.nodeset v(xbias.xq2[26].t)=0
.nodeset v(xbias.xq2[25].t)=0
.nodeset v(xbias.xq2[24].t)=0
.nodeset v(xbias.xq2[23].t)=0
.nodeset v(xbias.xq2[22].t)=0
.nodeset v(xbias.xq2[21].t)=0
.nodeset v(xbias.xq2[20].t)=0
.nodeset v(xbias.xq2[19].t)=0
.nodeset v(xbias.xq2[18].t)=0
.nodeset v(xbias.xq2[17].t)=0
.nodeset v(xbias.xq2[16].t)=0
.nodeset v(xbias.xq2[15].t)=0
.nodeset v(xbias.xq2[14].t)=0
.nodeset v(xbias.xq2[13].t)=0
.nodeset v(xbias.xq2[12].t)=0
.nodeset v(xbias.xq2[11].t)=0
.nodeset v(xbias.xq2[10].t)=0
.nodeset v(xbias.xq2[9].t)=0
.nodeset v(xbias.xq2[8].t)=0
.nodeset v(xbias.xq2[7].t)=0
.nodeset v(xbias.xq2[6].t)=0
.nodeset v(xbias.xq2[5].t)=0
.nodeset v(xbias.xq2[4].t)=0
.nodeset v(xbias.xq2[3].t)=0
.nodeset v(xbias.xq2[2].t)=0
.nodeset v(xbias.xq2[1].t)=0
.nodeset v(xbias.xq2[0].t)=0
.nodeset v(xbias.xq3[7].t)=0
.nodeset v(xbias.xq3[6].t)=0
.nodeset v(xbias.xq3[5].t)=0
.nodeset v(xbias.xq3[4].t)=0
.nodeset v(xbias.xq3[3].t)=0
.nodeset v(xbias.xq3[2].t)=0
.nodeset v(xbias.xq3[1].t)=0
.nodeset v(xbias.xq3[0].t)=0
.nodeset v(xctle.xq1.t)=0
.nodeset v(xctle.xq2.t)=0
.nodeset v(xs1.xadder.xq1[7].t)=0
.nodeset v(xs1.xadder.xq1[6].t)=0
.nodeset v(xs1.xadder.xq1[5].t)=0
.nodeset v(xs1.xadder.xq1[4].t)=0
.nodeset v(xs1.xadder.xq1[3].t)=0
.nodeset v(xs1.xadder.xq1[2].t)=0
.nodeset v(xs1.xadder.xq1[1].t)=0
.nodeset v(xs1.xadder.xq1[0].t)=0
.nodeset v(xs1.xadder.xq2[7].t)=0
.nodeset v(xs1.xadder.xq2[6].t)=0
.nodeset v(xs1.xadder.xq2[5].t)=0
.nodeset v(xs1.xadder.xq2[4].t)=0
.nodeset v(xs1.xadder.xq2[3].t)=0
.nodeset v(xs1.xadder.xq2[2].t)=0
.nodeset v(xs1.xadder.xq2[1].t)=0
.nodeset v(xs1.xadder.xq2[0].t)=0
.nodeset v(xs1.xadder.xq3[7].t)=0
.nodeset v(xs1.xadder.xq3[6].t)=0
.nodeset v(xs1.xadder.xq3[5].t)=0
.nodeset v(xs1.xadder.xq3[4].t)=0
.nodeset v(xs1.xadder.xq3[3].t)=0
.nodeset v(xs1.xadder.xq3[2].t)=0
.nodeset v(xs1.xadder.xq3[1].t)=0
.nodeset v(xs1.xadder.xq3[0].t)=0
.nodeset v(xs1.xadder.xq4[7].t)=0
.nodeset v(xs1.xadder.xq4[6].t)=0
.nodeset v(xs1.xadder.xq4[5].t)=0
.nodeset v(xs1.xadder.xq4[4].t)=0
.nodeset v(xs1.xadder.xq4[3].t)=0
.nodeset v(xs1.xadder.xq4[2].t)=0
.nodeset v(xs1.xadder.xq4[1].t)=0
.nodeset v(xs1.xadder.xq4[0].t)=0
.nodeset v(xs1.xff.xqb1.t)=0
.nodeset v(xs1.xff.xqb2.t)=0
.nodeset v(xs1.xff.xq1[9].t)=0
.nodeset v(xs1.xff.xq1[8].t)=0
.nodeset v(xs1.xff.xq1[7].t)=0
.nodeset v(xs1.xff.xq1[6].t)=0
.nodeset v(xs1.xff.xq1[5].t)=0
.nodeset v(xs1.xff.xq1[4].t)=0
.nodeset v(xs1.xff.xq1[3].t)=0
.nodeset v(xs1.xff.xq1[2].t)=0
.nodeset v(xs1.xff.xq1[1].t)=0
.nodeset v(xs1.xff.xq1[0].t)=0
.nodeset v(xs1.xff.xq2[9].t)=0
.nodeset v(xs1.xff.xq2[8].t)=0
.nodeset v(xs1.xff.xq2[7].t)=0
.nodeset v(xs1.xff.xq2[6].t)=0
.nodeset v(xs1.xff.xq2[5].t)=0
.nodeset v(xs1.xff.xq2[4].t)=0
.nodeset v(xs1.xff.xq2[3].t)=0
.nodeset v(xs1.xff.xq2[2].t)=0
.nodeset v(xs1.xff.xq2[1].t)=0
.nodeset v(xs1.xff.xq2[0].t)=0
.nodeset v(xs1.xff.xq3[9].t)=0
.nodeset v(xs1.xff.xq3[8].t)=0
.nodeset v(xs1.xff.xq3[7].t)=0
.nodeset v(xs1.xff.xq3[6].t)=0
.nodeset v(xs1.xff.xq3[5].t)=0
.nodeset v(xs1.xff.xq3[4].t)=0
.nodeset v(xs1.xff.xq3[3].t)=0
.nodeset v(xs1.xff.xq3[2].t)=0
.nodeset v(xs1.xff.xq3[1].t)=0
.nodeset v(xs1.xff.xq3[0].t)=0
.nodeset v(xs1.xff.xq4[9].t)=0
.nodeset v(xs1.xff.xq4[8].t)=0
.nodeset v(xs1.xff.xq4[7].t)=0
.nodeset v(xs1.xff.xq4[6].t)=0
.nodeset v(xs1.xff.xq4[5].t)=0
.nodeset v(xs1.xff.xq4[4].t)=0
.nodeset v(xs1.xff.xq4[3].t)=0
.nodeset v(xs1.xff.xq4[2].t)=0
.nodeset v(xs1.xff.xq4[1].t)=0
.nodeset v(xs1.xff.xq4[0].t)=0
.nodeset v(xs1.xff.xq5.t)=0
.nodeset v(xs1.xff.xq6.t)=0
.nodeset v(xs1.xff.xq7.t)=0
.nodeset v(xs1.xff.xq8.t)=0
.nodeset v(xs1.xff.xq9.t)=0
.nodeset v(xs1.xff.xq10.t)=0
.nodeset v(xs1.xff.xq11.t)=0
.nodeset v(xs1.xff.xq12.t)=0
.nodeset v(xl1.xa1.xq1.t)=0
.nodeset v(xl1.xa1.xq2.t)=0
.nodeset v(xl1.xa1.xq3.t)=0
.nodeset v(xl1.xa1.xq4.t)=0
.nodeset v(xl1.xa1.xq5.t)=0
.nodeset v(xl1.xa1.xq6.t)=0
.nodeset v(xl1.xa2.xq1.t)=0
.nodeset v(xl1.xa2.xq2.t)=0
.nodeset v(xl1.xa2.xq3.t)=0
.nodeset v(xl1.xa2.xq4.t)=0
.nodeset v(xl1.xa2.xq5.t)=0
.nodeset v(xl1.xa2.xq6.t)=0
.nodeset v(xl1.xa3.xq1.t)=0
.nodeset v(xl1.xa3.xq2.t)=0
.nodeset v(xl1.xa3.xq3.t)=0
.nodeset v(xl1.xa3.xq4.t)=0
.nodeset v(xl1.xa3.xq5.t)=0
.nodeset v(xl1.xa3.xq6.t)=0
.nodeset v(xl1.xb1.xq1.t)=0
.nodeset v(xl1.xb1.xq2.t)=0
.nodeset v(xl1.xb1.xq3.t)=0
.nodeset v(xl1.xb1.xq4.t)=0
.nodeset v(xl1.xb1.xq5.t)=0
.nodeset v(xl1.xb1.xq6.t)=0
.nodeset v(xl1.xb2.xq1.t)=0
.nodeset v(xl1.xb2.xq2.t)=0
.nodeset v(xl1.xb2.xq3.t)=0
.nodeset v(xl1.xb2.xq4.t)=0
.nodeset v(xl1.xb2.xq5.t)=0
.nodeset v(xl1.xb2.xq6.t)=0
.nodeset v(xclk.xq1.t)=0
.nodeset v(xclk.xq2.t)=0
.nodeset v(xclk.xq3.t)=0
.nodeset v(xclk.xq4.t)=0
