* Written by scripts/npn_devices.tcl from drift.sp; do not edit.
.control
set npn_devices = (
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
