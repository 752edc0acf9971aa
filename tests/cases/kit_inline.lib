* one-line models for the kit reader tests, written in the kit's layout
.model cmim_wide C (CJSW=55E-18)
.model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)
.model cmim_split C (TC1=1E-6
+ CJSW=30E-18)
