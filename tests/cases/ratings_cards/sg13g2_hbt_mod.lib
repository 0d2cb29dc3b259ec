* a four terminal npn as the kit's card writes it
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+Ny=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ vbe_max = 1.41
+ vbc_max = 5.2
+ vce_max = 1.42
+ cbeo = '8.00E-16*(Nx*0.25)**0.975'
.ends npn13G2
