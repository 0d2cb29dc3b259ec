* Oscillator buffer from the tank to the first divider cell and the output buffer

.subckt vco_buf vdd33 vss tankp tankn ibias divp divn bufp bufn

** bias mirror
XMbias ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 as=5.8p ad=2.9p ps=41.16u pd=20.58u  $ 5 uA/um, gm/ID 6.4, VGS 0.92 V
XMtail tail ibias vss vss sg13_hv_nmos w=200u l=1u ng=20 as=31.9p ad=29p ps=226.4u pd=205.8u  $ 1 mA, 10x the diode
XMbase basesink ibias vss vss sg13_hv_nmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u  $ 50 uA, half the diode
XQbase vbase vbase basesink vss npn13G2 Nx=1  $ diode, keeps the sink's VDS a VBE under the hv card's 3.0 V

** base bias
* The bases are AC-coupled and held 0.5 V below vdd33, so they track the supply. Fed from the
* tank's 2.4 V, the pair would see 1.7 V of VCE at 3.3 V and 1.9 V at 3.465 V, over vce_max.
XRbase vdd33 vbase vss rppd w=0.5u l=19u  $ 10 kohm, 0.5 V at 50 uA
XRbasep vbase basep vss rhigh w=0.5u l=14.5u  $ 40 kohm, 0.2% added tank loss, high-pass at 25 MHz
XRbasen vbase basen vss rhigh w=0.5u l=14.5u
XCinp tankp basep cap_cmim w=10u l=10u  $ 150 fF, 15x the base, so the tank sees 12 fF and 50 kohm a side
XCinn tankn basen cap_cmim w=10u l=10u

** input pair
* The divider cell has its own followers, so divp and divn are the collectors at CML level.
XQinp divn basep tail vss npn13G2 Nx=1  $ 0.5 mA a side, fT 250 GHz
XQinn divp basen tail vss npn13G2 Nx=1
XRlp vdd33 divp vss rppd w=2u l=1.96u  $ 290 ohm, 0.3 V swing at 1 mA
XRln vdd33 divn vss rppd w=2u l=1.96u

** output-buffer followers
XQbufp vdd33 divp bufp vss npn13G2 Nx=1  $ 0.4 mA slews 8 V/ns into 50 fF of predriver
XQbufn vdd33 divn bufn vss npn13G2 Nx=1
XMbufp bufp ibias vss vss sg13_hv_nmos w=80u l=1u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u  $ 0.4 mA, 4x the diode
XMbufn bufn ibias vss vss sg13_hv_nmos w=80u l=1u ng=8 as=14.5p ad=11.6p ps=102.9u pd=82.32u

** wire load
Xw_tankp tankp vss cparasitic c=3f
Xw_tankn tankn vss cparasitic c=3f
Xw_ibias ibias vss cparasitic c=5f
Xw_tail tail vss cparasitic c=3f
Xw_vbase vbase vss cparasitic c=3f
Xw_basesink basesink vss cparasitic c=1f
Xw_basep basep vss cparasitic c=2f
Xw_basen basen vss cparasitic c=2f
Xw_divp divp vss cparasitic c=5f
Xw_divn divn vss cparasitic c=5f
Xw_bufp bufp vss cparasitic c=5f
Xw_bufn bufn vss cparasitic c=5f

.ends vco_buf
