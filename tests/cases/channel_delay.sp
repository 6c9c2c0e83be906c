* 0.5 ns delay and a 12.5 ps pole in place of the channel, for the channel check tests
* With 50 ohm ends, SDD21 = exp(-j w 0.5n) / (1 + j w 25 ohm 0.5p).
.subckt channel inp inn outp outn
tp inp 0 outp 0 z0=50 td=0.5n rel=10
tn inn 0 outn 0 z0=50 td=0.5n rel=10
cp outp 0 0.5p
cn outn 0 0.5p
.ends channel
