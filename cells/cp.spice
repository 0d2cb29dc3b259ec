* Current-steering charge pump with replica matching and preset

.subckt cp vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre ib_cp vctrl

** bias
XMbin ib_cp ib_cp vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 25 uA at 0.63 V, inside the 0.5 V compliance of the bias block
XMbmir vbp ib_cp vss vss sg13_lv_nmos w=1u l=1u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMbp vbp vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ pump unit as diode, gm/ID 12

** control decode
* Preset turns every source and sink off, so the pump cannot fight the preset buffer.
Xpinv presetb preset vdd vss sg13g2_inv_1
Xen0 en0 preset icp0 vdd vss sg13g2_nor2b_1
Xenb0 enb0 en0 vdd vss sg13g2_inv_1
Xen1 en1 preset icp1 vdd vss sg13g2_nor2b_1
Xenb1 enb1 en1 vdd vss sg13g2_inv_1
Xen2 en2 preset icp2 vdd vss sg13g2_nor2b_1
Xenb2 enb2 en2 vdd vss sg13g2_inv_1
Xen3 en3 preset icp3 vdd vss sg13g2_nor2b_1
Xenb3 enb3 en3 vdd vss sg13g2_inv_1
Xen4 en4 preset icp4 vdd vss sg13g2_nor2b_1
Xenb4 enb4 en4 vdd vss sg13g2_inv_1

** switched sources and sinks
XMsrc0 src gp0 vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ 25 uA unit, gm/ID 12, 0.15 V of Vds leaves room for the switch
XMgp0n vbp en0 gp0 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgp0p vbp enb0 gp0 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgpoff0 gp0 en0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsnk0 snk gn0 vss vss sg13_lv_nmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 25 uA unit, gm/ID 12
XMgn0n vbn en0 gn0 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgn0p vbn enb0 gn0 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgnoff0 gn0 enb0 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsrc1 src gp1 vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u  $ 50 uA
XMgp1n vbp en1 gp1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgp1p vbp enb1 gp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgpoff1 gp1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsnk1 snk gn1 vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XMgn1n vbn en1 gn1 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgn1p vbn enb1 gn1 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgnoff1 gn1 enb1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsrc2 src gp2 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=16 as=7.83p ad=6.96p ps=59.22u pd=52.64u  $ 100 uA
XMgp2n vbp en2 gp2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgp2p vbp enb2 gp2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgpoff2 gp2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsnk2 snk gn2 vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
XMgn2n vbn en2 gn2 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgn2p vbn enb2 gn2 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgnoff2 gn2 enb2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsrc3 src gp3 vdd vdd sg13_lv_pmos w=96u l=0.5u ng=32 as=14.79p ad=13.92p ps=111.9u pd=105.3u  $ 200 uA
XMgp3n vbp en3 gp3 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgp3p vbp enb3 gp3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgpoff3 gp3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsnk3 snk gn3 vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
XMgn3n vbn en3 gn3 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgn3p vbn enb3 gn3 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgnoff3 gn3 enb3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsrc4 src gp4 vdd vdd sg13_lv_pmos w=192u l=0.5u ng=64 as=28.71p ad=27.84p ps=217.1u pd=210.6u  $ 400 uA
XMgp4n vbp en4 gp4 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgp4p vbp enb4 gp4 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgpoff4 gp4 en4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMsnk4 snk gn4 vss vss sg13_lv_nmos w=64u l=0.5u ng=16 as=10.44p ad=9.28p ps=77.22u pd=68.64u
XMgn4n vbn en4 gn4 vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMgn4p vbn enb4 gn4 vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMgnoff4 gn4 enb4 vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

** steering switches
XMupsw src upb vctrl vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u  $ minimum length for the least channel charge
XMupdump src up dump vdd sg13_lv_pmos w=20u l=0.13u ng=10 as=3.48p ad=2.9p ps=27.48u pd=22.9u
XMdnsw snk dn vctrl vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.74p ad=1.74p ps=13.74u pd=13.74u  $ minimum length for the least channel charge
XMdndump snk dnb dump vss sg13_lv_nmos w=10u l=0.13u ng=5 as=1.74p ad=1.74p ps=13.74u pd=13.74u

** replica branch
XMrsrc rsrc vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=8 as=4.35p ad=3.48p ps=32.9u pd=26.32u  $ two units
XMrupsw rsrc vss vrep vdd sg13_lv_pmos w=2.5u l=0.13u as=0.725p ad=0.725p ps=5.58u pd=5.58u  $ switch scaled to two of 16 units
XMrdnsw rsnk vdd vrep vss sg13_lv_nmos w=1.25u l=0.13u as=0.3625p ad=0.3625p ps=3.08u pd=3.08u
XMrsnk rsnk vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XRz vbn vbnz vss rppd w=1u l=6u  $ 1.6 kohm nulls the right-half-plane zero
XCc vbnz vrep cap_cmim w=25.8u l=25.8u  $ 1 pF Miller capacitor across the replica sink

** replica amplifier
XMrant ratn ib_cp vss vss sg13_lv_nmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ 10 uA tail, a copy of the bias diode
XMran1 rana vrep ratn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ weak inversion, works from 0.5 V of input
XMran2 ranb vctrl ratn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XMrapa rana rana vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapb ranb ranb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapao vbn rana vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapbo rax ranb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMranx rax rax vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMranxo vbn rax vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMraqt ratp vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=2 as=1.392p ad=0.696p ps=10.76u pd=5.38u  $ 10 uA tail, a copy of the pump unit
XMraq1 raqa vrep ratp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ weak inversion, works up to 0.6 V of input
XMraq2 raqb vctrl ratp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMrama raqa raqa vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMramb raqb raqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMramao vbn raqa vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrambo ray raqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMrapy ray ray vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMrapyo vbn ray vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u

** dump buffer input
XMselctrln vctrl presetb dsel vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMselctrlp vctrl preset dsel vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMselpren vpre preset dsel vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMselprep vpre presetb dsel vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
** dump buffer
XMdbnt dbtn ib_cp vss vss sg13_lv_nmos w=0.4u l=1u as=0.116p ad=0.116p ps=1.38u pd=1.38u  $ 10 uA tail, a copy of the bias diode
XMdbntb dbtnb ib_cp vss vss sg13_lv_nmos w=1.6u l=1u ng=4 as=0.348p ad=0.232p ps=4.14u pd=2.76u  $ 40 uA more while preset drives C1 through R1
XMdbntsw dbtn preset dbtnb vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdbqtb dbtpb vbp vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=8 as=3.48p ad=2.784p ps=26.9u pd=21.52u
XMdbqtsw dbtp presetb dbtpb vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdbn1 dbna dsel dbtn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ weak inversion, works from 0.5 V of input
XMdbn2 dbnb dump dbtn vss sg13_lv_nmos w=10u l=0.5u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u
XMdbpa dbna dbna vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdbpb dbnb dbnb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdbpao dump dbna vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ output mirror x4
XMdbpbo dbx dbnb vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdbnx dbx dbx vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdbnxo dump dbx vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u
XMdbqt dbtp vbp vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=2 as=1.392p ad=0.696p ps=10.76u pd=5.38u  $ 10 uA tail, a copy of the pump unit
XMdbq1 dbqa dsel dbtp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u  $ weak inversion, works up to 0.6 V of input
XMdbq2 dbqb dump dbtp vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XMdbma dbqa dbqa vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdbmb dbqb dbqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdbmao dump dbqa vss vss sg13_lv_nmos w=4u l=0.5u ng=4 as=0.87p ad=0.58p ps=7.74u pd=5.16u
XMdbmbo dby dbqb vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMdbpy dby dby vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMdbpyo dump dby vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XCdump dump vss cap_cmim w=25.8u l=25.8u  $ 1 pF holds dump while one side steers

** preset switch
XMpren dump preset vctrl vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u  $ 250 ohm, 2 mV at the 8 uA that C1 draws through R1
XMprep dump presetb vctrl vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u

** wire load
Xw_vbp vbp vss cparasitic c=2f
Xw_vbn vbn vss cparasitic c=2f
Xw_vbnz vbnz vss cparasitic c=2f
Xw_presetb presetb vss cparasitic c=2f
Xw_src src vss cparasitic c=2f
Xw_snk snk vss cparasitic c=2f
Xw_dump dump vss cparasitic c=2f
Xw_rsrc rsrc vss cparasitic c=2f
Xw_rsnk rsnk vss cparasitic c=2f
Xw_vrep vrep vss cparasitic c=2f
Xw_dsel dsel vss cparasitic c=2f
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
Xw_gp0 gp0 vss cparasitic c=2f
Xw_gp1 gp1 vss cparasitic c=2f
Xw_gp2 gp2 vss cparasitic c=2f
Xw_gp3 gp3 vss cparasitic c=2f
Xw_gp4 gp4 vss cparasitic c=2f
Xw_gn0 gn0 vss cparasitic c=2f
Xw_gn1 gn1 vss cparasitic c=2f
Xw_gn2 gn2 vss cparasitic c=2f
Xw_gn3 gn3 vss cparasitic c=2f
Xw_gn4 gn4 vss cparasitic c=2f
Xw_ratn ratn vss cparasitic c=2f
Xw_rana rana vss cparasitic c=2f
Xw_ranb ranb vss cparasitic c=2f
Xw_rax rax vss cparasitic c=2f
Xw_ratp ratp vss cparasitic c=2f
Xw_raqa raqa vss cparasitic c=2f
Xw_raqb raqb vss cparasitic c=2f
Xw_ray ray vss cparasitic c=2f
Xw_dbtn dbtn vss cparasitic c=2f
Xw_dbna dbna vss cparasitic c=2f
Xw_dbnb dbnb vss cparasitic c=2f
Xw_dbx dbx vss cparasitic c=2f
Xw_dbtp dbtp vss cparasitic c=2f
Xw_dbqa dbqa vss cparasitic c=2f
Xw_dbqb dbqb vss cparasitic c=2f
Xw_dby dby vss cparasitic c=2f
Xw_dbtnb dbtnb vss cparasitic c=2f
Xw_dbtpb dbtpb vss cparasitic c=2f
Xw_vctrl vctrl vss cparasitic c=5f

.ends cp
