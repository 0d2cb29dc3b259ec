* Reference delay line with a 10-bit binary capacitor load

.subckt dtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd

** reference buffer
XMref1n ref1 ref vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref1p ref1 ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XMref2n ref2 ref1 vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
XMref2p ref2 ref1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u
XMrefbn refb ref2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u  $ refb must stay stiff while the driver's gate takes the ramp's Miller current
XMrefbp refb ref2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

** ramp driver and reset
XRdrv vdd drvs vss rppd w=8u l=4.6u  $ 150 ohm source degeneration, narrows the range's spread over corners from 2.7 to 2.0
XMdrvp load refb drvs vdd sg13_lv_pmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u  $ ramp current, range 306 ps at fast and 613 ps at slow
XMrst load refb vss vss sg13_lv_nmos w=56u l=0.13u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u  $ load to 1 mV about 1 ns after the falling edge at slow, half the low phase

** pedestal
* The restore inverter's delay grows with the square root of the ramp time, so the
* load is kept within a ratio of about 1.6 from code 0 to full scale, which holds
* that curvature under 0.2% of the range.
XCped load vss cap_cmim w=40u l=40u  $ 2.4 pF

** code latch
* The latches open a delay after the falling reference edge, once the reset has
* settled, and close the same delay after the rising edge. The code is launched on
* the falling edge, so it is steady while they are open.
Xdly0 lat0 ref1 vdd vss sg13g2_dlygate4sd3_1
Xdly1 lat1 lat0 vdd vss sg13g2_dlygate4sd3_1
Xdly2 lat2 lat1 vdd vss sg13g2_dlygate4sd3_1
Xdly3 lat lat2 vdd vss sg13g2_dlygate4sd3_1  $ 1.1 ns at fast, 2.2 ns at slow
Xlatch0 q0 code0 lat vdd vss sg13g2_dlhq_1
Xlatch1 q1 code1 lat vdd vss sg13g2_dlhq_1
Xlatch2 q2 code2 lat vdd vss sg13g2_dlhq_1
Xlatch3 q3 code3 lat vdd vss sg13g2_dlhq_1
Xlatch4 q4 code4 lat vdd vss sg13g2_dlhq_1
Xlatch5 q5 code5 lat vdd vss sg13g2_dlhq_1
Xlatch6 q6 code6 lat vdd vss sg13g2_dlhq_1
Xlatch7 q7 code7 lat vdd vss sg13g2_dlhq_1
Xlatch8 q8 code8 lat vdd vss sg13g2_dlhq_1
Xlatch9 q9 code9 lat vdd vss sg13g2_dlhq_1

** bit drivers
Xsel0 sel0 q0 vdd vss sg13g2_buf_1
Xselb0 selb0 q0 vdd vss sg13g2_inv_1
Xsel1 sel1 q1 vdd vss sg13g2_buf_1
Xselb1 selb1 q1 vdd vss sg13g2_inv_1
Xsel2 sel2 q2 vdd vss sg13g2_buf_1
Xselb2 selb2 q2 vdd vss sg13g2_inv_1
Xsel3 sel3 q3 vdd vss sg13g2_buf_1
Xselb3 selb3 q3 vdd vss sg13g2_inv_1
Xsel4 sel4 q4 vdd vss sg13g2_buf_1
Xselb4 selb4 q4 vdd vss sg13g2_inv_1
Xsel5 sel5 q5 vdd vss sg13g2_buf_1
Xselb5 selb5 q5 vdd vss sg13g2_inv_1
Xsel6 sel6 q6 vdd vss sg13g2_buf_2
Xselb6 selb6 q6 vdd vss sg13g2_inv_2
Xsel7 sel7 q7 vdd vss sg13g2_buf_4
Xselb7 selb7 q7 vdd vss sg13g2_inv_4
Xsel8 sel8 q8 vdd vss sg13g2_buf_8
Xselb8 selb8 q8 vdd vss sg13g2_inv_8
Xsel9 sel9 q9 vdd vss sg13g2_buf_16
Xselb9 selb9 q9 vdd vss sg13g2_inv_16

** binary capacitor load
* A selected unit's bottom plate is held at vss, and an idle unit's is tied to the
* load through a transmission gate, so every bottom plate has a DC path in both
* states and starts each ramp at the load's reset level.
XC0 load bot0 cap_cmim w=1.14u l=1.14u  $ minimum MIM, 2.1 fF unit
XMsw0 bot0 sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 0.3 um a unit, R*C about 5 ps at tt in every bit
XMtn0 load selb0 bot0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum gate a unit, an idle plate only follows the load
XMtp0 load sel0 bot0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XC1 load bot1 cap_cmim w=1.14u l=1.14u m=2
XMsw1 bot1 sel1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
XMtn1 load selb1 bot1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XMtp1 load sel1 bot1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.057p ps=1.96u pd=1.06u
XC2 load bot2 cap_cmim w=1.14u l=1.14u m=4
XMsw2 bot2 sel2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
XMtn2 load selb2 bot2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XMtp2 load sel2 bot2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.159p ad=0.114p ps=3.02u pd=2.12u
XC3 load bot3 cap_cmim w=1.14u l=1.14u m=8
XMsw3 bot3 sel3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
XMtn3 load selb3 bot3 vss sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XMtp3 load sel3 bot3 vdd sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.273p ad=0.228p ps=5.14u pd=4.24u
XC4 load bot4 cap_cmim w=1.14u l=1.14u m=16
XMsw4 bot4 sel4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
XMtn4 load selb4 bot4 vss sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XMtp4 load sel4 bot4 vdd sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.501p ad=0.456p ps=9.38u pd=8.48u
XC5 load bot5 cap_cmim w=1.14u l=1.14u m=32
XMsw5 bot5 sel5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
XMtn5 load selb5 bot5 vss sg13_lv_nmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XMtp5 load sel5 bot5 vdd sg13_lv_pmos w=4.8u l=0.13u ng=32 as=0.957p ad=0.912p ps=17.86u pd=16.96u
XC6 load bot6 cap_cmim w=1.14u l=1.14u m=64
XMsw6 bot6 sel6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=64 as=3.738p ad=3.648p ps=44.72u pd=43.52u
XMtn6 load selb6 bot6 vss sg13_lv_nmos w=9.6u l=0.13u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XMtp6 load sel6 bot6 vdd sg13_lv_pmos w=9.6u l=0.13u ng=64 as=1.869p ad=1.824p ps=34.82u pd=33.92u
XC7 load bot7 cap_cmim w=1.14u l=1.14u m=128
XMsw7 bot7 sel7 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=128 as=7.386p ad=7.296p ps=88.24u pd=87.04u
XMtn7 load selb7 bot7 vss sg13_lv_nmos w=19.2u l=0.13u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u
XMtp7 load sel7 bot7 vdd sg13_lv_pmos w=19.2u l=0.13u ng=128 as=3.693p ad=3.648p ps=68.74u pd=67.84u
XC8 load bot8 cap_cmim w=1.14u l=1.14u m=256
XMsw8 bot8 sel8 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=256 as=14.68p ad=14.59p ps=175.3u pd=174.1u
XMtn8 load selb8 bot8 vss sg13_lv_nmos w=38.4u l=0.13u ng=256 as=7.341p ad=7.296p ps=136.6u pd=135.7u
XMtp8 load sel8 bot8 vdd sg13_lv_pmos w=38.4u l=0.13u ng=256 as=7.341p ad=7.296p ps=136.6u pd=135.7u
XC9 load bot9 cap_cmim w=1.14u l=1.14u m=512
XMsw9 bot9 sel9 vss vss sg13_lv_nmos w=153.6u l=0.13u ng=512 as=29.27p ad=29.18p ps=349.4u pd=348.2u
XMtn9 load selb9 bot9 vss sg13_lv_nmos w=76.8u l=0.13u ng=512 as=14.64p ad=14.59p ps=272.3u pd=271.4u
XMtp9 load sel9 bot9 vdd sg13_lv_pmos w=76.8u l=0.13u ng=512 as=14.64p ad=14.59p ps=272.3u pd=271.4u

** output restore
XMresn loadb load vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u  $ wide, so its own node is fast against the slowest ramp at slow and cold
XMresp loadb load vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XMholdn loadb trip vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ weak feedback, makes the trip regenerative
XMholdp loadb trip vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMoutn trip loadb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMoutp trip loadb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ sharp rising edge into the output buffer

** output buffer
* The detector's flip-flops trip on their clock's edge and not at its midpoint, so refd is
* driven by the same buf_4 as div, and a phase error read at the midpoints is the one the
* detector sees at every corner.
Xoutbuf refd trip vdd vss sg13g2_buf_4

** wire load
Xw_ref1 ref1 vss cparasitic c=2f
Xw_ref2 ref2 vss cparasitic c=3f
Xw_refb refb vss cparasitic c=5f
Xw_drvs drvs vss cparasitic c=5f
Xw_load load vss cparasitic c=20f
Xw_loadb loadb vss cparasitic c=2f
Xw_trip trip vss cparasitic c=1f
Xw_refd refd vss cparasitic c=2f
Xw_lat lat vss cparasitic c=10f
Xw_lat0 lat0 vss cparasitic c=1f
Xw_lat1 lat1 vss cparasitic c=1f
Xw_lat2 lat2 vss cparasitic c=1f
Xw_q0 q0 vss cparasitic c=1f
Xw_q1 q1 vss cparasitic c=1f
Xw_q2 q2 vss cparasitic c=1f
Xw_q3 q3 vss cparasitic c=1f
Xw_q4 q4 vss cparasitic c=1f
Xw_q5 q5 vss cparasitic c=1f
Xw_q6 q6 vss cparasitic c=1f
Xw_q7 q7 vss cparasitic c=1f
Xw_q8 q8 vss cparasitic c=1f
Xw_q9 q9 vss cparasitic c=1f
Xw_bot0 bot0 vss cparasitic c=0.1f
Xw_sel0 sel0 vss cparasitic c=0.7f
Xw_selb0 selb0 vss cparasitic c=0.7f
Xw_bot1 bot1 vss cparasitic c=0.2f
Xw_sel1 sel1 vss cparasitic c=0.9f
Xw_selb1 selb1 vss cparasitic c=0.9f
Xw_bot2 bot2 vss cparasitic c=0.4f
Xw_sel2 sel2 vss cparasitic c=1.3f
Xw_selb2 selb2 vss cparasitic c=1.3f
Xw_bot3 bot3 vss cparasitic c=0.8f
Xw_sel3 sel3 vss cparasitic c=2.1f
Xw_selb3 selb3 vss cparasitic c=2.1f
Xw_bot4 bot4 vss cparasitic c=1.6f
Xw_sel4 sel4 vss cparasitic c=3.7f
Xw_selb4 selb4 vss cparasitic c=3.7f
Xw_bot5 bot5 vss cparasitic c=3.2f
Xw_sel5 sel5 vss cparasitic c=6.9f
Xw_selb5 selb5 vss cparasitic c=6.9f
Xw_bot6 bot6 vss cparasitic c=6.4f
Xw_sel6 sel6 vss cparasitic c=13.3f
Xw_selb6 selb6 vss cparasitic c=13.3f
Xw_bot7 bot7 vss cparasitic c=12.8f
Xw_sel7 sel7 vss cparasitic c=26.1f
Xw_selb7 selb7 vss cparasitic c=26.1f
Xw_bot8 bot8 vss cparasitic c=25.6f
Xw_sel8 sel8 vss cparasitic c=51.7f
Xw_selb8 selb8 vss cparasitic c=51.7f
Xw_bot9 bot9 vss cparasitic c=51.2f
Xw_sel9 sel9 vss cparasitic c=102.9f
Xw_selb9 selb9 vss cparasitic c=102.9f

.ends dtc
