* bias: npn13G2 bandgap, varactor taps from threshold replicas, filtered references and bias currents
.subckt bias vdd33 vss vbg vref vb1 vb2 vb3 vpre_low vpre vpre_high ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out

** bandgap core
* Brokaw pair at 15 uA a side. R1 sets the zero-TC point, where the base node sits at 1.03 V
* (the npn13G2 model extrapolates that low), so the ladder below scales it up to the taps.
XQ1 c1 core e1 vss npn13G2 Nx=1 le=0.96u  $ unit emitter, 15 uA, ft 19 GHz
XQ2 c2 core e2 vss npn13G2 Nx=8 le=0.96u  $ 8x area, ln 8 VT = 54 mV
* Cascodes hold both collectors near vtop, so the pair's Vce stays near 1 V at any supply and
* under its 1.6 V rating while the core starts.
XMk1 x vcas c1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ 15 uA
XMk2 pd vcas c2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ matches XMk1
XMkb vcas pg vdd33 vdd33 sg13_hv_pmos w=7u l=1.6u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ quarter unit, 6.3 uA
XMkd vcas vcas vtop vss sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ half the cascodes' density, vcas one VGS above vtop
XR2 e2 e1 vss rppd w=1u l=13.6u  $ 3.6k, 54 mV / 15 uA
XR1 e1 vss vss rppd w=1u l=36.5u  $ 9.5k, zero TC of the core at 1.03 V
XMa pd pd vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ gm/ID 7.5, long L for gds/ID 0.005
XMb x pd vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ matches XMa
XCc x vss cap_cmim w=58u l=58u  $ 5 pF, dominant pole of the loop

** follower and ladder
XMf pg x vtop vss sg13_hv_nmos w=22u l=0.9u ng=2 as=6.38p ad=3.19p ps=45.16u pd=22.58u  $ gm/ID 11.7 at 25 uA
XMd pg pg vdd33 vdd33 sg13_hv_pmos w=21u l=1.6u ng=3 as=4.57p ad=3.05p ps=32.8u pd=21.9u  $ 18.75 uA, three quarters of a unit since XMkd returns the last quarter through vtop
XCpg pg vdd33 cap_cmim w=58u l=58u  $ 5 pF, holds the mirror gate to vdd33 against ripple and kickback
* The ladder current is the core's own 1.03 V over 41.3 kOhm of rppd, so it tracks the loop
* filter. Segments are whole multiples of the 2 kOhm unit, 50 mV each at 25 uA, each
* 3% long for the heads that the unit ladder had.
XRL25 vtop vbg vss rppd w=1u l=7.47u  $ 1 unit
XRL24 vbg core vss rppd w=1u l=25.6u  $ 3.35 units, the core sits at 20.65 units
XRL21 core tap18 vss rppd w=1u l=20.4u  $ 2.65 units
XRL18 tap18 tap12 vss rppd w=1u l=46.3u  $ 6 units, vpre_high at 0.9 V
XRL12 tap12 tap6 vss rppd w=1u l=46.3u  $ 6 units, vpre at 0.6 V
XRL6 tap6 vss vss rppd w=1u l=46.3u  $ 6 units, vpre_low at 0.3 V

** start-up
* A divider, not a pull-up device, holds su at 0.55 of vdd33 while the core is off, so XMs1 and
* XMs2 never see more than 1.9 V, and a supply ramp from zero always ends on the one running state.
XRs1 vdd33 su vss rhigh w=0.5u l=400u  $ 1 MOhm, 1.6 uA while off
XRs2 su vss vss rhigh w=0.5u l=480u  $ 1.2 MOhm
XMs2 su core vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ sinks 3 uA with the core at 0.7 V
XMs1 pd su vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

** varactor tap replicas
* Each tap is a diode of the varactor's own device on a source at the C-V step's vctrl, so the
* tap moves with the threshold and the body effect of the varactor it biases. The source sits on
* 5 uA through rppd, so its voltage follows the ladder current and holds over corners.
XMrp1 rv1 pg vdd33 vdd33 sg13_hv_pmos w=7u l=1.6u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ quarter unit, 6.3 uA
XMrn1 rv1 rv1 rs1 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ varactor L, 4.2 uA/um, where VGS falls with cold and fast as the C-V step does
XRrs1 rs1 vss vss rppd w=0.5u l=47u  $ step of the vb1 group near vctrl 0.25 V
XMrp2 rv2 pg vdd33 vdd33 sg13_hv_pmos w=7u l=1.6u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ quarter unit, 6.3 uA
XMrn2 rv2 rv2 rs2 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ varactor L, 4.2 uA/um, where VGS falls with cold and fast as the C-V step does
XRrs2 rs2 vss vss rppd w=0.5u l=143u  $ step of the vb2 group near vctrl 0.6 V
XMrp3 rv3 pg vdd33 vdd33 sg13_hv_pmos w=7u l=1.6u ng=1 as=2.03p ad=2.03p ps=14.58u pd=14.58u  $ quarter unit, 6.3 uA
XMrn3 rv3 rv3 rs3 vss sg13_lv_nmos w=1.5u l=0.5u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ varactor L, 4.2 uA/um, where VGS falls with cold and fast as the C-V step does
XRrs3 rs3 vss vss rppd w=0.5u l=239u  $ step of the vb3 group near vctrl 0.95 V

** tap filters
* 1 MOhm and 10 pF, 16 kHz, so 30 mV of 1 MHz ripple on vdd33 leaves under 0.25 mV.
XRFref vbg vref vss rppd w=0.5u l=1946u
XCFref vref vss cap_cmim w=81.5u l=81.5u
XRFb3 rv3 vb3 vss rppd w=0.5u l=1946u
XCFb3 vb3 vss cap_cmim w=81.5u l=81.5u
XRFb2 rv2 vb2 vss rppd w=0.5u l=1946u
XCFb2 vb2 vss cap_cmim w=81.5u l=81.5u
XRFpre tap12 vpre vss rppd w=0.5u l=1946u
XCFpre vpre vss cap_cmim w=81.5u l=81.5u
XRFprel tap6 vpre_low vss rppd w=0.5u l=1946u
XCFprel vpre_low vss cap_cmim w=81.5u l=81.5u
XRFpreh tap18 vpre_high vss rppd w=0.5u l=1946u
XCFpreh vpre_high vss cap_cmim w=81.5u l=81.5u
XRFb1 rv1 vb1 vss rppd w=0.5u l=1946u
XCFb1 vb1 vss cap_cmim w=81.5u l=81.5u

** current outputs
* Single devices, because a cascode does not fit in 0.64 V at 2.5 V out and 3.135 V.
XMcp ib_cp pg vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ 1 unit, 25 uA
* The oscillator's tail follows the core's PTAT branch, not the ladder, because the tank's loss
* falls with temperature and the fast corner's frequency: the swing then holds over corners.
XMvco ib_vco pd vdd33 vdd33 sg13_hv_pmos w=179u l=1.6u ng=26 as=29.2p ad=25.9p ps=214u pd=198u  $ 6.4x the PTAT branch, 100 uA at 27 C
XMbuf ib_buf pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMdiv1 ib_div1 pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMdiv2 ib_div2 pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMc2c ib_c2c pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMout ib_out pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units

** wire loads
Xw_x x vss cparasitic c=2f
Xw_pd pd vss cparasitic c=2f
Xw_e1 e1 vss cparasitic c=2f
Xw_c1 c1 vss cparasitic c=2f
Xw_c2 c2 vss cparasitic c=2f
Xw_vcas vcas vss cparasitic c=2f
Xw_e2 e2 vss cparasitic c=2f
Xw_core core vss cparasitic c=2f
Xw_pg pg vss cparasitic c=10f
Xw_vtop vtop vss cparasitic c=2f
Xw_su su vss cparasitic c=2f
Xw_rv1 rv1 vss cparasitic c=3f
Xw_rv2 rv2 vss cparasitic c=3f
Xw_rv3 rv3 vss cparasitic c=3f
Xw_rs1 rs1 vss cparasitic c=2f
Xw_rs2 rs2 vss cparasitic c=2f
Xw_rs3 rs3 vss cparasitic c=2f
Xw_tap6 tap6 vss cparasitic c=1f
Xw_tap12 tap12 vss cparasitic c=1f
Xw_tap18 tap18 vss cparasitic c=1f
Xw_vbg vbg vss cparasitic c=5f
Xw_vref vref vss cparasitic c=20f
Xw_vb1 vb1 vss cparasitic c=20f
Xw_vb2 vb2 vss cparasitic c=20f
Xw_vb3 vb3 vss cparasitic c=20f
Xw_vpre_low vpre_low vss cparasitic c=20f
Xw_vpre vpre vss cparasitic c=20f
Xw_vpre_high vpre_high vss cparasitic c=20f
Xw_ib_cp ib_cp vss cparasitic c=20f
Xw_ib_vco ib_vco vss cparasitic c=20f
Xw_ib_buf ib_buf vss cparasitic c=20f
Xw_ib_div1 ib_div1 vss cparasitic c=20f
Xw_ib_div2 ib_div2 vss cparasitic c=20f
Xw_ib_c2c ib_c2c vss cparasitic c=20f
Xw_ib_out ib_out vss cparasitic c=20f
.ends bias
