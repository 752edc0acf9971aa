* subcircuit library for the kit reader tests, written in the kit's layout
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0
+weff=w+0.006e-6
+leff=(b+1)*l
+rzspec=35e-6 ; one end is rzspec/w
NR1 1 bn 2 dt res_rppd L=leff W=weff
+a1=a
.ends rppd

.param rzspec=99e-6

.subckt rnarrow 1 2
.param w=1e-6
+weff=w-0.01e-6
+rzspec=20e-6
.ends rnarrow

.subckt rscaled 1 2
.param w=1e-6
+weff=w*1.01
.ends rscaled

.subckt rbare 1 2
.param w=1e-6
R1 1 2 r=1k
+weff=w+1e-6
.ends rbare
