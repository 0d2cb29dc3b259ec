* ldo: output voltage, supply rejection at 1 MHz and load step
.param iload=4.3m istep=4m tedge=10n
.csparam fripple=1meg
.options method=trap

** supplies
* The ripple rides on the bias block's supply as well, since vref comes from it.
Vsup vdd33 0 dc {vdd33} ac 1
Vss vss 0 0

** reference
Xbias vdd33 vss vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out bias
XQvco ib_vco ib_vco vss vss npn13G2 Nx=1
XMcp ib_cp ib_cp vss vss sg13_lv_nmos w=0.65u l=0.52u ng=1 as=0.1885p ad=0.1885p ps=1.88u pd=1.88u
XQbuf ib_buf ib_buf vss vss npn13G2 Nx=1
XQdiv1 ib_div1 ib_div1 vss vss npn13G2 Nx=1
XQdiv2 ib_div2 ib_div2 vss vss npn13G2 Nx=1
XQc2c ib_c2c ib_c2c vss vss npn13G2 Nx=1
XQout ib_out ib_out vss vss npn13G2 Nx=1

** regulator and load
Xldo vdd33 vss vref vosc ldo
Xw_vosc vosc vss cparasitic c=2p
Iload vosc vss dc {iload}
Istep vosc vss pwl(0 0 2u 0 {2u+tedge} {istep} 6u {istep} {6u+tedge} 0)

.control
set num_threads=1
save v(vosc)
op
let vosc_v = v(vosc)
echo "vosc_v = $&vosc_v"

ac lin 1 $&fripple $&fripple
let psrr_1mhz_db = -db(mag(v(vosc)))
echo "psrr_1mhz_db = $&psrr_1mhz_db"

* step 1 to 5 mA and back
alter Iload dc = 1m
tran 1n 10u
meas tran vstart find v(vosc) at=1.9u
meas tran vlow min v(vosc) from=2u to=6u
meas tran vhigh max v(vosc) from=6u to=10u
let droop_mv = (vstart - vlow) * 1e3
let overshoot_mv = (vhigh - vstart) * 1e3
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"
rusage time
.endc
.end
