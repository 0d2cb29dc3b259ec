.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ level         =  103.60                      cfrw          =  'pre_layout * 1.2e-16/ng'
+ VGS_MAX = 1.51 VGD_MAX = 1.52 VGB_MAX = 1.53
+ VDS_MAX = 1.54 VDB_MAX = 1.55 VSB_MAX = 1.56

.model sg13g2_lv_nmos_psp_rf pspnqs103va       type          =  +1
+ VGS_MAX = 1.51 VGD_MAX = 1.52 VGB_MAX = 1.53
+ VDS_MAX = 1.54 VDB_MAX = 1.45 VSB_MAX = 1.56

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ VGS_MAX = 1.61 VGD_MAX = 1.62 VGB_MAX = 1.63
+ VDS_MAX = 1.64 VDB_MAX = 1.65 VSB_MAX = 1.66
