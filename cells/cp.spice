* Current-steering charge pump with per-code replica, dump steering and preset of both filter nodes

.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre0 vpre1 vpre_low vpre vpre_high
+ ib_cp vctrl c1

** bias
* Both sides of the input mirror are self-cascoded, so its output sees the same drain
* voltage as its input and the 1:2 ratio holds whatever vbp does. The pump diode takes
* its gate from below a replica up switch, so it runs at the sources' own drain voltage
* (about 0.18 V) and the short sources copy it within 1% in spite of their low Vsd.
XMbint ib_cp ib_cp bx vss sg13_lv_nmos w=32u l=2u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u  $ 25 uA in, upper half of a self-cascode
XMbinb bx ib_cp vss vss sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ W/L 8 times smaller, sits in triode near 0.1 V
XMboutt vbp ib_cp by vss sg13_lv_nmos w=64u l=2u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u  $ 50 uA to the pump diode
XMboutb by ib_cp vss vss sg13_lv_nmos w=8u l=4u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMbp bpx vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=32 as=14.79p ad=13.92p ps=111.9u pd=105.3u  $ two pump units
XMbpc vbp vcp bpx vdd sg13_lv_pmos w=12u l=0.2u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u  $ the up switch at code 16's density

** amplifier tails
XMtp vtn vbp vdd vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=3.48p ad=2.61p ps=26.32u pd=19.74u  $ 9.4 uA
XMtn vtn vtn vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

** code decode
Xenb0 enb0 icp0 vdd vss sg13g2_inv_1
Xen0 en0 enb0 vdd vss sg13g2_inv_1
Xenb1 enb1 icp1 vdd vss sg13g2_inv_1
Xen1 en1 enb1 vdd vss sg13g2_inv_1
Xenb2 enb2 icp2 vdd vss sg13g2_inv_1
Xen2 en2 enb2 vdd vss sg13g2_inv_1
Xenb3 enb3 icp3 vdd vss sg13g2_inv_1
Xen3 en3 enb3 vdd vss sg13g2_inv_1
Xenb4 enb4 icp4 vdd vss sg13g2_inv_1
Xen4 en4 enb4 vdd vss sg13g2_inv_1

** off-selector drivers
* A disabled segment reaches dump through a cascode like the steering switch's, so
* its sources sit at the same drain voltage as when enabled.
XMgpo0p gpo0 enb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo0n gpo0 enb0 vcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno0p gno0 en0 vcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno0n gno0 en0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo1p gpo1 enb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo1n gpo1 enb1 vcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno1p gno1 en1 vcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno1n gno1 en1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo2p gpo2 enb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo2n gpo2 enb2 vcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno2p gno2 en2 vcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno2n gno2 en2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo3p gpo3 enb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo3n gpo3 enb3 vcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno3p gno3 en3 vcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno3n gno3 en3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo4p gpo4 enb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgpo4n gpo4 enb4 vcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno4p gno4 en4 vcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMgno4n gno4 en4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

** switched sources and sinks
* A disabled segment stays biased and sends its current to dump, so it is ready
* the moment its bit is set. The replica has one eighth of every segment.
XMsrc0 dp0 vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u  $ 1 unit, gm/ID 18, L 0.5 um so dp0 and src carry half the junction
XMpon0 dp0 enb0 src vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u  $ 25 mV at slow
XMpoff0 dp0 gpo0 dump vdd sg13_lv_pmos w=6u l=0.2u as=1.74p ad=1.74p ps=12.58u pd=12.58u  $ cascode at the up switch's density at code 16
XMsnk0 dn0 vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u  $ gm/ID 18
XMnon0 dn0 en0 snk vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMnoff0 dn0 gno0 dump vss sg13_lv_nmos w=1.5u l=0.2u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMrsrc0 rp0 vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XMrpon0 rp0 enb0 rsrc vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrpoff0 rp0 gpo0 dump vdd sg13_lv_pmos w=0.75u l=0.2u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u
XMrsnk0 rn0 vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrnon0 rn0 en0 rsnk vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMrnoff0 rn0 gno0 dump vss sg13_lv_nmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
XMsrc1 dp1 vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=32 as=14.79p ad=13.92p ps=111.9u pd=105.3u  $ 2 units
XMpon1 dp1 enb1 src vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMpoff1 dp1 gpo1 dump vdd sg13_lv_pmos w=12u l=0.2u as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMsnk1 dn1 vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
XMnon1 dn1 en1 snk vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMnoff1 dn1 gno1 dump vss sg13_lv_nmos w=3u l=0.2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMrsrc1 rp1 vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
XMrpon1 rp1 enb1 rsrc vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrpoff1 rp1 gpo1 dump vdd sg13_lv_pmos w=1.5u l=0.2u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMrsnk1 rn1 vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMrnon1 rn1 en1 rsnk vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrnoff1 rn1 gno1 dump vss sg13_lv_nmos w=0.376u l=0.2u as=0.109p ad=0.109p ps=1.332u pd=1.332u
XMsrc2 dp2 vbp vdd vdd sg13_lv_pmos w=192u l=0.5u ng=64 as=28.71p ad=27.84p ps=217.1u pd=210.6u  $ 4 units
XMpon2 dp2 enb2 src vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMpoff2 dp2 gpo2 dump vdd sg13_lv_pmos w=24u l=0.2u ng=3 as=4.64p ad=4.64p ps=33.16u pd=33.16u
XMsnk2 dn2 vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u
XMnon2 dn2 en2 snk vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMnoff2 dn2 gno2 dump vss sg13_lv_nmos w=6u l=0.2u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMrsrc2 rp2 vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u
XMrpon2 rp2 enb2 rsrc vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMrpoff2 rp2 gpo2 dump vdd sg13_lv_pmos w=3u l=0.2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XMrsnk2 rn2 vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMrnon2 rn2 en2 rsnk vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrnoff2 rn2 gno2 dump vss sg13_lv_nmos w=0.752u l=0.2u as=0.2181p ad=0.2181p ps=2.084u pd=2.084u
XMsrc3 dp3 vbp vdd vdd sg13_lv_pmos w=384u l=0.5u ng=128 as=56.55p ad=55.68p ps=427.7u pd=421.1u  $ 8 units
XMpon3 dp3 enb3 src vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
XMpoff3 dp3 gpo3 dump vdd sg13_lv_pmos w=48u l=0.2u ng=6 as=9.28p ad=6.96p ps=66.32u pd=49.74u
XMsnk3 dn3 vbn vss vss sg13_lv_nmos w=128u l=0.5u ng=64 as=19.14p ad=18.56p ps=151.1u pd=146.6u
XMnon3 dn3 en3 snk vss sg13_lv_nmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMnoff3 dn3 gno3 dump vss sg13_lv_nmos w=12u l=0.2u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u
XMrsrc3 rp3 vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u
XMrpon3 rp3 enb3 rsrc vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMrpoff3 rp3 gpo3 dump vdd sg13_lv_pmos w=6u l=0.2u as=1.74p ad=1.74p ps=12.58u pd=12.58u
XMrsnk3 rn3 vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMrnon3 rn3 en3 rsnk vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMrnoff3 rn3 gno3 dump vss sg13_lv_nmos w=1.504u l=0.2u as=0.4362p ad=0.4362p ps=3.588u pd=3.588u
XMsrc4 dp4 vbp vdd vdd sg13_lv_pmos w=768u l=0.5u ng=256 as=112.2p ad=111.4p ps=848.8u pd=842.2u  $ 16 units
XMpon4 dp4 enb4 src vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=19.72p ad=18.56p ps=145.9u pd=137.3u
XMpoff4 dp4 gpo4 dump vdd sg13_lv_pmos w=96u l=0.2u ng=12 as=16.24p ad=13.92p ps=116.1u pd=99.48u
XMsnk4 dn4 vbn vss vss sg13_lv_nmos w=256u l=0.5u ng=128 as=37.7p ad=37.12p ps=297.7u pd=293.1u
XMnon4 dn4 en4 snk vss sg13_lv_nmos w=64u l=0.13u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
XMnoff4 dn4 gno4 dump vss sg13_lv_nmos w=24u l=0.2u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u
XMrsrc4 rp4 vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=32 as=14.79p ad=13.92p ps=111.9u pd=105.3u
XMrpon4 rp4 enb4 rsrc vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMrpoff4 rp4 gpo4 dump vdd sg13_lv_pmos w=12u l=0.2u as=3.48p ad=3.48p ps=24.58u pd=24.58u
XMrsnk4 rn4 vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
XMrnon4 rn4 en4 rsnk vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMrnoff4 rn4 gno4 dump vss sg13_lv_nmos w=3.008u l=0.2u as=0.8723p ad=0.8723p ps=6.596u pd=6.596u

** switch drivers
* Preset holds every switch on the dump side. Each path is a gate, an inverter and a
* last inverter of our own. The switch gates' edges take under 100 ps at tt and up to
* 115 ps at slow.
* A side steers its sources to vctrl from its dump switch's off edge to its own switch's
* off edge, less what its sources lose while both of its switches are off. The pulls
* that turn the switches on (to vcp and to vcn) are sized so that both sides deliver the
* same charge at zero error at tt, slow and fast.
* The last inverter swings an up switch between vdd and vcp, and a down switch between
* vss and vcn, so a switch that is on works as the cascode of its sources. Its pull to
* the level is wide, because the switch only carries its full current in the last
* tenth of the edge, where a weak pull would make the on time depend on the level.
Xpinv presetb preset vdd vss sg13g2_inv_1
Xgup0 gup0 up presetb vdd vss sg13g2_nand2_1  $ one pull-up, as strong as the nor2_2's series pair
Xgup1 gup1 gup0 vdd vss sg13g2_inv_8  $ drives the 120 um last stage
Xgud0 gud0 upb preset vdd vss sg13g2_nor2_2
Xgud1 gud1 gud0 vdd vss sg13g2_inv_8
Xgdn0 gdn0 dnb preset vdd vss sg13g2_nor2_2
Xgdn1 gdn1 gdn0 vdd vss sg13g2_inv_4
Xgdd0 gdd0 dn presetb vdd vss sg13g2_nand2_1  $ down dump off later, shorter gap at snk
Xgdd1 gdd1 gdd0 vdd vss sg13g2_inv_2  $ likewise
XMgupp gup gup1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u  $ pulls follow the 96 um switch
XMgupn gup gup1 vcp vss sg13_lv_nmos w=96u l=0.13u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u  $ pulls down to vcp only, twice the dump's, sets the charge balance with XMgdnp
XMgudp gud gud1 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
XMgudn gud gud1 vcp vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u
XMgdnp gdn gdn1 vcn vcn sg13_lv_pmos w=56u l=0.13u ng=14 as=9.28p ad=8.12p ps=68.64u pd=60.06u  $ pulls up to vcn only, own well at vcn for drive, width sets the charge balance
XMgdnn gdn gdn1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMgddp gdd gdd1 vcn vcn sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMgddn gdd gdd1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

** cascode levels
* Each level is a replica switch with its source held about 0.17 V from its rail by
* 200 uA in rppd. The bias current is vbg over rppd, so the drop holds over corners. The
* down replica runs at the down switch's density at code 16. The up replica runs at 1.5
* times the up switch's density, so src sits near 1.01 V at tt (0.94 V at slow) and the
* sources keep about 0.18 V. The wider switch still works as a cascode high in the
* window, and at slow the up current falls by 1.5% from 0.6 to 0.85 V of vctrl. snk sits
* near 0.2 V at tt.
* The drivers dump every switch gate's charge into these rails. With the replicas at
* 200 uA and 8 pF on each rail, that charge lifts src by about 15 mV.
XMcps vcp ib_cp cpx vss sg13_lv_nmos w=256u l=2u ng=64 as=38.28p ad=37.12p ps=283.1u pd=274.6u  $ 200 uA, eight times the input
XMcpsb cpx ib_cp vss vss sg13_lv_nmos w=32u l=4u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMcpd cpr vcp vcp vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=6.96p ad=4.64p ps=49.74u pd=33.16u  $ 6.25 uA/um, 1.5 times the up switch's at code 16
XRcp vdd cpr vss rppd w=4u l=12.5u  $ about 0.85 kohm
XCcp vcp vdd cap_cmim w=73u l=73u  $ 8 pF, the drivers' low rail
XMcns vcn vbp vdd vdd sg13_lv_pmos w=384u l=0.5u ng=128 as=56.55p ad=55.68p ps=427.7u pd=421.1u  $ 200 uA, eight units
XMcnd vcn vcn cnr vss sg13_lv_nmos w=12u l=0.2u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ 16.7 uA/um, the down switch at code 16
XRcn cnr vss vss rppd w=4u l=12.5u  $ about 0.85 kohm
XCcn vcn vss cap_cmim w=73u l=73u  $ 8 pF, the drivers' high rail

** steering switches
XMupsw src gup vctrl vdd sg13_lv_pmos w=96u l=0.2u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u  $ cascode when on, L 0.2 um for output resistance, 96 um for headroom at slow
XMupdump src gud dump vdd sg13_lv_pmos w=96u l=0.2u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u
XMdnsw snk gdn vctrl vss sg13_lv_nmos w=24u l=0.2u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u  $ cascode when on, wide for a low Vdsat at 0.36 V
XMdndump snk gdd dump vss sg13_lv_nmos w=24u l=0.2u ng=4 as=5.22p ad=3.48p ps=37.74u pd=25.16u

** replica branch
* The replica and the idle pump both land on dump, and the amplifier holds dump at
* c1 through vbn, which sets every sink equal to its source.
XMrupsw rsrc vcp dump vdd sg13_lv_pmos w=12u l=0.2u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u  $ one eighth of the up switch
XMrdnsw rsnk vcn dump vss sg13_lv_nmos w=3u l=0.2u as=0.87p ad=0.87p ps=6.58u pd=6.58u
XRz vbn vbnz vss rppd w=1u l=6u  $ 1.6 kohm nulls the right-half-plane zero
XCc vbnz dump cap_cmim w=25.8u l=25.8u  $ 1 pF Miller capacitor across the replica sink

** replica amplifier
* Two input pairs in parallel keep the gain up from 0.3 to 0.9 V of vctrl. The reference
* is c1, which equals vctrl in lock, so that the pairs' gates stay off vctrl. On vctrl
* they added 0.1 pF, which took a share of every pulse's charge from the filter.
XMrant ratn vtn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ 40 uA tail, so dump follows c1 within a cycle
XMran1 rana dump ratn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ weak inversion, works from 0.5 V of input
XMran2 ranb c1 ratn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XMrapa rana rana vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapb ranb ranb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapao vbn rana vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapbo rax ranb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMranx rax rax vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMranxo vbn rax vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMraqt ratp vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u  $ 37.5 uA tail
XMraq1 raqa dump ratp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ weak inversion, works up to 0.6 V of input
XMraq2 raqb c1 ratp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMrama raqa raqa vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMramb raqb raqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMramao vbn raqa vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrambo ray raqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrapy ray ray vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapyo vbn ray vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

** dump
XCdump dump vss cap_cmim w=36.5u l=36.5u  $ 2 pF holds dump while one side steers

** preset level select
* Code 0 takes vpre (0.6 V), 1 vpre_low (0.3 V), 2 and 3 vpre_high (0.9 V). The taps sit on
* 10 pF in the bias block, so sharing vsel's charge moves a tap by up to 4 mV, which decays
* through the tap's own filter (10 us).
Xselhb selhb vpre1 vdd vss sg13g2_inv_1
Xselh selh selhb vdd vss sg13g2_inv_1
Xsel0b sel0b vpre0 vdd vss sg13g2_inv_1
Xselm selm vpre0 vpre1 vdd vss sg13g2_nor2_1
Xselmb selmb selm vdd vss sg13g2_inv_1
Xsell sell sel0b vpre1 vdd vss sg13g2_nor2_1
Xsellb sellb sell vdd vss sg13g2_inv_1
XMsmn vpre selm vsel vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ small, vsel carries only the buffer's input gates
XMsmp vpre selmb vsel vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMsln vpre_low sell vsel vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMslp vpre_low sellb vsel vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMshn vpre_high selh vsel vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMshp vpre_high selhb vsel vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

** preset buffer cascode levels
* Each output mirror is a wide-swing cascode, so its drain voltage follows the level while its
* lower device stays at its diode's. Without them the buffer's gain of about 45 shrank the
* 0.3 to 0.9 V span by 13 mV.
XMpbcnt pbcps presetb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ runs in preset only
XMpbcns pbcn vbp pbcps vdd sg13_lv_pmos w=18u l=0.5u ng=6 as=3.48p ad=2.61p ps=26.32u pd=19.74u  $ 9.4 uA
XMpbcnd pbcn pbcn vss vss sg13_lv_nmos w=1u l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ narrow and long, one VGS plus about 0.15 V
XMpbcpt pbcns preset vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMpbcps pbcp vtn pbcns vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 9.4 uA
XMpbcpd pbcp pbcp vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u

** preset buffer
* A buffer of its own drives vctrl and C1 to the selected level. Were dump to do it, a sink current
* above the sources could pull dump, vctrl and the replica's reference to ground together.
XMpbntsw pbtn preset pbtns vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ tails run in preset only
XMpbnt pbtns vtn vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ 40 uA, x4 at the output slews C1 and C2 together
XMpbptsw pbtp presetb pbtps vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMpbqt pbtps vbp vdd vdd sg13_lv_pmos w=72u l=0.5u ng=24 as=11.31p ad=10.44p ps=85.54u pd=78.96u  $ 37.5 uA
XMpbn1 pbna vsel pbtn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ weak inversion for gm, works from 0.5 V of input
XMpbn2 pbnb pre pbtn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XMpbpa pbpac pbna vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u  $ wide load, so the pair keeps its drain voltage at 0.9 V in
XMpbpac pbna pbcp pbpac vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbpb pbpbc pbnb vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbpbc pbnb pbcp pbpbc vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbpao pbpaoc pbna vdd vdd sg13_lv_pmos w=64u l=1u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u  $ output mirror x4
XMpbpaoc pre pbcp pbpaoc vdd sg13_lv_pmos w=64u l=0.5u ng=32 as=9.86p ad=9.28p ps=77.86u pd=73.28u
XMpbpbo pbpboc pbnb vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbpboc pbx pbcp pbpboc vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbnx pbnxc pbx vss vss sg13_lv_nmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpbnxc pbx pbcn pbnxc vss sg13_lv_nmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMpbnxo pbnxoc pbx vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbnxoc pre pbcn pbnxoc vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbq1 pbqa vsel pbtp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ weak inversion for gm, works up to 0.6 V of input
XMpbq2 pbqb pre pbtp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMpbma pbmac pbqa vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ wide load, so the pair keeps its drain voltage at 0.3 V in
XMpbmac pbqa pbcn pbmac vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbmb pbmbc pbqb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbmbc pbqb pbcn pbmbc vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbmao pbmaoc pbqa vss vss sg13_lv_nmos w=32u l=1u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
XMpbmaoc pre pbcn pbmaoc vss sg13_lv_nmos w=32u l=0.5u ng=16 as=5.22p ad=4.64p ps=41.22u pd=36.64u
XMpbmbo pbmboc pbqb vss vss sg13_lv_nmos w=8u l=1u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbmboc pby pbcn pbmboc vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XMpbpy pbpyc pby vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMpbpyc pby pbcp pbpyc vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
XMpbpyo pbpyoc pby vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XMpbpyoc pre pbcp pbpyoc vdd sg13_lv_pmos w=16u l=0.5u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XCpre pre vss cap_cmim w=12u l=12u  $ 0.2 pF keeps pre steady between the switches

** preset switches
XMpren pre preset vctrl vss sg13_lv_nmos w=4u l=0.13u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u  $ small, vctrl carries only C2
XMprep pre presetb vctrl vdd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.45p ad=1.16p ps=12.9u pd=10.32u
XMprec1n pre preset c1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u  $ C1 directly, not through R1
XMprec1p pre presetb c1 vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

** wire load
Xw_vbp vbp vss cparasitic c=30f
Xw_bpx bpx vss cparasitic c=2f
Xw_vbn vbn vss cparasitic c=30f
Xw_vbnz vbnz vss cparasitic c=2f
Xw_bx bx vss cparasitic c=2f
Xw_by by vss cparasitic c=2f
Xw_vtn vtn vss cparasitic c=2f
Xw_presetb presetb vss cparasitic c=2f
Xw_src src vss cparasitic c=20f
Xw_snk snk vss cparasitic c=20f
Xw_dump dump vss cparasitic c=30f
Xw_rsrc rsrc vss cparasitic c=2f
Xw_rsnk rsnk vss cparasitic c=2f
Xw_gup0 gup0 vss cparasitic c=2f
Xw_vcp vcp vss cparasitic c=10f
Xw_gpo0 gpo0 vss cparasitic c=2f
Xw_gno0 gno0 vss cparasitic c=2f
Xw_gpo1 gpo1 vss cparasitic c=2f
Xw_gno1 gno1 vss cparasitic c=2f
Xw_gpo2 gpo2 vss cparasitic c=2f
Xw_gno2 gno2 vss cparasitic c=2f
Xw_gpo3 gpo3 vss cparasitic c=2f
Xw_gno3 gno3 vss cparasitic c=2f
Xw_gpo4 gpo4 vss cparasitic c=2f
Xw_gno4 gno4 vss cparasitic c=2f
Xw_vcn vcn vss cparasitic c=10f
Xw_cpr cpr vss cparasitic c=5f
Xw_cnr cnr vss cparasitic c=5f
Xw_cpx cpx vss cparasitic c=2f
Xw_gup1 gup1 vss cparasitic c=2f
Xw_gup gup vss cparasitic c=10f
Xw_gud0 gud0 vss cparasitic c=2f
Xw_gud1 gud1 vss cparasitic c=2f
Xw_gud gud vss cparasitic c=10f
Xw_gdn0 gdn0 vss cparasitic c=2f
Xw_gdn1 gdn1 vss cparasitic c=2f
Xw_gdn gdn vss cparasitic c=10f
Xw_gdd0 gdd0 vss cparasitic c=2f
Xw_gdd1 gdd1 vss cparasitic c=2f
Xw_gdd gdd vss cparasitic c=10f
Xw_en0 en0 vss cparasitic c=2f
Xw_en1 en1 vss cparasitic c=2f
Xw_en2 en2 vss cparasitic c=2f
Xw_en3 en3 vss cparasitic c=2f
Xw_en4 en4 vss cparasitic c=2f
Xw_enb0 enb0 vss cparasitic c=2f
Xw_enb1 enb1 vss cparasitic c=2f
Xw_enb2 enb2 vss cparasitic c=2f
Xw_enb3 enb3 vss cparasitic c=2f
Xw_enb4 enb4 vss cparasitic c=2f
Xw_dp0 dp0 vss cparasitic c=2f
Xw_dp1 dp1 vss cparasitic c=2f
Xw_dp2 dp2 vss cparasitic c=2f
Xw_dp3 dp3 vss cparasitic c=2f
Xw_dp4 dp4 vss cparasitic c=2f
Xw_dn0 dn0 vss cparasitic c=2f
Xw_dn1 dn1 vss cparasitic c=2f
Xw_dn2 dn2 vss cparasitic c=2f
Xw_dn3 dn3 vss cparasitic c=2f
Xw_dn4 dn4 vss cparasitic c=2f
Xw_rp0 rp0 vss cparasitic c=2f
Xw_rp1 rp1 vss cparasitic c=2f
Xw_rp2 rp2 vss cparasitic c=2f
Xw_rp3 rp3 vss cparasitic c=2f
Xw_rp4 rp4 vss cparasitic c=2f
Xw_rn0 rn0 vss cparasitic c=2f
Xw_rn1 rn1 vss cparasitic c=2f
Xw_rn2 rn2 vss cparasitic c=2f
Xw_rn3 rn3 vss cparasitic c=2f
Xw_rn4 rn4 vss cparasitic c=2f
Xw_ratn ratn vss cparasitic c=2f
Xw_rana rana vss cparasitic c=2f
Xw_ranb ranb vss cparasitic c=2f
Xw_rax rax vss cparasitic c=2f
Xw_ratp ratp vss cparasitic c=2f
Xw_raqa raqa vss cparasitic c=2f
Xw_raqb raqb vss cparasitic c=2f
Xw_ray ray vss cparasitic c=2f
Xw_pbtn pbtn vss cparasitic c=2f
Xw_pbna pbna vss cparasitic c=2f
Xw_pbnb pbnb vss cparasitic c=2f
Xw_pbx pbx vss cparasitic c=2f
Xw_pbtp pbtp vss cparasitic c=2f
Xw_pbqa pbqa vss cparasitic c=2f
Xw_pbqb pbqb vss cparasitic c=2f
Xw_pby pby vss cparasitic c=2f
Xw_pbtns pbtns vss cparasitic c=2f
Xw_pbtps pbtps vss cparasitic c=2f
Xw_pre pre vss cparasitic c=2f
Xw_vsel vsel vss cparasitic c=5f
Xw_pbpac pbpac vss cparasitic c=2f
Xw_pbpaoc pbpaoc vss cparasitic c=2f
Xw_pbpyc pbpyc vss cparasitic c=2f
Xw_pbpyoc pbpyoc vss cparasitic c=2f
Xw_pbnxc pbnxc vss cparasitic c=2f
Xw_pbnxoc pbnxoc vss cparasitic c=2f
Xw_pbmac pbmac vss cparasitic c=2f
Xw_pbmaoc pbmaoc vss cparasitic c=2f
Xw_pbpbc pbpbc vss cparasitic c=2f
Xw_pbpboc pbpboc vss cparasitic c=2f
Xw_pbmbc pbmbc vss cparasitic c=2f
Xw_pbmboc pbmboc vss cparasitic c=2f
Xw_pbcp pbcp vss cparasitic c=2f
Xw_pbcn pbcn vss cparasitic c=2f
Xw_pbcps pbcps vss cparasitic c=2f
Xw_pbcns pbcns vss cparasitic c=2f
Xw_selh selh vss cparasitic c=2f
Xw_selhb selhb vss cparasitic c=2f
Xw_sel0b sel0b vss cparasitic c=2f
Xw_selm selm vss cparasitic c=2f
Xw_selmb selmb vss cparasitic c=2f
Xw_sell sell vss cparasitic c=2f
Xw_sellb sellb vss cparasitic c=2f
Xw_vctrl vctrl vss cparasitic c=5f

.ends cp
