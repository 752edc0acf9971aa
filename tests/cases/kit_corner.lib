* corner library for the kit reader tests, written in the kit's layout
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

.LIB cap_half
.param cap_carea = 3E-15/2
.ENDL cap_half

.LIB cap_only_other
.param cap_cpara = 0.9
.ENDL cap_only_other

.param cap_carea = 7E-15

.LIB cap_garbled
.param cap_carea = 0.9**1.5E-15
.ENDL cap_garbled

.LIB cap_trailing
.param cap_carea = 1.5E-15*
.ENDL cap_trailing

.LIB cap_word
.param cap_carea = 0.9*nominal
.ENDL cap_word
