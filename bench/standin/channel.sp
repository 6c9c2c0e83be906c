* Stand-in channel for bringing up the lane bench: 0.8 ns delay and a first-order loss
.subckt channel inp inn outp outn
tp inp 0 xp 0 z0=50 td=0.8n
tn inn 0 xn 0 z0=50 td=0.8n
rp xp yp 20
rn xn yn 20
cp yp 0 0.4p
cn yn 0 0.4p
rsp yp outp 1
rsn yn outn 1
.ends
