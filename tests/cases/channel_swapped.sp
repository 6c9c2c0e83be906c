* channel_delay.sp with the far-end pair crossed, which the channel check must reject
.subckt channel inp inn outp outn
tp inp 0 outn 0 z0=50 td=0.5n rel=10
tn inn 0 outp 0 z0=50 td=0.5n rel=10
cp outp 0 0.5p
cn outn 0 0.5p
.ends channel
