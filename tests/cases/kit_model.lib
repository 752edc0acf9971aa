* model library for the kit reader tests, written in the kit's layout
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6
NR1 1 bn 2 dt res_rppd L=l W=w
.model res_rppd r3_cmc
+rsh=rsh_rppd
+tc1rc=-950e-6
+tc1=170e-6
+tc2=0.4e-6 ; second order
.ends rppd

.model res_other r3_cmc
+tc1=1e-3
+tc2=abc

.model res_short r3_cmc
+rsh=100
+tc1=2e-3
