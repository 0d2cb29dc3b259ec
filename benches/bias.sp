* bias block: reference taps, bias currents and supply ripple
.param ripple=30m
.csparam fripple=1meg
.options method=trap

** supplies
Vsup vdd33 0 dc {vdd33} ac {ripple}
Vss vss 0 0

** device under test
Xbias vdd33 vss vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias

** receiver replicas
* Each output runs through an ammeter into the diode of the block it feeds.
Vmcp ib_cp cpd 0
XMcpd cpd cpd vss vss sg13_lv_nmos w=0.65u l=0.52u ng=1 as=0.1885p ad=0.1885p ps=1.88u pd=1.88u
Vmvco ib_vco vcod 0
XQvcod vcod vcod vss vss npn13G2 Nx=1
Vmbuf ib_buf bufd 0
XMbufd bufd bufd vss vss sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u
Vmdiv1 ib_div1 div1d 0
XQdiv1d div1d div1d vss vss npn13G2 Nx=1
Vmdiv2 ib_div2 div2d 0
XQdiv2d div2d div2d vss vss npn13G2 Nx=1
Vmc2c ib_c2c c2cd 0
XQc2cd c2cd c2cd vss vss npn13G2 Nx=1
Vmout ib_out outd 0
XMoutd outd outd vss vss sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u

** tap loads
* Gate inputs downstream, so only wire.
Xw_vb1 vb1 vss cparasitic c=50f
Xw_vb2 vb2 vss cparasitic c=50f
Xw_vb3 vb3 vss cparasitic c=50f
Xw_vref vref vss cparasitic c=50f
Xw_vpre_low vpre_low vss cparasitic c=50f
Xw_vpre vpre vss cparasitic c=50f
Xw_vpre_high vpre_high vss cparasitic c=50f

.control
set num_threads=1
save v(vbg) v(vref) v(vb1) v(vb2) v(vb3) v(vpre_low) v(vpre) v(vpre_high) v(cpd) i(Vsup) i(Vmcp) i(Vmvco) i(Vmbuf) i(Vmdiv1) i(Vmdiv2) i(Vmc2c) i(Vmout)
op
let vbg_v = v(vbg)
let vref_v = v(vref)
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vb3_v = v(vb3)
let vpre_low_v = v(vpre_low)
let vpre_v = v(vpre)
let vpre_high_v = v(vpre_high)
let icp_ua = i(Vmcp) * 1e6
let ivco_ua = i(Vmvco) * 1e6
let iout_ua = (i(Vmbuf) + i(Vmdiv1) + i(Vmdiv2) + i(Vmc2c) + i(Vmout) + i(Vmvco) + i(Vmcp)) * 1e6
let idd33_ma = -i(Vsup) * 1e3 - iout_ua * 1e-3
echo "vbg_v = $&vbg_v"
echo "vref_v = $&vref_v"
echo "vb1_v = $&vb1_v"
echo "vb2_v = $&vb2_v"
echo "vb3_v = $&vb3_v"
echo "vpre_low_v = $&vpre_low_v"
echo "vpre_v = $&vpre_v"
echo "vpre_high_v = $&vpre_high_v"
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "idd33_ma = $&idd33_ma"

* ripple on the worst tap, 30 mV at 1 MHz on vdd33
ac lin 1 $&fripple $&fripple
let worst = max(max(max(mag(v(vb1)), mag(v(vb2))), max(mag(v(vb3)), mag(v(vref)))), max(mag(v(vpre)), max(mag(v(vpre_low)), mag(v(vpre_high)))))
let tap_ripple_mv = worst * 1e3
echo "tap_ripple_mv = $&tap_ripple_mv"
rusage time
.endc
.end
