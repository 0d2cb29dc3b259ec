* Reference delay line with a 10-bit binary capacitor load

.subckt dtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd

** reference buffer
XMbufn refb ref vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ drives the 20 um driver gate
XMbufp refb ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u

** loaded stage
XMdrvp load refb vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7 as=2.32p ad=2.32p ps=18.32u pd=18.32u  $ sets the ramp, about 2 mA, 450 ps over the full load at tt and 300 ps at fast
XMdrvn load refb vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ resets the load before the code changes

** binary capacitor load
XC0 load bot0 cap_cmim w=1.14u l=1.14u  $ minimum MIM, 2.1 fF unit
XMsw0 bot0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ 0.3 um a unit keeps R*C at 10 ps for every bit
XC1 load bot1 cap_cmim w=1.14u l=1.14u m=2
XMsw1 bot1 code1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
XC2 load bot2 cap_cmim w=1.14u l=1.14u m=4
XMsw2 bot2 code2 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u
XC3 load bot3 cap_cmim w=1.14u l=1.14u m=8
XMsw3 bot3 code3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.348p ps=5.96u pd=2.98u
XC4 load bot4 cap_cmim w=1.14u l=1.14u m=16
XMsw4 bot4 code4 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.044p ad=0.696p ps=8.94u pd=5.96u
XC5 load bot5 cap_cmim w=1.14u l=1.14u m=32
XMsw5 bot5 code5 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8 as=1.74p ad=1.392p ps=14.9u pd=11.92u
XC6 load bot6 cap_cmim w=1.14u l=1.14u m=64
XMsw6 bot6 code6 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=16 as=3.132p ad=2.784p ps=26.82u pd=23.84u
XC7 load bot7 cap_cmim w=1.14u l=1.14u m=128
XMsw7 bot7 code7 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=32 as=5.916p ad=5.568p ps=50.66u pd=47.68u
XC8 load bot8 cap_cmim w=1.14u l=1.14u m=256
XMsw8 bot8 code8 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=64 as=11.48p ad=11.14p ps=98.34u pd=95.36u
XC9 load bot9 cap_cmim w=1.14u l=1.14u m=512
XMsw9 bot9 code9 vss vss sg13_lv_nmos w=153.6u l=0.13u ng=128 as=22.62p ad=22.27p ps=193.7u pd=190.7u

** output restore
XMresn loadb load vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ threshold near 0.5 V, where the driver is still a current source
XMresp loadb load vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ fast against the slowest ramp, so its delay stays linear in the load
XMoutn refd loadb vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
XMoutp refd loadb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ sharp rising edge into the flip-flop clock

** wire load
Xw_refb refb vss cparasitic c=2f
Xw_load load vss cparasitic c=20f
Xw_loadb loadb vss cparasitic c=2f
Xw_refd refd vss cparasitic c=2f
Xw_bot0 bot0 vss cparasitic c=0.1f
Xw_bot1 bot1 vss cparasitic c=0.2f
Xw_bot2 bot2 vss cparasitic c=0.4f
Xw_bot3 bot3 vss cparasitic c=0.8f
Xw_bot4 bot4 vss cparasitic c=1.6f
Xw_bot5 bot5 vss cparasitic c=3.2f
Xw_bot6 bot6 vss cparasitic c=6.4f
Xw_bot7 bot7 vss cparasitic c=12.8f
Xw_bot8 bot8 vss cparasitic c=25.6f
Xw_bot9 bot9 vss cparasitic c=51.2f

.ends dtc
