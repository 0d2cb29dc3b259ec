* div23_cml

.subckt div23_cml vdd33 vss clkp clkn modinp modinn p outp outn modoutp modoutn ibias stop

** bias mirror
XQbias ibias ibias ebias vss npn13G2 Nx=1                   $ 100 uA reference, 0.1 mA/unit in every mirror
XRbias ebias vss vss rppd w=1u l=3.62u                      $ 1 kohm, 0.1 V degeneration
XCbias ibias vss cap_cmim w=8u l=8u                         $ holds the mirror bases against clock kickback

** clock level shift
XQckp vdd33 clkp ckp vss npn13G2 Nx=1                       $ follower, 0.3 mA for 4.2 GHz into four clock pairs
XQckn vdd33 clkn ckn vss npn13G2 Nx=1                       $ follower, 0.3 mA for 4.2 GHz into four clock pairs
XRckp ckp sinkp vss rppd w=1u l=16.5u                       $ 4.3 kohm drops 1.3 V, so the sink stays below vce_max
XRckn ckn sinkn vss rppd w=1u l=16.5u                       $ 4.3 kohm drops 1.3 V, so the sink stays below vce_max
XQsinkp sinkp ibias esinkp vss npn13G2 Nx=3                 $ 0.3 mA
XQsinkn sinkn ibias esinkn vss npn13G2 Nx=3                 $ 0.3 mA
XResinkp esinkp vss vss rppd w=1u l=1.02u                   $ 333 ohm, Nx=3 copy of the reference
XResinkn esinkn vss vss rppd w=1u l=1.02u                   $ 333 ohm, Nx=3 copy of the reference

** gate reference
* The OR inputs are single-ended against vref, half a swing below vdd33.
XRref vdd33 vref vss rppd w=1u l=5.56u                      $ 1.5 kohm at 0.1 mA sets vref 0.15 V below vdd33
XCref vdd33 vref cap_cmim w=8u l=8u                         $ holds vref while the OR gates switch
* A divider, not a current sink, so that no transistor sees vdd33 while the bias starts.
XRrefdown vref vss vss rppd w=1u l=112.2u                   $ 31 kohm, 0.1 mA, the same film as the top so the ratio holds

** modulus bit level shift
* xp is the complement of p at gate level; the switch opens the mirror's emitter.
* Two cascodes on taps of vdd33 share the supply between three transistors, so that none
* of them passes vce_max while the switch is open and no current drops across a resistor.
XRx vdd33 xp vss rppd w=1u l=11.4u                          $ 3 kohm, 0.3 V low level at 0.1 mA
XRtap2 vdd33 tap2 vss rppd w=1u l=50.7u                     $ 14 kohm, tap2 at 0.79 vdd33
XRtap1 tap2 tap1 vss rppd w=1u l=72.5u                      $ 20 kohm, tap1 at 0.48 vdd33
XRtap0 tap1 vss vss rppd w=1u l=116u                        $ 32 kohm, 50 uA in the string
XQxtop xp tap2 cx1 vss npn13G2 Nx=1                         $ upper cascode
XQxmid cx1 tap1 cx vss npn13G2 Nx=1                         $ lower cascode
XQx cx ibias ex vss npn13G2 Nx=1                            $ 0.1 mA when p is high
XMx ex p sx vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 0.1 kohm on, small against 1 kohm
XRex sx vss vss rppd w=1u l=3.62u                           $ 1 kohm
XRkeepx ex vss vss rhigh w=0.5u l=33.5u                     $ 100 kohm holds the emitter while the switch is open

** prescaler latch A, transparent on clock low, d = nor(out, s)
XQatrack atrack ckn atail vss npn13G2 Nx=1                  $ 0.3 mA per latch, 0.3 V swing into 1 kohm
XQahold ahold ckp atail vss npn13G2 Nx=1                    $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQaout qa outp atrack vss npn13G2 Nx=1                      $ gate input, Nx=1 for the least load on the driving net
XQas qa sp atrack vss npn13G2 Nx=1                          $ gate input, Nx=1 for the least load on the driving net
XQaref qab vref atrack vss npn13G2 Nx=1                     $ reference side of the OR gate, Nx=1
XQah1 qab qa ahold vss npn13G2 Nx=1                         $ hold pair, Nx=1 for the least load on the outputs
XQah2 qa qab ahold vss npn13G2 Nx=1                         $ hold pair, Nx=1 for the least load on the outputs
XRadrop atail atailc vss rppd w=1u l=3.62u                  $ 1 kohm drops 0.3 V, so the tail stays below vce_max
XQatail atailc ibias aemit vss npn13G2 Nx=3                 $ 0.3 mA
XRaemit aemit vss vss rppd w=1u l=1.02u                     $ 333 ohm
XRqa vdd33 qa vss rppd w=1u l=3.62u                         $ 1 kohm, 0.3 V swing
XRqab vdd33 qab vss rppd w=1u l=3.62u                       $ 1 kohm, 0.3 V swing

** prescaler latch B, transparent on clock high
XQbtrack btrack ckp btail vss npn13G2 Nx=1                  $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQbhold bhold ckn btail vss npn13G2 Nx=1                    $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQbd1 outn qa btrack vss npn13G2 Nx=1                       $ gate input, Nx=1 for the least load on the driving net
XQbd2 outp qab btrack vss npn13G2 Nx=1                      $ gate input, Nx=1 for the least load on the driving net
XQbh1 outn outp bhold vss npn13G2 Nx=1                      $ hold pair, Nx=1 for the least load on the outputs
XQbh2 outp outn bhold vss npn13G2 Nx=1                      $ hold pair, Nx=1 for the least load on the outputs
XRbdrop btail btailc vss rppd w=1u l=3.62u                  $ 1 kohm drops 0.3 V, so the tail stays below vce_max
XQbtail btailc ibias bemit vss npn13G2 Nx=3                 $ 0.3 mA
XRbemit bemit vss vss rppd w=1u l=1.02u                     $ 333 ohm
XRoutp vdd33 outp vss rppd w=1u l=3.62u                     $ 1 kohm, 0.3 V swing
XRoutn vdd33 outn vss rppd w=1u l=3.62u                     $ 1 kohm, 0.3 V swing

** end-of-cycle latch, transparent on clock low, d = modin and out
XQmtrack mtrack ckn mtail vss npn13G2 Nx=1                  $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQmhold mhold ckp mtail vss npn13G2 Nx=1                    $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQmin modoutp modinn mtrack vss npn13G2 Nx=1                $ gate input, Nx=1 for the least load on the driving net
XQmout modoutp outn mtrack vss npn13G2 Nx=1                 $ gate input, Nx=1 for the least load on the driving net
XQmref modoutn vref mtrack vss npn13G2 Nx=1                 $ reference side of the OR gate, Nx=1
XQmh1 modoutn modoutp mhold vss npn13G2 Nx=1                $ hold pair, Nx=1 for the least load on the outputs
XQmh2 modoutp modoutn mhold vss npn13G2 Nx=1                $ hold pair, Nx=1 for the least load on the outputs
XRmdrop mtail mtailc vss rppd w=1u l=3.62u                  $ 1 kohm drops 0.3 V, so the tail stays below vce_max
XQmtail mtailc ibias memit vss npn13G2 Nx=3                 $ 0.3 mA
XRmemit memit vss vss rppd w=1u l=1.02u                     $ 333 ohm
XRmodoutp vdd33 modoutp vss rppd w=1u l=3.62u               $ 1 kohm, 0.3 V swing
XRmodoutn vdd33 modoutn vss rppd w=1u l=3.62u               $ 1 kohm, 0.3 V swing

** swallow latch, transparent on clock high, d = modout and p
XQstrack strack ckp stail vss npn13G2 Nx=1                  $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQshold shold ckn stail vss npn13G2 Nx=1                    $ clock pair, Nx=1 runs 0.3 mA near peak fT
XQsmod sp modoutn strack vss npn13G2 Nx=1                   $ gate input, Nx=1 for the least load on the driving net
XQsp sp xp strack vss npn13G2 Nx=1                          $ gate input, Nx=1 for the least load on the driving net
XQsref sn vref strack vss npn13G2 Nx=1                      $ reference side of the OR gate, Nx=1
XQsh1 sn sp shold vss npn13G2 Nx=1                          $ hold pair, Nx=1 for the least load on the outputs
XQsh2 sp sn shold vss npn13G2 Nx=1                          $ hold pair, Nx=1 for the least load on the outputs
XRsdrop stail stailc vss rppd w=1u l=3.62u                  $ 1 kohm drops 0.3 V, so the tail stays below vce_max
XQstail stailc ibias semit vss npn13G2 Nx=3                 $ 0.3 mA
XRsemit semit vss vss rppd w=1u l=1.02u                     $ 333 ohm
XRsp vdd33 sp vss rppd w=1u l=3.62u                         $ 1 kohm, 0.3 V swing
XRsn vdd33 sn vss rppd w=1u l=3.62u                         $ 1 kohm, 0.3 V swing

** stop
* While stop is high two sinks pull qab and modoutp down with twice a latch's current, so the
* cell rests with qa high and modout low whatever its clock does. Their cascodes sit on the
* modulus taps, so no transistor passes vce_max while the switch is open.
XQfatop qab tap2 fa1 vss npn13G2 Nx=1                       $ upper cascode
XQfamid fa1 tap1 fa0 vss npn13G2 Nx=1                       $ lower cascode
XQfa fa0 ibias efa vss npn13G2 Nx=6                         $ 0.6 mA, twice the latch tail
XRefa efa sf vss rppd w=2u l=1.02u                          $ 167 ohm, Nx=6 copy of the reference
XQfmtop modoutp tap2 fm1 vss npn13G2 Nx=1                   $ upper cascode
XQfmmid fm1 tap1 fm0 vss npn13G2 Nx=1                       $ lower cascode
XQfm fm0 ibias efm vss npn13G2 Nx=6                         $ 0.6 mA, twice the latch tail
XRefm efm sf vss rppd w=2u l=1.02u                          $ 167 ohm, Nx=6 copy of the reference
XMf sf stop vss vss sg13_lv_nmos w=16u l=0.13u as=4.64p ad=4.64p ps=32.58u pd=32.58u  $ about 15 ohm at 1.2 mA, small against 167 ohm
XRkeepf sf vss vss rhigh w=0.5u l=33.5u                     $ 100 kohm holds the emitters while the switch is open

** wire load
Xw_ckp ckp vss cparasitic c=5f
Xw_ckn ckn vss cparasitic c=5f
Xw_sinkp sinkp vss cparasitic c=1f
Xw_sinkn sinkn vss cparasitic c=1f
Xw_esinkp esinkp vss cparasitic c=1f
Xw_esinkn esinkn vss cparasitic c=1f
Xw_ibias ibias vss cparasitic c=5f
Xw_ebias ebias vss cparasitic c=1f
Xw_vref vref vss cparasitic c=5f
Xw_xp xp vss cparasitic c=2f
Xw_cx cx vss cparasitic c=1f
Xw_cx1 cx1 vss cparasitic c=1f
Xw_tap1 tap1 vss cparasitic c=2f
Xw_tap2 tap2 vss cparasitic c=2f
Xw_ex ex vss cparasitic c=1f
Xw_sx sx vss cparasitic c=1f
Xw_atrack atrack vss cparasitic c=2f
Xw_ahold ahold vss cparasitic c=2f
Xw_atail atail vss cparasitic c=2f
Xw_atailc atailc vss cparasitic c=1f
Xw_aemit aemit vss cparasitic c=1f
Xw_qa qa vss cparasitic c=3f
Xw_qab qab vss cparasitic c=3f
Xw_btrack btrack vss cparasitic c=2f
Xw_bhold bhold vss cparasitic c=2f
Xw_btail btail vss cparasitic c=2f
Xw_btailc btailc vss cparasitic c=1f
Xw_bemit bemit vss cparasitic c=1f
Xw_outp outp vss cparasitic c=4f
Xw_outn outn vss cparasitic c=4f
Xw_mtrack mtrack vss cparasitic c=2f
Xw_mhold mhold vss cparasitic c=2f
Xw_mtail mtail vss cparasitic c=2f
Xw_mtailc mtailc vss cparasitic c=1f
Xw_memit memit vss cparasitic c=1f
Xw_modoutp modoutp vss cparasitic c=4f
Xw_modoutn modoutn vss cparasitic c=4f
Xw_strack strack vss cparasitic c=2f
Xw_shold shold vss cparasitic c=2f
Xw_stail stail vss cparasitic c=2f
Xw_stailc stailc vss cparasitic c=1f
Xw_semit semit vss cparasitic c=1f
Xw_sp sp vss cparasitic c=3f
Xw_sn sn vss cparasitic c=3f
Xw_modinp modinp vss cparasitic c=2f
Xw_modinn modinn vss cparasitic c=2f
Xw_p p vss cparasitic c=2f
Xw_fa1 fa1 vss cparasitic c=1f
Xw_fa0 fa0 vss cparasitic c=1f
Xw_efa efa vss cparasitic c=1f
Xw_fm1 fm1 vss cparasitic c=1f
Xw_fm0 fm0 vss cparasitic c=1f
Xw_efm efm vss cparasitic c=1f
Xw_sf sf vss cparasitic c=2f
Xw_stop stop vss cparasitic c=3f
.ends div23_cml
