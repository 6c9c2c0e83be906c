* Five-latch demultiplexer of "12 Gb/s Data Decision and 1:2 Demultiplexer in 0.25 um CMOS",
* section 2, figure 3.

.subckt demux2 dp dn ckp ckn ap an bp bn vtail vcc gnd nt=12

* PATH A, MASTER-SLAVE-MASTER
xa1 dp dn ckp ckn a1p a1n vtail vcc gnd cml_latch_bare nt=nt
xa2 a1p a1n ckn ckp a2p a2n vtail vcc gnd cml_latch_bare nt=nt
xa3 a2p a2n ckp ckn ap an vtail vcc gnd cml_latch_bare nt=nt

* PATH B, MASTER-SLAVE
xb1 dp dn ckn ckp b1p b1n vtail vcc gnd cml_latch_bare nt=nt
xb2 b1p b1n ckp ckn bp bn vtail vcc gnd cml_latch_bare nt=nt

* ESTIMATED WIRE
* Latches in a row at 15 um pitch give 60 um of clock spine per side. The outputs run
* 25 um to the next stage beyond the 15 um each latch carries.
cwckp ckp gnd 12f
cwckn ckn gnd 12f
cwap ap gnd 5f
cwan an gnd 5f
cwbp bp gnd 5f
cwbn bn gnd 5f
.ends
