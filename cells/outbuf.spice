* CML clock driver into the converter's 100 ohm differential input

.subckt outbuf vdd33 vss inp inn ibias outp outn

** bias mirror
XMbias ibias ibias vss vss sg13_hv_nmos w=10u l=1u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u  $ 10 uA/um, gm/ID 4.6, VGS 1.06 V
XMpre pretail ibias vss vss sg13_hv_nmos w=100u l=1u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u  $ 1 mA, 10x the diode
XMout outtail ibias vss vss sg13_hv_nmos w=950u l=1u ng=190 as=139.2p ad=137.8p ps=1016u pd=1005u  $ 10 mA, 95x since its 2 V of VDS adds 5%

** predriver
XQprep pren inp pretail vss npn13G2 Nx=1  $ 1 mA, fT 305 GHz
XQpren prep inn pretail vss npn13G2 Nx=1
XRshift vdd33 pretop vss rppd w=4u l=5.8u  $ 400 ohm, drops 0.4 V to keep VCE of the predriver under 1.6 V and the output pair out of saturation
XRprep pretop prep vss rppd w=2u l=2.2u  $ 320 ohm, 0.32 V swing switches 10 mA fully
XRpren pretop pren vss rppd w=2u l=2.2u

** output pair
XQoutp outn prep outtail vss npn13G2 Nx=4  $ 2.5 mA per emitter, peak fT 349 GHz
XQoutn outp pren outtail vss npn13G2 Nx=4
XRtermp vdd33 outp vss rppd w=20u l=3.58u  $ 50 ohm back-termination, 7.5 mA peak is a third of the kit limit
XRtermn vdd33 outn vss rppd w=20u l=3.58u

** wire load
Xw_ibias ibias vss cparasitic c=5f
Xw_pretail pretail vss cparasitic c=5f
Xw_outtail outtail vss cparasitic c=10f
Xw_pretop pretop vss cparasitic c=3f
Xw_prep prep vss cparasitic c=8f
Xw_pren pren vss cparasitic c=8f
Xw_outp outp vss cparasitic c=20f
Xw_outn outn vss cparasitic c=20f

.ends outbuf
