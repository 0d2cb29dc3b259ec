* ldo: vdd33 to the 2.4 V oscillator rail
.subckt ldo vdd33 vss vref vosc

** reference current
XMr1 pr vref sr vss sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ follower
XRr sr vss vss rppd w=1u l=130u  $ 34k, 9 uA from vref
XMr2 pr pr vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMr3 nr pr vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMn0 nr nr vss vss sg13_hv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ unit current
XMr4 nc pr vdd33 vdd33 sg13_hv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
XMn1 nc nc nc2 vss sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ two VGS, 2.3 V for the cascodes
XMn2 nc2 nc2 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCnc nc vss cap_cmim w=37u l=37u  $ 2 pF

** slow loop
* Integrator that trims the fast pair's reference, so the output holds 2 x vref at DC.
XMst ts nr vss vss sg13_hv_nmos w=0.8u l=1u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u  $ 2.4 uA tail
XMs1 pm vref ts vss sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ weak inversion, long L for gain
XMs2 vset fb ts vss sg13_hv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
XMs3 pm pm vdd33 vdd33 sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMs4 vset pm vdd33 vdd33 sg13_hv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XCset vset vss cap_cmim w=58u l=58u  $ 5 pF

** fast loop
* The pair steers current into a diode that the pass device mirrors 20 to 1. The gate then
* rides on vdd33, so supply ripple only reaches the output through the pass device's gds.
XRtf nr nf vss rppd w=0.5u l=390u  $ 200k, with XCtf keeps supply ripple off the tail
XCtf nf vss cap_cmim w=58u l=58u  $ 5 pF, 160 kHz
XMtf tf nf vss vss sg13_hv_nmos w=172u l=1u ng=43 as=25.52p ad=25.52p ps=188.8u pd=188.8u  $ 380 uA tail, 43 units
XMf1 d1 fb tf vss sg13_hv_nmos w=160u l=0.45u ng=8 as=29p ad=23.2p ps=202.9u pd=162.3u  $ gm/ID 15 at 230 uA
XMf2 d2 vset tf vss sg13_hv_nmos w=160u l=0.45u ng=8 as=29p ad=23.2p ps=202.9u pd=162.3u
* Cascodes keep gx, which rides on vdd33, off the pair's drains.
XMk1 vdd33 nc d1 vss sg13_hv_nmos w=160u l=0.45u ng=8 as=29p ad=23.2p ps=202.9u pd=162.3u
XMk2 gx nc d2 vss sg13_hv_nmos w=160u l=0.45u ng=8 as=29p ad=23.2p ps=202.9u pd=162.3u
XMd gx gx vdd33 vdd33 sg13_hv_pmos w=200u l=0.4u ng=10 as=34.8p ad=29p ps=243.5u pd=202.9u  $ 1/20 of XMp

** pass device and output
* The cascode is biased from vdd33 too, so both gates ride on the ripple.
XMp mid gx vdd33 vdd33 sg13_hv_pmos w=4000u l=0.4u ng=200 as=585.8p ad=580p ps=4099u pd=4058u  $ gm/ID 10 at 4.3 mA, VSD 0.3
XMc vosc gc mid vdd33 sg13_hv_pmos w=4000u l=0.4u ng=200 as=585.8p ad=580p ps=4099u pd=4058u  $ cascode, 9 uS left at the output
XMcb gc gc vdd33 vdd33 sg13_hv_pmos w=15u l=1.6u ng=1 as=4.35p ad=4.35p ps=30.58u pd=30.58u  $ VSG 1.2 V at 40 uA, 0.33 V above XMc's
XMcn gc nr vss vss sg13_hv_nmos w=16u l=1u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u  $ 40 uA
XCgc gc vdd33 cap_cmim w=58u l=58u  $ 5 pF
XRd1 vosc fb vss rppd w=1u l=232u  $ 60k, 20 uA divider
XRd2 fb vss vss rppd w=1u l=232u
XCff vosc fb cap_cmim w=26u l=26u  $ 1 pF, full feedback above 2.6 MHz
XCo1 vosc vss cap_cmim w=258u l=258u  $ 100 pF decoupling
XCo2 vosc vss cap_cmim w=258u l=258u  $ 100 pF more for phase margin at 5 mA

** wire loads
Xw_pr pr vss cparasitic c=2f
Xw_sr sr vss cparasitic c=2f
Xw_nr nr vss cparasitic c=5f
Xw_ts ts vss cparasitic c=2f
Xw_pm pm vss cparasitic c=2f
Xw_vset vset vss cparasitic c=2f
Xw_tf tf vss cparasitic c=5f
Xw_gx gx vss cparasitic c=20f
Xw_gc gc vss cparasitic c=5f
Xw_mid mid vss cparasitic c=20f
Xw_nf nf vss cparasitic c=2f
Xw_nc nc vss cparasitic c=2f
Xw_nc2 nc2 vss cparasitic c=2f
Xw_d1 d1 vss cparasitic c=5f
Xw_d2 d2 vss cparasitic c=5f
Xw_fb fb vss cparasitic c=5f
Xw_vosc vosc vss cparasitic c=20f
.ends ldo
