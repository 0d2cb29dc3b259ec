.model sg13g2_hv_nmos_psp psp103va             type          =  +1
+ VGS_MAX = 3.01 VGD_MAX = 3.02 VGB_MAX = 3.03
+ VDS_MAX = 3.04 VDB_MAX = 1.61 VSB_MAX = 1.62

.model sg13g2_hv_pmos_psp psp103va             type          =  -1
+ VGS_MAX = 3.11 VGD_MAX = 3.12 VGB_MAX = 3.13
+ VDS_MAX = 3.14 VDB_MAX = 1.71 VSB_MAX = 1.72
