* cml2cmos

.subckt cml2cmos vdd33 vdd vss inp inn ckp ckn clkout modin modoutp modoutn ibias stop

** bias mirror
XQbias ibias ibias ebias vss npn13G2 Nx=1                   $ 100 uA reference
XRbias ebias vss vss rppd w=1u l=3.62u                      $ 1 kohm, 0.1 V degeneration
XCbias ibias vss cap_cmim w=8u l=8u                         $ holds the mirror bases

** input followers
* One VBE of shift keeps the pair's collectors within vce_max, on the idle side too, where
* the collector rises to about 0.5 V below vdd33.
XQfp vdd33 inp followp vss npn13G2 Nx=1                     $ 50 uA
XQfn vdd33 inn follown vss npn13G2 Nx=1                     $ 50 uA
XRdropfp followp sinkp vss rhigh w=1u l=17.5u               $ 26 kohm drops 1.3 V, so the sink stays below vce_max
XRdropfn follown sinkn vss rhigh w=1u l=17.5u               $ 26 kohm drops 1.3 V, so the sink stays below vce_max
XQsinkp sinkp ibias esinkp vss npn13G2 Nx=1                 $ 50 uA
XQsinkn sinkn ibias esinkn vss npn13G2 Nx=1                 $ 50 uA
XResinkp esinkp vss vss rppd w=1u l=8.91u                   $ 2.36 kohm halves the reference current
XResinkn esinkn vss vss rppd w=1u l=8.91u                   $ 2.36 kohm halves the reference current

** input pair
XQpairp dump followp pairtail vss npn13G2 Nx=1               $ 0.1 mA, fully steered by 0.3 V
XQpairn sense follown pairtail vss npn13G2 Nx=1              $ matches the other side
XRdroptail pairtail tailc vss rppd w=1u l=14.5u              $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQtail tailc ibias etail vss npn13G2 Nx=1                   $ 0.1 mA
XRetail etail vss vss rppd w=1u l=3.62u                     $ 1 kohm
XMdump dump dump vdd33 vdd33 sg13_hv_pmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u   $ same drop as the sense side
XMsense sense sense vdd33 vdd33 sg13_hv_pmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u $ wide for a small drop above the pair
XMcopy foldtop sense vdd33 vdd33 sg13_hv_pmos w=10u l=0.45u as=2.9p ad=2.9p ps=20.58u pd=20.58u  $ 1:1, pole near 4 GHz
* The diode takes a VBE off the copy's drain, which would see 3.03 V at the fast corner
* against the hv card's 3.0 V.
XQfoldtop foldtop foldtop fold vss npn13G2 Nx=1               $ diode, 0.1 mA

** fold into the 1.2 V domain
* When inn is high the copy pulls y down with 0.1 mA against a 50 uA pull-up, so y follows inp.
XMfold fold fold vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ 1:1 mirror, 0.1 mA
XMdown y fold vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ 1:1 copy pulls y down with 0.1 mA
XQpbias pbias ibias epbias vss npn13G2 Nx=1                 $ 50 uA
XRepbias epbias vss vss rppd w=1u l=8.91u                   $ 2.36 kohm
XMpbias pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ 50 uA reference for the pull-up
XMup y pbias vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u          $ 50 uA, half the pull-down

** clock output
XMi1n yb y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u    $ small input load on y
XMi1p yb y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ twice the nmos width for a centred threshold
XMi2n clkout yb vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ drives eight latch clock pins, 25 fF
XMi2p clkout yb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ twice the nmos width for a centred threshold

** modulus return
XMrn modinb modin vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ unit inverter for the complement of modin
XMrp modinb modin vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ twice the nmos width
XRloadn vdd33 retn vss rppd w=1u l=11.4u                    $ 3 kohm, 0.3 V swing at 0.1 mA
XRloadp vdd33 retp vss rppd w=1u l=11.4u                    $ 3 kohm, 0.3 V swing at 0.1 mA
* Two cascodes on taps of vdd33 share the supply between three transistors, so that none
* of them passes vce_max on the side whose switch is open.
XRtap2 vdd33 tap2 vss rppd w=1u l=50.7u                     $ 14 kohm, tap2 at 0.79 vdd33
XRtap1 tap2 tap1 vss rppd w=1u l=72.5u                      $ 20 kohm, tap1 at 0.48 vdd33
XRtap0 tap1 vss vss rppd w=1u l=116u                        $ 32 kohm, 50 uA in the string
XQtopn retn tap2 cmodn1 vss npn13G2 Nx=1                    $ upper cascode
XQtopp retp tap2 cmodp1 vss npn13G2 Nx=1                    $ upper cascode
XQmidn cmodn1 tap1 cmodn vss npn13G2 Nx=1                   $ lower cascode
XQmidp cmodp1 tap1 cmodp vss npn13G2 Nx=1                   $ lower cascode
XQmodn cmodn ibias emodn vss npn13G2 Nx=1                   $ 0.1 mA while modin is high
XQmodp cmodp ibias emodp vss npn13G2 Nx=1                   $ 0.1 mA while modin is low
XMswn emodn modin smodn vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ 0.1 kohm on, small against 1 kohm
XMswp emodp modinb smodp vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ matches the other switch
XResmn smodn vss vss rppd w=1u l=3.62u                      $ 1 kohm
XRkeepmn emodn vss vss rhigh w=0.5u l=33.5u                 $ 100 kohm holds the emitter while the switch is open
XRkeepmp emodp vss vss rhigh w=0.5u l=33.5u                 $ 100 kohm holds the emitter while the switch is open
XResmp smodp vss vss rppd w=1u l=3.62u                      $ 1 kohm

** modulus retiming on the previous cell's clock
* The return crosses this converter twice, 0.8 to 2 ns over corners, so it reaches the
* previous cell through latches on that cell's clock, changing on the falling clock edge,
* half a period from the edge on which the cell samples it. Cell 3's latch rises slower
* than it falls, so the returned pulse is a little short of two clock periods and one
* sampling edge can miss it. We therefore take only its start: one latch samples
* ret and not modout, and modout is that sample or the one a period before, so it lasts
* exactly two clock periods whichever edges caught ret (one, two or three).
XQrfp vdd33 ckp rckp vss npn13G2 Nx=1                       $ clock follower, 0.1 mA into four clock pairs
XQrfn vdd33 ckn rckn vss npn13G2 Nx=1                       $ clock follower, 0.1 mA into four clock pairs
XRrdp rckp rsinkp vss rhigh w=1u l=9u                       $ 13 kohm drops 1.3 V, so the sink stays below vce_max
XRrdn rckn rsinkn vss rhigh w=1u l=9u                       $ 13 kohm drops 1.3 V, so the sink stays below vce_max
XQrsp rsinkp ibias ersp vss npn13G2 Nx=1                    $ 0.1 mA
XQrsn rsinkn ibias ersn vss npn13G2 Nx=1                    $ 0.1 mA
XRersp ersp vss vss rppd w=1u l=3.62u                       $ 1 kohm, copy of the reference
XRersn ersn vss vss rppd w=1u l=3.62u                       $ 1 kohm, copy of the reference

* gate reference, half a swing below vdd33
XRref vdd33 vref vss rppd w=1u l=5.56u                      $ 1.5 kohm at 0.1 mA
XCref vdd33 vref cap_cmim w=8u l=8u                         $ holds vref while the gates switch
XRrefdown vref vss vss rppd w=1u l=112.2u                   $ 31 kohm, the same film as the top so the ratio holds

* sample = ret and not modout, transparent on clock high
XQatrack atrack rckp atail vss npn13G2 Nx=1                 $ 0.1 mA runs at 100 GHz fT, for a 2.15 GHz clock
XQahold ahold rckn atail vss npn13G2 Nx=1
XQaret samplep retn atrack vss npn13G2 Nx=1
XQamod samplep modoutp atrack vss npn13G2 Nx=1
XQaref samplen vref atrack vss npn13G2 Nx=1
XQah1 samplep samplen ahold vss npn13G2 Nx=1
XQah2 samplen samplep ahold vss npn13G2 Nx=1
XRadrop atail atailc vss rppd w=1u l=14.5u                  $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQatail atailc ibias eatail vss npn13G2 Nx=1                $ 0.1 mA
XReatail eatail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRsamplep vdd33 samplep vss rppd w=1u l=11.4u               $ 3 kohm, 0.3 V swing
XRsamplen vdd33 samplen vss rppd w=1u l=11.4u               $ 3 kohm, 0.3 V swing

* held = sample, transparent on clock low
XQbtrack btrack rckn btail vss npn13G2 Nx=1                 $ 0.1 mA, as the sampler
XQbhold bhold rckp btail vss npn13G2 Nx=1
XQbdp heldn samplep btrack vss npn13G2 Nx=1
XQbdn heldp samplen btrack vss npn13G2 Nx=1
XQbh1 heldn heldp bhold vss npn13G2 Nx=1
XQbh2 heldp heldn bhold vss npn13G2 Nx=1
XRbdrop btail btailc vss rppd w=1u l=14.5u                  $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQbtail btailc ibias ebtail vss npn13G2 Nx=1                $ 0.1 mA
XRebtail ebtail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRheldp vdd33 heldp vss rppd w=1u l=11.4u                   $ 3 kohm, 0.3 V swing
XRheldn vdd33 heldn vss rppd w=1u l=11.4u                   $ 3 kohm, 0.3 V swing

* stop: held pulled low, so previous and sample rest at zero while the clock stands high
XQfhtop heldp tap2 fh1 vss npn13G2 Nx=1                     $ upper cascode
XQfhmid fh1 tap1 fh0 vss npn13G2 Nx=1                       $ lower cascode
XQfh fh0 ibias efh vss npn13G2 Nx=2                         $ 0.2 mA, twice the latch tail
XRefh efh sfh vss rppd w=1u l=1.67u                         $ 500 ohm, Nx=2 copy of the reference
XMfh sfh stop vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ about 60 ohm, small against 500 ohm
* While stopped the pair's current sits on the dump side and the sense diode would drift off,
* so its 70 fF would make the first fall of clkout 0.2 ns late and cut the first low phase to a
* runt at 4.3 GHz. A bleed of half the pull-up keeps sense biased and y still high.
XQbltop sense tap2 bl1 vss npn13G2 Nx=1                     $ upper cascode
XQblmid bl1 tap1 bl0 vss npn13G2 Nx=1                       $ lower cascode
XQbl bl0 ibias ebl vss npn13G2 Nx=1                         $ about 25 uA, half the pull-up
XRebl ebl sfh vss rppd w=1u l=23.1u                         $ 6 kohm at a fifth of the reference density
XRkeepfh sfh vss vss rhigh w=0.5u l=33.5u                   $ 100 kohm holds the emitter while the switch is open

* previous = held, transparent on clock high, so one period behind sample
XQctrack ctrack rckp ctail vss npn13G2 Nx=1                 $ 0.1 mA, as the sampler
XQchold chold rckn ctail vss npn13G2 Nx=1
XQcdp previousn heldp ctrack vss npn13G2 Nx=1
XQcdn previousp heldn ctrack vss npn13G2 Nx=1
XQch1 previousn previousp chold vss npn13G2 Nx=1
XQch2 previousp previousn chold vss npn13G2 Nx=1
XRcdrop ctail ctailc vss rppd w=1u l=14.5u                  $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQctail ctailc ibias ectail vss npn13G2 Nx=1                $ 0.1 mA
XRectail ectail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRpreviousp vdd33 previousp vss rppd w=1u l=11.4u           $ 3 kohm, 0.3 V swing
XRpreviousn vdd33 previousn vss rppd w=1u l=11.4u           $ 3 kohm, 0.3 V swing

* modout = sample or previous, transparent on clock low
XQdtrack dtrack rckn dtail vss npn13G2 Nx=1                 $ 0.1 mA, as the sampler
XQdhold dhold rckp dtail vss npn13G2 Nx=1
XQdsample modoutn samplep dtrack vss npn13G2 Nx=1
XQdprevious modoutn previousp dtrack vss npn13G2 Nx=1
XQdref modoutp vref dtrack vss npn13G2 Nx=1
XQdh1 modoutn modoutp dhold vss npn13G2 Nx=1
XQdh2 modoutp modoutn dhold vss npn13G2 Nx=1
XRddrop dtail dtailc vss rppd w=1u l=14.5u                  $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQdtail dtailc ibias edtail vss npn13G2 Nx=1                $ 0.1 mA
XRedtail edtail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRmodoutp vdd33 modoutp vss rppd w=1u l=11.4u               $ 3 kohm, 0.3 V swing
XRmodoutn vdd33 modoutn vss rppd w=1u l=11.4u               $ 3 kohm, 0.3 V swing

** wire load
Xw_ibias ibias vss cparasitic c=5f
Xw_ebias ebias vss cparasitic c=1f
Xw_followp followp vss cparasitic c=2f
Xw_follown follown vss cparasitic c=2f
Xw_sinkp sinkp vss cparasitic c=1f
Xw_sinkn sinkn vss cparasitic c=1f
Xw_esinkp esinkp vss cparasitic c=1f
Xw_esinkn esinkn vss cparasitic c=1f
Xw_dump dump vss cparasitic c=1f
Xw_sense sense vss cparasitic c=2f
Xw_pairtail pairtail vss cparasitic c=1f
Xw_tailc tailc vss cparasitic c=1f
Xw_etail etail vss cparasitic c=1f
Xw_fold fold vss cparasitic c=2f
Xw_foldtop foldtop vss cparasitic c=1f
Xw_y y vss cparasitic c=2f
Xw_pbias pbias vss cparasitic c=2f
Xw_epbias epbias vss cparasitic c=1f
Xw_yb yb vss cparasitic c=2f
Xw_clkout clkout vss cparasitic c=5f
Xw_modinb modinb vss cparasitic c=2f
Xw_modoutn modoutn vss cparasitic c=4f
Xw_modoutp modoutp vss cparasitic c=4f
Xw_cmodn cmodn vss cparasitic c=1f
Xw_cmodn1 cmodn1 vss cparasitic c=1f
Xw_cmodp1 cmodp1 vss cparasitic c=1f
Xw_tap1 tap1 vss cparasitic c=2f
Xw_tap2 tap2 vss cparasitic c=2f
Xw_cmodp cmodp vss cparasitic c=1f
Xw_emodn emodn vss cparasitic c=1f
Xw_emodp emodp vss cparasitic c=1f
Xw_smodn smodn vss cparasitic c=1f
Xw_smodp smodp vss cparasitic c=1f
Xw_modin modin vss cparasitic c=2f
Xw_inp inp vss cparasitic c=2f
Xw_inn inn vss cparasitic c=2f
Xw_retp retp vss cparasitic c=2f
Xw_retn retn vss cparasitic c=2f
Xw_ckp ckp vss cparasitic c=2f
Xw_ckn ckn vss cparasitic c=2f
Xw_rckp rckp vss cparasitic c=2f
Xw_rckn rckn vss cparasitic c=2f
Xw_rsinkp rsinkp vss cparasitic c=1f
Xw_rsinkn rsinkn vss cparasitic c=1f
Xw_ersp ersp vss cparasitic c=1f
Xw_ersn ersn vss cparasitic c=1f
Xw_atrack atrack vss cparasitic c=1f
Xw_ahold ahold vss cparasitic c=1f
Xw_atail atail vss cparasitic c=1f
Xw_atailc atailc vss cparasitic c=1f
Xw_eatail eatail vss cparasitic c=1f
Xw_btrack btrack vss cparasitic c=1f
Xw_bhold bhold vss cparasitic c=1f
Xw_btail btail vss cparasitic c=1f
Xw_btailc btailc vss cparasitic c=1f
Xw_ebtail ebtail vss cparasitic c=1f
Xw_ctrack ctrack vss cparasitic c=1f
Xw_chold chold vss cparasitic c=1f
Xw_ctail ctail vss cparasitic c=1f
Xw_ctailc ctailc vss cparasitic c=1f
Xw_ectail ectail vss cparasitic c=1f
Xw_dtrack dtrack vss cparasitic c=1f
Xw_dhold dhold vss cparasitic c=1f
Xw_dtail dtail vss cparasitic c=1f
Xw_dtailc dtailc vss cparasitic c=1f
Xw_edtail edtail vss cparasitic c=1f
Xw_samplep samplep vss cparasitic c=2f
Xw_samplen samplen vss cparasitic c=2f
Xw_heldp heldp vss cparasitic c=2f
Xw_heldn heldn vss cparasitic c=2f
Xw_previousp previousp vss cparasitic c=2f
Xw_previousn previousn vss cparasitic c=2f
Xw_vref vref vss cparasitic c=3f
Xw_fh1 fh1 vss cparasitic c=1f
Xw_fh0 fh0 vss cparasitic c=1f
Xw_efh efh vss cparasitic c=1f
Xw_sfh sfh vss cparasitic c=1f
Xw_bl1 bl1 vss cparasitic c=1f
Xw_bl0 bl0 vss cparasitic c=1f
Xw_ebl ebl vss cparasitic c=1f
Xw_stop stop vss cparasitic c=3f
.ends cml2cmos
