* lv devices as the kit's card calls them, with unequal limits
.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.13u ng=1 rfmode=0
.include sg13g2_moslv_parm.lib
.if (rfmode == 0)
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp
      + w=w l=l nf='ng'
.else
    Nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp_rf
      + w=w l=l nf='ng'
.endif
.ends

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.13u ng=1
.include sg13g2_moslv_parm.lib
Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w=w l=l nf='ng'
.ends
