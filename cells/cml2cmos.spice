* cml2cmos

.subckt cml2cmos vdd33 vdd vss inp inn ckp ckn clkout modin modoutp modoutn ibias

** bias mirror
XQbias ibias ibias ebias vss npn13G2 Nx=1                   $ 100 uA reference
XRbias ebias vss vss rppd w=1u l=3.62u                      $ 1 kohm, 0.1 V degeneration
XCbias ibias vss cap_cmim w=8u l=8u                         $ holds the mirror bases

** input followers
* One VBE of shift keeps the pair's collectors within vce_max, on the idle side too, where
* the collector rises to about 0.5 V below vdd33.
XQfp vdd33 inp followp vss npn13G2 Nx=1                     $ 50 uA
XQfn vdd33 inn follown vss npn13G2 Nx=1                     $ 50 uA
XRdropfp followp sinkp vss rhigh w=1u l=13.4u               $ 20 kohm drops 1 V, so the sink stays below vce_max
XRdropfn follown sinkn vss rhigh w=1u l=13.4u               $ 20 kohm drops 1 V, so the sink stays below vce_max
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
* previous cell through a flop on that cell's clock. The flop changes on the falling
* clock edge, half a period from the edge on which the cell samples it.
XQrfp vdd33 ckp rckp vss npn13G2 Nx=1                       $ clock follower, 0.1 mA into two clock pairs
XQrfn vdd33 ckn rckn vss npn13G2 Nx=1                       $ clock follower, 0.1 mA into two clock pairs
XRrdp rckp rsinkp vss rhigh w=1u l=6.7u                     $ 10 kohm drops 1 V, so the sink stays below vce_max
XRrdn rckn rsinkn vss rhigh w=1u l=6.7u                     $ 10 kohm drops 1 V, so the sink stays below vce_max
XQrsp rsinkp ibias ersp vss npn13G2 Nx=1                    $ 0.1 mA
XQrsn rsinkn ibias ersn vss npn13G2 Nx=1                    $ 0.1 mA
XRersp ersp vss vss rppd w=1u l=3.62u                       $ 1 kohm, copy of the reference
XRersn ersn vss vss rppd w=1u l=3.62u                       $ 1 kohm, copy of the reference

* master, transparent on clock high
XQmtrack mtrack rckp mtail vss npn13G2 Nx=1                 $ 0.1 mA runs at 100 GHz fT, for a 2.15 GHz clock
XQmhold mhold rckn mtail vss npn13G2 Nx=1
XQmdp mn retp mtrack vss npn13G2 Nx=1
XQmdn mp retn mtrack vss npn13G2 Nx=1
XQmhp mn mp mhold vss npn13G2 Nx=1
XQmhn mp mn mhold vss npn13G2 Nx=1
XRmdrop mtail mtailc vss rppd w=1u l=14.5u                   $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQmtail mtailc ibias emtail vss npn13G2 Nx=1                $ 0.1 mA
XRemtail emtail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRmp vdd33 mp vss rppd w=1u l=11.4u                         $ 3 kohm, 0.3 V swing
XRmn vdd33 mn vss rppd w=1u l=11.4u                         $ 3 kohm, 0.3 V swing

* slave, transparent on clock low
XQstrack strack rckn stail vss npn13G2 Nx=1                 $ 0.1 mA, as the master
XQshold shold rckp stail vss npn13G2 Nx=1
XQsdp modoutn mp strack vss npn13G2 Nx=1
XQsdn modoutp mn strack vss npn13G2 Nx=1
XQshp modoutn modoutp shold vss npn13G2 Nx=1
XQshn modoutp modoutn shold vss npn13G2 Nx=1
XRsdrop stail stailc vss rppd w=1u l=14.5u                   $ 4 kohm drops 0.4 V, so the tail stays below vce_max
XQstail stailc ibias estail vss npn13G2 Nx=1                $ 0.1 mA
XRestail estail vss vss rppd w=1u l=3.62u                   $ 1 kohm
XRsp vdd33 modoutp vss rppd w=1u l=11.4u                    $ 3 kohm, 0.3 V swing
XRsn vdd33 modoutn vss rppd w=1u l=11.4u                    $ 3 kohm, 0.3 V swing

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
Xw_mtrack mtrack vss cparasitic c=1f
Xw_mhold mhold vss cparasitic c=1f
Xw_mtail mtail vss cparasitic c=1f
Xw_mtailc mtailc vss cparasitic c=1f
Xw_emtail emtail vss cparasitic c=1f
Xw_mp mp vss cparasitic c=2f
Xw_mn mn vss cparasitic c=2f
Xw_strack strack vss cparasitic c=1f
Xw_shold shold vss cparasitic c=1f
Xw_stail stail vss cparasitic c=1f
Xw_stailc stailc vss cparasitic c=1f
Xw_estail estail vss cparasitic c=1f
.ends cml2cmos
