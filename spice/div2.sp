* Static divider of "12 Gb/s Data Decision and 1:2 Demultiplexer in 0.25 um CMOS", section 2.

* Only the slave xl2 has followers, which drive the next level's clock or ck4_drv.
* qp/qn come from the master latch xl1 and lead qf by a quarter of the output period;
* ck4_drv relies on that lead (its chain is slower than a line's cml2cmos).
* There is no reset. The operating point can rest at the balance of the loop, so benches
* set an initial condition on xl2 (nodes sp, sn) to start it.
* wire_q and wire_qf are the routed lengths in um of the q and qf pairs beyond the cell:
* first div2 nt=25 nef=20 wire_q=0 wire_qf=250, second div2 nt=15 nef=20 wire_q=60 wire_qf=300.

.subckt div2 ckp ckn qp qn qfp qfn vtail vcc gnd nt=25 nef=20 wire_q=0 wire_qf=250

* LOOP
xl1 sn sp ckn ckp qp qn vtail vcc gnd cml_latch_bare nt=nt
xl2 qp qn ckp ckn sp sn qfp qfn vtail vcc gnd cml_latch nt=nt nef=nef

* ESTIMATED WIRE
cwqp qp gnd '0.2f*wire_q+1a'
cwqn qn gnd '0.2f*wire_q+1a'
cwfp qfp gnd '0.2f*wire_qf+1a'
cwfn qfn gnd '0.2f*wire_qf+1a'
.ends
