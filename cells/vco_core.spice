* Cross-coupled npn13G2 oscillator core on the regulated rail

.subckt vco_core vosc vss tankp tankn ibias

** switching pair
* Bases are AC-coupled and held near 2.0 V, so the emitters sit near 1.1 V and
* no collector sees more than 1.4 V of Vce at the peak of the 2.4 V tank swing.
XQp tankp basen emit vss npn13G2 Nx=4  $ 1.1 mA per unit emitter at the 4.3 mA tail, fT 290 GHz
XQn tankn basep emit vss npn13G2 Nx=4  $ same
XCp tankp basep cap_cmim w=20u l=20u  $ 0.6 pF, 10x the base's large-signal input
XCn tankn basen cap_cmim w=20u l=20u  $ same
XRbp basep vbase vss rppd w=0.5u l=7u  $ 3.7 kOhm, 3% of the tank's loss
XRbn basen vbase vss rppd w=0.5u l=7u  $ same

** base bias
XRtop vosc vbase vss rppd w=0.5u l=16u  $ 8.4 kOhm, 50 uA divider with the bottom leg
XRbot vbase vss vss rppd w=0.5u l=74u  $ 38 kOhm, vbase 1.93 V under base current
XCbase vbase vss cap_cmim w=20u l=20u  $ 0.6 pF, holds vbase against base current at 2f

** tail mirror
* Reference and tail run at the same emitter density with the same 0.37 V across their
* degeneration, so the 44 to 1 ratio rests on the resistors and not on a difference of VBE.
XQref ibias ibias refe vss npn13G2 Nx=1  $ 100 uA reference diode
XRref refe vss vss rppd w=0.5u l=7u  $ 3.7 kOhm, 0.37 V of degeneration
XQtail1 emit ibias taile vss npn13G2 Nx=10  $ tail of 44 unit emitters, 100 uA each
XQtail2 emit ibias taile vss npn13G2 Nx=10
XQtail3 emit ibias taile vss npn13G2 Nx=10
XQtail4 emit ibias taile vss npn13G2 Nx=10
XQtail5 emit ibias taile vss npn13G2 Nx=4
XRtail taile vss vss rppd w=3.95u l=1u  $ 84 Ohm, 0.37 V at the 4.4 mA tail
XCtail ibias vss cap_cmim w=14u l=14u  $ 0.3 pF, filters the mirror's noise

** wire load
Xw_basep basep vss cparasitic c=5f
Xw_basen basen vss cparasitic c=5f
Xw_vbase vbase vss cparasitic c=3f
Xw_emit emit vss cparasitic c=5f
Xw_refe refe vss cparasitic c=1f
Xw_taile taile vss cparasitic c=2f
Xw_ibias ibias vss cparasitic c=3f
Xw_tankp tankp vss cparasitic c=8f
Xw_tankn tankn vss cparasitic c=8f

.ends vco_core
