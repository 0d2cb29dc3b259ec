* bias: npn13G2 bandgap, filtered reference taps and bias currents
.subckt bias vdd33 vss vbg vref vb1 vb2 vb3 vpre ib_cp ib_vco ib_buf ib_div1 ib_div2 ib_c2c ib_out

** bandgap core
* Brokaw pair at 15 uA a side. R1 sets the zero-TC point, where the base node sits at 1.03 V
* (the npn13G2 model extrapolates that low), so the ladder below scales it up to the taps.
XQ1 x core e1 vss npn13G2 Nx=1 le=0.96u  $ unit emitter, 15 uA, ft 19 GHz
XQ2 pd core e2 vss npn13G2 Nx=8 le=0.96u  $ 8x area, ln 8 VT = 54 mV
XR2 e2 e1 vss rppd w=1u l=13.6u  $ 3.6k, 54 mV / 15 uA
XR1 e1 vss vss rppd w=1u l=36.5u  $ 9.5k, zero TC of the core at 1.03 V
XMa pd pd vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ gm/ID 7.5, long L for gds/ID 0.005
XMb x pd vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ matches XMa
XCc x vss cap_cmim w=58u l=58u  $ 5 pF, dominant pole of the loop

** follower and ladder
XMf pg x vtop vss sg13_hv_nmos w=22u l=0.9u ng=2 as=6.38p ad=3.19p ps=45.16u pd=22.58u  $ gm/ID 11.7 at 25 uA
XMd pg pg vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ unit 25 uA, gm/ID 6, L 1.6u
XCpg pg vdd33 cap_cmim w=58u l=58u  $ 5 pF, holds the mirror gate to vdd33 against ripple and kickback
* Units of 2 kOhm, 50 mV each at 25 uA. The core taps unit 21 at its own 1.03 V, so
* the ladder current is that voltage over 41.3 kOhm of rppd and tracks the loop filter.
XRL25 vtop vbg vss rppd w=1u l=7.47u
XRL24 vbg tap23 vss rppd w=1u l=7.47u
XRL23 tap23 tap22 vss rppd w=1u l=7.47u
XRL22 tap22 tap21 vss rppd w=1u l=7.47u
XRL21a tap21 core vss rppd w=1u l=2.69u  $ 0.35 unit
XRL21b core tap20 vss rppd w=1u l=4.76u  $ 0.65 unit
XRL20 tap20 tap19 vss rppd w=1u l=7.47u
XRL19 tap19 tap18 vss rppd w=1u l=7.47u
XRL18 tap18 tap17 vss rppd w=1u l=7.47u
XRL17 tap17 tap16 vss rppd w=1u l=7.47u
XRL16 tap16 tap15 vss rppd w=1u l=7.47u
XRL15 tap15 tap14 vss rppd w=1u l=7.47u
XRL14 tap14 tap13 vss rppd w=1u l=7.47u
XRL13 tap13 tap12 vss rppd w=1u l=7.47u
XRL12 tap12 tap11 vss rppd w=1u l=7.47u
XRL11 tap11 tap10 vss rppd w=1u l=7.47u
XRL10 tap10 tap9 vss rppd w=1u l=7.47u
XRL9 tap9 tap8 vss rppd w=1u l=7.47u
XRL8 tap8 tap7 vss rppd w=1u l=7.47u
XRL7 tap7 tap6 vss rppd w=1u l=7.47u
XRL6 tap6 tap5 vss rppd w=1u l=7.47u
XRL5 tap5 tap4 vss rppd w=1u l=7.47u
XRL4 tap4 tap3 vss rppd w=1u l=7.47u
XRL3 tap3 tap2 vss rppd w=1u l=7.47u
XRL2 tap2 tap1 vss rppd w=1u l=7.47u
XRL1 tap1 vss vss rppd w=1u l=7.47u

** start-up
* XMs1 pulls the mirror gate down until the core node passes about 0.7 V.
XMs3 su vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=20u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ weak pull-up, 1.5 uA
XMs2 su core vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ overpowers XMs3 at 1 V
XMs1 pd su vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

** tap filters
* 1 MOhm and 10 pF, 16 kHz, so 30 mV of 1 MHz ripple on vdd33 leaves under 0.25 mV.
XRFref vbg vref vss rppd w=0.5u l=1946u
XCFref vref vss cap_cmim w=81.5u l=81.5u
XRFb3 vtop vb3 vss rppd w=0.5u l=1946u
XCFb3 vb3 vss cap_cmim w=81.5u l=81.5u
XRFb2 tap18 vb2 vss rppd w=0.5u l=1946u
XCFb2 vb2 vss cap_cmim w=81.5u l=81.5u
XRFpre tap12 vpre vss rppd w=0.5u l=1946u
XCFpre vpre vss cap_cmim w=81.5u l=81.5u
XRFb1 tap11 vb1 vss rppd w=0.5u l=1946u
XCFb1 vb1 vss cap_cmim w=81.5u l=81.5u

** current outputs
* Single devices, because a cascode does not fit in 0.64 V at 2.5 V out and 3.135 V.
XMcp ib_cp pg vdd33 vdd33 sg13_hv_pmos w=28u l=1.6u ng=4 as=6.09p ad=4.06p ps=43.74u pd=29.16u  $ 1 unit, 25 uA
XMvco ib_vco pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMbuf ib_buf pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMdiv1 ib_div1 pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMdiv2 ib_div2 pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMc2c ib_c2c pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units
XMout ib_out pg vdd33 vdd33 sg13_hv_pmos w=112u l=1.6u ng=16 as=18.27p ad=16.24p ps=131.2u pd=116.6u  $ 4 units

** wire loads
Xw_x x vss cparasitic c=2f
Xw_pd pd vss cparasitic c=2f
Xw_e1 e1 vss cparasitic c=2f
Xw_e2 e2 vss cparasitic c=2f
Xw_core core vss cparasitic c=2f
Xw_pg pg vss cparasitic c=10f
Xw_vtop vtop vss cparasitic c=2f
Xw_su su vss cparasitic c=2f
Xw_tap23 tap23 vss cparasitic c=1f
Xw_tap22 tap22 vss cparasitic c=1f
Xw_tap21 tap21 vss cparasitic c=1f
Xw_tap20 tap20 vss cparasitic c=1f
Xw_tap19 tap19 vss cparasitic c=1f
Xw_tap18 tap18 vss cparasitic c=1f
Xw_tap17 tap17 vss cparasitic c=1f
Xw_tap16 tap16 vss cparasitic c=1f
Xw_tap15 tap15 vss cparasitic c=1f
Xw_tap14 tap14 vss cparasitic c=1f
Xw_tap13 tap13 vss cparasitic c=1f
Xw_tap12 tap12 vss cparasitic c=1f
Xw_tap11 tap11 vss cparasitic c=1f
Xw_tap10 tap10 vss cparasitic c=1f
Xw_tap9 tap9 vss cparasitic c=1f
Xw_tap8 tap8 vss cparasitic c=1f
Xw_tap7 tap7 vss cparasitic c=1f
Xw_tap6 tap6 vss cparasitic c=1f
Xw_tap5 tap5 vss cparasitic c=1f
Xw_tap4 tap4 vss cparasitic c=1f
Xw_tap3 tap3 vss cparasitic c=1f
Xw_tap2 tap2 vss cparasitic c=1f
Xw_tap1 tap1 vss cparasitic c=1f
Xw_vbg vbg vss cparasitic c=5f
Xw_vref vref vss cparasitic c=20f
Xw_vb1 vb1 vss cparasitic c=20f
Xw_vb2 vb2 vss cparasitic c=20f
Xw_vb3 vb3 vss cparasitic c=20f
Xw_vpre vpre vss cparasitic c=20f
Xw_ib_cp ib_cp vss cparasitic c=20f
Xw_ib_vco ib_vco vss cparasitic c=20f
Xw_ib_buf ib_buf vss cparasitic c=20f
Xw_ib_div1 ib_div1 vss cparasitic c=20f
Xw_ib_div2 ib_div2 vss cparasitic c=20f
Xw_ib_c2c ib_c2c vss cparasitic c=20f
Xw_ib_out ib_out vss cparasitic c=20f
.ends bias
