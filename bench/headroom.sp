* islenta headroom: operating point of rx_slice
.include ../spice/slicer.sp
.include ../spice/demux2.sp
.include ../spice/div2.sp
.include ../spice/rx_slice.sp

xdut rxp rxn ckp ckn out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 ck4
+ gnd gnd gnd gnd gnd gnd gnd gnd
+ gnd gnd gnd gnd gnd gnd gnd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd gnd vcc vdd gnd rx_slice
vvcc vcc 0 {vdd}
vvdd vdd 0 {vdd_cmos}
rgnd gnd 0 1m

* pads and clock inputs as the board leaves them: coupled by capacitors, so open at DC
rrxp rxp 0 1g
rrxn rxn 0 1g
rckp ckp 0 1g
rckn ckn 0 1g

* deserialiser inputs
cload0 out0 0 11.4f
cload1 out1 0 11.4f
cload2 out2 0 11.4f
cload3 out3 0 11.4f
cload4 out4 0 11.4f
cload5 out5 0 11.4f
cload6 out6 0 11.4f
cload7 out7 0 11.4f
cload8 out8 0 11.4f
cload9 out9 0 11.4f
cload10 out10 0 11.4f
cload11 out11 0 11.4f
cloadck4 ck4 0 183f

.control
op
listing expand > listing.txt
print all > nodes.txt
.endc
.end
