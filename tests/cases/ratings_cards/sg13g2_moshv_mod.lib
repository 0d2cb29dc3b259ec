.subckt sg13_hv_nmos d g s b
+ w=0.6u l=0.45u ng=1
.include sg13g2_moshv_parm.lib
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w l=l nf='ng'
.ends

.subckt sg13_hv_pmos d g s b
+ w=0.6u l=0.45u ng=1
.include sg13g2_moshv_parm.lib
Nsg13_hv_pmos d g s b sg13g2_hv_pmos_psp w=w l=l nf='ng'
.ends
