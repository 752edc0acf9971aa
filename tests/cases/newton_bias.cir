* the reference, the DAC's sources and one bit of the bias cell
Vdd vdd 0 3.3
Iref 0 iref 10u
Vq0 qtrim0 0 0
XMR iref iref 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMN1 vbp iref 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP0 vbp vbp vdd vdd sg13_hv_pmos w=32u l=2u ng=64 m=1
XMPA vqa vbp vdd vdd sg13_hv_pmos w=8u l=2u ng=16 m=1
XMPB vqb vbp vdd vdd sg13_hv_pmos w=12u l=2u ng=24 m=1
XMU0 du0 vbp vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMSA0 vqa qb0 du0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMSB0 vqb qtrim0 du0 vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMIP0 qb0 qtrim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XMIN0 qb0 qtrim0 0 0 sg13_hv_nmos w=0.5u l=0.5u ng=1 m=1
XMDA vqa vqa 0 0 sg13_hv_nmos w=2u l=2u ng=2 m=1
XMDB vqb vqb 0 0 sg13_hv_nmos w=2u l=2u ng=2 m=1
.control
op
print v(vqa) v(vqb)
.endc
