* three rppd segments of 12 um in series from a to b
.subckt fold a b
XR1 a n1 sub rppd w=0.5u l=12u
XR2 n1 n2 sub rppd w=0.5u l=12u
XR3 n2 b sub rppd w=0.5u l=12u
.ends
