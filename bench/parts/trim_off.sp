* Written by scripts/trim_nodesets.tcl from bench/trim.sp; do not edit.
alter q.xbias.xq1[7].qnpn13g2 off = 1
alter q.xbias.xq1[6].qnpn13g2 off = 1
alter q.xbias.xq1[5].qnpn13g2 off = 1
alter q.xbias.xq1[4].qnpn13g2 off = 1
alter q.xbias.xq1[3].qnpn13g2 off = 1
alter q.xbias.xq1[2].qnpn13g2 off = 1
alter q.xbias.xq1[1].qnpn13g2 off = 1
alter q.xbias.xq1[0].qnpn13g2 off = 1
alter q.xbias.xq2[63].qnpn13g2 off = 1
alter q.xbias.xq2[62].qnpn13g2 off = 1
alter q.xbias.xq2[61].qnpn13g2 off = 1
alter q.xbias.xq2[60].qnpn13g2 off = 1
alter q.xbias.xq2[59].qnpn13g2 off = 1
alter q.xbias.xq2[58].qnpn13g2 off = 1
alter q.xbias.xq2[57].qnpn13g2 off = 1
alter q.xbias.xq2[56].qnpn13g2 off = 1
alter q.xbias.xq2[55].qnpn13g2 off = 1
alter q.xbias.xq2[54].qnpn13g2 off = 1
alter q.xbias.xq2[53].qnpn13g2 off = 1
alter q.xbias.xq2[52].qnpn13g2 off = 1
alter q.xbias.xq2[51].qnpn13g2 off = 1
alter q.xbias.xq2[50].qnpn13g2 off = 1
alter q.xbias.xq2[49].qnpn13g2 off = 1
alter q.xbias.xq2[48].qnpn13g2 off = 1
alter q.xbias.xq2[47].qnpn13g2 off = 1
alter q.xbias.xq2[46].qnpn13g2 off = 1
alter q.xbias.xq2[45].qnpn13g2 off = 1
alter q.xbias.xq2[44].qnpn13g2 off = 1
alter q.xbias.xq2[43].qnpn13g2 off = 1
alter q.xbias.xq2[42].qnpn13g2 off = 1
alter q.xbias.xq2[41].qnpn13g2 off = 1
alter q.xbias.xq2[40].qnpn13g2 off = 1
alter q.xbias.xq2[39].qnpn13g2 off = 1
alter q.xbias.xq2[38].qnpn13g2 off = 1
alter q.xbias.xq2[37].qnpn13g2 off = 1
alter q.xbias.xq2[36].qnpn13g2 off = 1
alter q.xbias.xq2[35].qnpn13g2 off = 1
alter q.xbias.xq2[34].qnpn13g2 off = 1
alter q.xbias.xq2[33].qnpn13g2 off = 1
alter q.xbias.xq2[32].qnpn13g2 off = 1
alter q.xbias.xq2[31].qnpn13g2 off = 1
alter q.xbias.xq2[30].qnpn13g2 off = 1
alter q.xbias.xq2[29].qnpn13g2 off = 1
alter q.xbias.xq2[28].qnpn13g2 off = 1
alter q.xbias.xq2[27].qnpn13g2 off = 1
alter q.xbias.xq2[26].qnpn13g2 off = 1
alter q.xbias.xq2[25].qnpn13g2 off = 1
alter q.xbias.xq2[24].qnpn13g2 off = 1
alter q.xbias.xq2[23].qnpn13g2 off = 1
alter q.xbias.xq2[22].qnpn13g2 off = 1
alter q.xbias.xq2[21].qnpn13g2 off = 1
alter q.xbias.xq2[20].qnpn13g2 off = 1
alter q.xbias.xq2[19].qnpn13g2 off = 1
alter q.xbias.xq2[18].qnpn13g2 off = 1
alter q.xbias.xq2[17].qnpn13g2 off = 1
alter q.xbias.xq2[16].qnpn13g2 off = 1
alter q.xbias.xq2[15].qnpn13g2 off = 1
alter q.xbias.xq2[14].qnpn13g2 off = 1
alter q.xbias.xq2[13].qnpn13g2 off = 1
alter q.xbias.xq2[12].qnpn13g2 off = 1
alter q.xbias.xq2[11].qnpn13g2 off = 1
alter q.xbias.xq2[10].qnpn13g2 off = 1
alter q.xbias.xq2[9].qnpn13g2 off = 1
alter q.xbias.xq2[8].qnpn13g2 off = 1
alter q.xbias.xq2[7].qnpn13g2 off = 1
alter q.xbias.xq2[6].qnpn13g2 off = 1
alter q.xbias.xq2[5].qnpn13g2 off = 1
alter q.xbias.xq2[4].qnpn13g2 off = 1
alter q.xbias.xq2[3].qnpn13g2 off = 1
alter q.xbias.xq2[2].qnpn13g2 off = 1
alter q.xbias.xq2[1].qnpn13g2 off = 1
alter q.xbias.xq2[0].qnpn13g2 off = 1
alter q.xbias.xq3[7].qnpn13g2 off = 1
alter q.xbias.xq3[6].qnpn13g2 off = 1
alter q.xbias.xq3[5].qnpn13g2 off = 1
alter q.xbias.xq3[4].qnpn13g2 off = 1
alter q.xbias.xq3[3].qnpn13g2 off = 1
alter q.xbias.xq3[2].qnpn13g2 off = 1
alter q.xbias.xq3[1].qnpn13g2 off = 1
alter q.xbias.xq3[0].qnpn13g2 off = 1
alter q.xctle.xq1.qnpn13g2 off = 1
alter q.xctle.xq2.qnpn13g2 off = 1
alter q.xs1.xadder.xq1[7].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[6].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[5].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[4].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[3].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[2].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[1].qnpn13g2 off = 1
alter q.xs1.xadder.xq1[0].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[7].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[6].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[5].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[4].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[3].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[2].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[1].qnpn13g2 off = 1
alter q.xs1.xadder.xq2[0].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[7].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[6].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[5].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[4].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[3].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[2].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[1].qnpn13g2 off = 1
alter q.xs1.xadder.xq3[0].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[7].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[6].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[5].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[4].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[3].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[2].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[1].qnpn13g2 off = 1
alter q.xs1.xadder.xq4[0].qnpn13g2 off = 1
alter q.xs1.xff.xqb1.qnpn13g2 off = 1
alter q.xs1.xff.xqb2.qnpn13g2 off = 1
alter q.xs1.xff.xq1[9].qnpn13g2 off = 1
alter q.xs1.xff.xq1[8].qnpn13g2 off = 1
alter q.xs1.xff.xq1[7].qnpn13g2 off = 1
alter q.xs1.xff.xq1[6].qnpn13g2 off = 1
alter q.xs1.xff.xq1[5].qnpn13g2 off = 1
alter q.xs1.xff.xq1[4].qnpn13g2 off = 1
alter q.xs1.xff.xq1[3].qnpn13g2 off = 1
alter q.xs1.xff.xq1[2].qnpn13g2 off = 1
alter q.xs1.xff.xq1[1].qnpn13g2 off = 1
alter q.xs1.xff.xq1[0].qnpn13g2 off = 1
alter q.xs1.xff.xq2[9].qnpn13g2 off = 1
alter q.xs1.xff.xq2[8].qnpn13g2 off = 1
alter q.xs1.xff.xq2[7].qnpn13g2 off = 1
alter q.xs1.xff.xq2[6].qnpn13g2 off = 1
alter q.xs1.xff.xq2[5].qnpn13g2 off = 1
alter q.xs1.xff.xq2[4].qnpn13g2 off = 1
alter q.xs1.xff.xq2[3].qnpn13g2 off = 1
alter q.xs1.xff.xq2[2].qnpn13g2 off = 1
alter q.xs1.xff.xq2[1].qnpn13g2 off = 1
alter q.xs1.xff.xq2[0].qnpn13g2 off = 1
alter q.xs1.xff.xq3[9].qnpn13g2 off = 1
alter q.xs1.xff.xq3[8].qnpn13g2 off = 1
alter q.xs1.xff.xq3[7].qnpn13g2 off = 1
alter q.xs1.xff.xq3[6].qnpn13g2 off = 1
alter q.xs1.xff.xq3[5].qnpn13g2 off = 1
alter q.xs1.xff.xq3[4].qnpn13g2 off = 1
alter q.xs1.xff.xq3[3].qnpn13g2 off = 1
alter q.xs1.xff.xq3[2].qnpn13g2 off = 1
alter q.xs1.xff.xq3[1].qnpn13g2 off = 1
alter q.xs1.xff.xq3[0].qnpn13g2 off = 1
alter q.xs1.xff.xq4[9].qnpn13g2 off = 1
alter q.xs1.xff.xq4[8].qnpn13g2 off = 1
alter q.xs1.xff.xq4[7].qnpn13g2 off = 1
alter q.xs1.xff.xq4[6].qnpn13g2 off = 1
alter q.xs1.xff.xq4[5].qnpn13g2 off = 1
alter q.xs1.xff.xq4[4].qnpn13g2 off = 1
alter q.xs1.xff.xq4[3].qnpn13g2 off = 1
alter q.xs1.xff.xq4[2].qnpn13g2 off = 1
alter q.xs1.xff.xq4[1].qnpn13g2 off = 1
alter q.xs1.xff.xq4[0].qnpn13g2 off = 1
alter q.xs1.xff.xq5.qnpn13g2 off = 1
alter q.xs1.xff.xq6.qnpn13g2 off = 1
alter q.xs1.xff.xq7.qnpn13g2 off = 1
alter q.xs1.xff.xq8.qnpn13g2 off = 1
alter q.xs1.xff.xq9.qnpn13g2 off = 1
alter q.xs1.xff.xq10.qnpn13g2 off = 1
alter q.xs1.xff.xq11.qnpn13g2 off = 1
alter q.xs1.xff.xq12.qnpn13g2 off = 1
alter q.xl1.xa1.xq1.qnpn13g2 off = 1
alter q.xl1.xa1.xq2.qnpn13g2 off = 1
alter q.xl1.xa1.xq3.qnpn13g2 off = 1
alter q.xl1.xa1.xq4.qnpn13g2 off = 1
alter q.xl1.xa1.xq5.qnpn13g2 off = 1
alter q.xl1.xa1.xq6.qnpn13g2 off = 1
alter q.xl1.xa2.xq1.qnpn13g2 off = 1
alter q.xl1.xa2.xq2.qnpn13g2 off = 1
alter q.xl1.xa2.xq3.qnpn13g2 off = 1
alter q.xl1.xa2.xq4.qnpn13g2 off = 1
alter q.xl1.xa2.xq5.qnpn13g2 off = 1
alter q.xl1.xa2.xq6.qnpn13g2 off = 1
alter q.xl1.xa3.xq1.qnpn13g2 off = 1
alter q.xl1.xa3.xq2.qnpn13g2 off = 1
alter q.xl1.xa3.xq3.qnpn13g2 off = 1
alter q.xl1.xa3.xq4.qnpn13g2 off = 1
alter q.xl1.xa3.xq5.qnpn13g2 off = 1
alter q.xl1.xa3.xq6.qnpn13g2 off = 1
alter q.xl1.xb1.xq1.qnpn13g2 off = 1
alter q.xl1.xb1.xq2.qnpn13g2 off = 1
alter q.xl1.xb1.xq3.qnpn13g2 off = 1
alter q.xl1.xb1.xq4.qnpn13g2 off = 1
alter q.xl1.xb1.xq5.qnpn13g2 off = 1
alter q.xl1.xb1.xq6.qnpn13g2 off = 1
alter q.xl1.xb2.xq1.qnpn13g2 off = 1
alter q.xl1.xb2.xq2.qnpn13g2 off = 1
alter q.xl1.xb2.xq3.qnpn13g2 off = 1
alter q.xl1.xb2.xq4.qnpn13g2 off = 1
alter q.xl1.xb2.xq5.qnpn13g2 off = 1
alter q.xl1.xb2.xq6.qnpn13g2 off = 1
alter q.xclk.xq1.qnpn13g2 off = 1
alter q.xclk.xq2.qnpn13g2 off = 1
alter q.xclk.xq3.qnpn13g2 off = 1
alter q.xclk.xq4.qnpn13g2 off = 1
