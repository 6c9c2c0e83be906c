No bipolar device

.subckt load a b
xr a b 0 rppd w=1u l=2u
.ends

xl1 a b load
.end
