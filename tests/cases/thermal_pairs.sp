Two pairs and a lone device

.subckt pair a b e
xq1 a b e 0 npn13G2 Nx=2
xq2 b a e 0 npn13G2 Nx=2
rload a b 1k
.ends

xp1 c1 c2 e1 pair
xp2 d1 d2 e2 pair
xlone vcc base 0 0 npn13G2 Nx=1
xr vcc base 0 rppd w=1u l=2u
.end
