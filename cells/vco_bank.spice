* Switched varactor and capacitor bank with KVCO equalisation
* Equalisation follows "A 2.4 GHz high-linearity low-phase-noise CMOS LC-VCO based on
* capacitance compensation" (Li Zhenrong et al., J. Semiconductors 31(7), 2010), sections 2 and 3.

.subckt vco_bank vdd vss tankp tankn vctrl band0 band1 band2 band3 band4 band5 vb1 vb2 vb3

** band inverters
XMib0 bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip0 bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges
XMib1 bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip1 bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges
XMib2 bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip2 bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges
XMib3 bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip3 bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges
XMib4 bandb4 band4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip4 bandb4 band4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges
XMib5 bandb5 band5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static, minimum size
XMip5 bandb5 band5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ 2x the nmos for equal edges

** distributed-bias varactor
* Three groups on taps 0.35 V apart, so their C-V steps tile the control window (section 3, three-stage
* distributed bias). Each gate is AC-coupled to the tank and biased through rppd, so the tank's 2.4 V
* common mode never reaches it. The vb3 step sits at the top edge of the window, so its gate gets
* only 0.54 of the tank swing, which keeps the step from spreading past 0.9 V in the top bands.
XCv1p tankp gate1p cap_cmim w=14.2u l=14.2u  $ 305 fF, over 5x the varactor at its largest
XCg1p gate1p vss cap_cmim w=6.0u l=6.0u  $ 55 fF, sets this group's share of the tank swing
XRv1p gate1p vb1 vss rppd w=0.5u l=5u  $ 2.6 kOhm, 1 ns time constant after a vctrl step
XMv1p vctrl gate1p vctrl vss sg13_lv_nmos w=2.63u l=0.5u ng=2 as=0.572p ad=0.572p ps=4.81u pd=4.81u rfmode=1  $ 0.6x the vb2 group at the tank, its step lies below the window
XMu31p unit3 gate1p unit3 vss sg13_lv_nmos w=0.55u l=0.5u ng=1 as=0.16p ad=0.16p ps=1.68u pd=1.68u rfmode=1  $ unit
XMu41p unit4 gate1p unit4 vss sg13_lv_nmos w=1.1u l=0.5u ng=2 as=0.239p ad=0.239p ps=2.52u pd=2.52u rfmode=1  $ two units, binary by fingers
XMu51p unit5 gate1p unit5 vss sg13_lv_nmos w=2.2u l=0.5u ng=4 as=0.399p ad=0.399p ps=4.2u pd=4.2u rfmode=1  $ four units, binary by fingers
XCv1n tankn gate1n cap_cmim w=14.2u l=14.2u  $ mirror of the p side
XCg1n gate1n vss cap_cmim w=6.0u l=6.0u  $ mirror of the p side
XRv1n gate1n vb1 vss rppd w=0.5u l=5u  $ mirror of the p side
XMv1n vctrl gate1n vctrl vss sg13_lv_nmos w=2.63u l=0.5u ng=2 as=0.572p ad=0.572p ps=4.81u pd=4.81u rfmode=1  $ mirror of the p side
XMu31n unit3 gate1n unit3 vss sg13_lv_nmos w=0.55u l=0.5u ng=1 as=0.16p ad=0.16p ps=1.68u pd=1.68u rfmode=1  $ unit
XMu41n unit4 gate1n unit4 vss sg13_lv_nmos w=1.1u l=0.5u ng=2 as=0.239p ad=0.239p ps=2.52u pd=2.52u rfmode=1  $ two units, binary by fingers
XMu51n unit5 gate1n unit5 vss sg13_lv_nmos w=2.2u l=0.5u ng=4 as=0.399p ad=0.399p ps=4.2u pd=4.2u rfmode=1  $ four units, binary by fingers
XCv2p tankp gate2p cap_cmim w=13.5u l=13.5u  $ 276 fF, over 5x the varactor at its largest
XCg2p gate2p vss cap_cmim w=5.3u l=5.3u  $ 43 fF, sets this group's share of the tank swing
XRv2p gate2p vb2 vss rppd w=0.5u l=5u  $ 2.6 kOhm, 1 ns time constant after a vctrl step
XMv2p vctrl gate2p vctrl vss sg13_lv_nmos w=4.85u l=0.5u ng=2 as=1.05p ad=1.05p ps=8.14u pd=8.14u rfmode=1  $ 18 fF of step at the tank, L 0.5u has the lowest threshold
XMu32p unit3 gate2p unit3 vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u rfmode=1  $ unit
XMu42p unit4 gate2p unit4 vss sg13_lv_nmos w=0.3u l=0.4u ng=2 as=0.0653p ad=0.0653p ps=1.32u pd=1.32u rfmode=1  $ two units, binary by fingers
XMu52p unit5 gate2p unit5 vss sg13_lv_nmos w=0.6u l=0.4u ng=4 as=0.109p ad=0.109p ps=2.2u pd=2.2u rfmode=1  $ four units, binary by fingers
XCv2n tankn gate2n cap_cmim w=13.5u l=13.5u  $ mirror of the p side
XCg2n gate2n vss cap_cmim w=5.3u l=5.3u  $ mirror of the p side
XRv2n gate2n vb2 vss rppd w=0.5u l=5u  $ mirror of the p side
XMv2n vctrl gate2n vctrl vss sg13_lv_nmos w=4.85u l=0.5u ng=2 as=1.05p ad=1.05p ps=8.14u pd=8.14u rfmode=1  $ mirror of the p side
XMu32n unit3 gate2n unit3 vss sg13_lv_nmos w=0.15u l=0.4u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u rfmode=1  $ unit
XMu42n unit4 gate2n unit4 vss sg13_lv_nmos w=0.3u l=0.4u ng=2 as=0.0653p ad=0.0653p ps=1.32u pd=1.32u rfmode=1  $ two units, binary by fingers
XMu52n unit5 gate2n unit5 vss sg13_lv_nmos w=0.6u l=0.4u ng=4 as=0.109p ad=0.109p ps=2.2u pd=2.2u rfmode=1  $ four units, binary by fingers
XCv3p tankp gate3p cap_cmim w=19.3u l=19.3u  $ 562 fF, over 5x the varactor at its largest
XCg3p gate3p vss cap_cmim w=16.38u l=16.38u  $ 405 fF, sets this group's share of the tank swing
XRv3p gate3p vb3 vss rppd w=0.5u l=2u  $ 1.1 kOhm, 1 ns time constant after a vctrl step
XMv3p vctrl gate3p vctrl vss sg13_lv_nmos w=9.7u l=0.5u ng=4 as=1.76p ad=1.76p ps=13.6u pd=13.6u rfmode=1  $ twice the vb2 group for the same step at the tank
XMu33p unit3 gate3p unit3 vss sg13_lv_nmos w=0.35u l=0.5u ng=1 as=0.101p ad=0.101p ps=1.28u pd=1.28u rfmode=1  $ unit
XMu43p unit4 gate3p unit4 vss sg13_lv_nmos w=0.7u l=0.5u ng=2 as=0.152p ad=0.152p ps=1.92u pd=1.92u rfmode=1  $ two units, binary by fingers
XMu53p unit5 gate3p unit5 vss sg13_lv_nmos w=1.4u l=0.5u ng=4 as=0.254p ad=0.254p ps=3.2u pd=3.2u rfmode=1  $ four units, binary by fingers
XCv3n tankn gate3n cap_cmim w=19.3u l=19.3u  $ mirror of the p side
XCg3n gate3n vss cap_cmim w=16.38u l=16.38u  $ mirror of the p side
XRv3n gate3n vb3 vss rppd w=0.5u l=2u  $ mirror of the p side
XMv3n vctrl gate3n vctrl vss sg13_lv_nmos w=9.7u l=0.5u ng=4 as=1.76p ad=1.76p ps=13.6u pd=13.6u rfmode=1  $ mirror of the p side
XMu33n unit3 gate3n unit3 vss sg13_lv_nmos w=0.35u l=0.5u ng=1 as=0.101p ad=0.101p ps=1.28u pd=1.28u rfmode=1  $ unit
XMu43n unit4 gate3n unit4 vss sg13_lv_nmos w=0.7u l=0.5u ng=2 as=0.152p ad=0.152p ps=1.92u pd=1.92u rfmode=1  $ two units, binary by fingers
XMu53n unit5 gate3n unit5 vss sg13_lv_nmos w=1.4u l=0.5u ng=4 as=0.254p ad=0.254p ps=3.2u pd=3.2u rfmode=1  $ four units, binary by fingers

** unit varactor select
* A deselected unit has its channel held at vdd, so its gate never inverts and it adds a fixed C only.
XMtn3 unit3 band3 vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ carries only DC and 2f current
XMtp3 unit3 bandb3 vctrl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes the top of the window
XMup3 unit3 band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static pull-up, minimum size
XMtn4 unit4 band4 vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ carries only DC and 2f current
XMtp4 unit4 bandb4 vctrl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes the top of the window
XMup4 unit4 band4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static pull-up, minimum size
XMtn5 unit5 band5 vctrl vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ carries only DC and 2f current
XMtp5 unit5 bandb5 vctrl vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ passes the top of the window
XMup5 unit5 band5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ static pull-up, minimum size

** capacitor bank
* Switch drain and source are pulled to the inverse of the gate through rhigh, so an open switch
* is reverse biased and a closed one has its full Vgs (section 3, differential switched capacitor).
XCb0p tankp bankp0 cap_cmim w=3.55u l=3.55u  $ 20 fF a side for a 8.5 fF step
XMb0 bankp0 band0 bankn0 vss sg13_lv_nmos w=4.5u l=0.13u ng=1 as=1.3p ad=1.3p ps=9.58u pd=9.58u  $ Q 30, 666 Ohm um on-resistance at Vgs 1.2 V
XCb0n tankn bankn0 cap_cmim w=3.55u l=3.55u  $ mirror of the p side
XRb0p bankp0 bandb0 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb0n bankn0 bandb0 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XCb1p tankp bankp1 cap_cmim w=4.9u l=4.9u  $ 37 fF a side for a 15.9 fF step
XMb1 bankp1 band1 bankn1 vss sg13_lv_nmos w=9u l=0.13u ng=2 as=1.96p ad=1.96p ps=14.4u pd=14.4u  $ Q 30, width tracks the capacitor
XCb1n tankn bankn1 cap_cmim w=4.9u l=4.9u  $ mirror of the p side
XRb1p bankp1 bandb1 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb1n bankn1 bandb1 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XCb2p tankp bankp2 cap_cmim w=6.86u l=6.86u  $ 72 fF a side for a 30.9 fF step
XMb2 bankp2 band2 bankn2 vss sg13_lv_nmos w=18u l=0.13u ng=4 as=3.26p ad=3.26p ps=23.9u pd=23.9u  $ Q 30, width tracks the capacitor
XCb2n tankn bankn2 cap_cmim w=6.86u l=6.86u  $ mirror of the p side
XRb2p bankp2 bandb2 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb2n bankn2 bandb2 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XCb3p tankp bankp3 cap_cmim w=9.61u l=9.61u  $ 140 fF a side for a 60.3 fF step
XMb3 bankp3 band3 bankn3 vss sg13_lv_nmos w=36u l=0.13u ng=8 as=5.87p ad=5.87p ps=43.1u pd=43.1u  $ Q 30, width tracks the capacitor
XCb3n tankn bankn3 cap_cmim w=9.61u l=9.61u  $ mirror of the p side
XRb3p bankp3 bandb3 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb3n bankn3 bandb3 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XCb4p tankp bankp4 cap_cmim w=13.58u l=13.58u  $ 279 fF a side for a 120.0 fF step
XMb4 bankp4 band4 bankn4 vss sg13_lv_nmos w=72u l=0.13u ng=16 as=11.1p ad=11.1p ps=81.4u pd=81.4u  $ Q 30, width tracks the capacitor
XCb4n tankn bankn4 cap_cmim w=13.58u l=13.58u  $ mirror of the p side
XRb4p bankp4 bandb4 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb4n bankn4 bandb4 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XCb5p tankp bankp5 cap_cmim w=19.26u l=19.26u  $ 559 fF a side for a 240.6 fF step
XMb5 bankp5 band5 bankn5 vss sg13_lv_nmos w=144u l=0.13u ng=32 as=21.5p ad=21.5p ps=158u pd=158u  $ Q 30, width tracks the capacitor
XCb5n tankn bankn5 cap_cmim w=19.26u l=19.26u  $ mirror of the p side
XRb5p bankp5 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRb5n bankn5 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank

** equalising capacitors
* When band5 is set every lower bit adds an equaliser, because the capacitance per band must grow
* as the frequency falls to hold the step near 9.5 MHz. Each one is a series pair of switches on
* band_k and band5, so it acts as their AND without a logic gate. The series switches and their
* junctions lose about a third of each capacitor, so the sizes come from the measured steps.
XCe0p tankp eqp0 cap_cmim w=2.75u l=2.75u  $ 12 fF a side
XMe0a eqp0 band0 eqm0 vss sg13_lv_nmos w=4.93u l=0.13u ng=1 as=1.43p ad=1.43p ps=10.4u pd=10.4u  $ twice the bit's width per capacitance, two in series
XMe0b eqm0 band5 eqn0 vss sg13_lv_nmos w=4.93u l=0.13u ng=1 as=1.43p ad=1.43p ps=10.4u pd=10.4u  $ same as its partner
XCe0n tankn eqn0 cap_cmim w=2.75u l=2.75u  $ mirror of the p side
XRe0p eqp0 bandb0 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe0n eqn0 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe0m eqm0 vdd vss rhigh w=0.5u l=32u  $ 80 kOhm, 4x the others so a closed pair pulls the middle low
XCe1p tankp eqp1 cap_cmim w=3.65u l=3.65u  $ 21 fF a side
XMe1a eqp1 band1 eqm1 vss sg13_lv_nmos w=9.1u l=0.13u ng=2 as=1.98p ad=1.98p ps=14.5u pd=14.5u  $ twice the bit's width per capacitance, two in series
XMe1b eqm1 band5 eqn1 vss sg13_lv_nmos w=9.1u l=0.13u ng=2 as=1.98p ad=1.98p ps=14.5u pd=14.5u  $ same as its partner
XCe1n tankn eqn1 cap_cmim w=3.65u l=3.65u  $ mirror of the p side
XRe1p eqp1 bandb1 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe1n eqn1 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe1m eqm1 vdd vss rhigh w=0.5u l=32u  $ 80 kOhm, 4x the others so a closed pair pulls the middle low
XCe2p tankp eqp2 cap_cmim w=4.99u l=4.99u  $ 38 fF a side
XMe2a eqp2 band2 eqm2 vss sg13_lv_nmos w=17.2u l=0.13u ng=4 as=3.13p ad=3.13p ps=23u pd=23u  $ twice the bit's width per capacitance, two in series
XMe2b eqm2 band5 eqn2 vss sg13_lv_nmos w=17.2u l=0.13u ng=4 as=3.13p ad=3.13p ps=23u pd=23u  $ same as its partner
XCe2n tankn eqn2 cap_cmim w=4.99u l=4.99u  $ mirror of the p side
XRe2p eqp2 bandb2 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe2n eqn2 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe2m eqm2 vdd vss rhigh w=0.5u l=32u  $ 80 kOhm, 4x the others so a closed pair pulls the middle low
XCe3p tankp eqp3 cap_cmim w=6.94u l=6.94u  $ 73 fF a side
XMe3a eqp3 band3 eqm3 vss sg13_lv_nmos w=33.9u l=0.13u ng=8 as=5.53p ad=5.53p ps=40.7u pd=40.7u  $ twice the bit's width per capacitance, two in series
XMe3b eqm3 band5 eqn3 vss sg13_lv_nmos w=33.9u l=0.13u ng=8 as=5.53p ad=5.53p ps=40.7u pd=40.7u  $ same as its partner
XCe3n tankn eqn3 cap_cmim w=6.94u l=6.94u  $ mirror of the p side
XRe3p eqp3 bandb3 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe3n eqn3 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe3m eqm3 vdd vss rhigh w=0.5u l=32u  $ 80 kOhm, 4x the others so a closed pair pulls the middle low
XCe4p tankp eqp4 cap_cmim w=9.73u l=9.73u  $ 143 fF a side
XMe4a eqp4 band4 eqm4 vss sg13_lv_nmos w=66.6u l=0.13u ng=15 as=10.3p ad=10.3p ps=75.7u pd=75.7u  $ twice the bit's width per capacitance, two in series
XMe4b eqm4 band5 eqn4 vss sg13_lv_nmos w=66.6u l=0.13u ng=15 as=10.3p ad=10.3p ps=75.7u pd=75.7u  $ same as its partner
XCe4n tankn eqn4 cap_cmim w=9.73u l=9.73u  $ mirror of the p side
XRe4p eqp4 bandb4 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe4n eqn4 bandb5 vss rhigh w=0.5u l=8u  $ 20 kOhm, well above the tank
XRe4m eqm4 vdd vss rhigh w=0.5u l=32u  $ 80 kOhm, 4x the others so a closed pair pulls the middle low

** fixed tank capacitor
XCf1 tankp tankn cap_cmim w=20.25u l=20.25u  $ with its mirror, sets band 0 at 4.0 GHz
XCf2 tankn tankp cap_cmim w=20.25u l=20.25u  $ reversed so both plates load each side alike

** wire load
Xw_bandb0 bandb0 vss cparasitic c=1f
Xw_bandb1 bandb1 vss cparasitic c=1f
Xw_bandb2 bandb2 vss cparasitic c=1f
Xw_bandb3 bandb3 vss cparasitic c=1f
Xw_bandb4 bandb4 vss cparasitic c=1f
Xw_bandb5 bandb5 vss cparasitic c=1f
Xw_gate1p gate1p vss cparasitic c=1f
Xw_gate1n gate1n vss cparasitic c=1f
Xw_gate2p gate2p vss cparasitic c=1f
Xw_gate2n gate2n vss cparasitic c=1f
Xw_gate3p gate3p vss cparasitic c=1f
Xw_gate3n gate3n vss cparasitic c=1f
Xw_unit3 unit3 vss cparasitic c=1f
Xw_unit4 unit4 vss cparasitic c=1f
Xw_unit5 unit5 vss cparasitic c=1f
Xw_bankp0 bankp0 vss cparasitic c=1f
Xw_bankn0 bankn0 vss cparasitic c=1f
Xw_bankp1 bankp1 vss cparasitic c=1f
Xw_bankn1 bankn1 vss cparasitic c=1f
Xw_bankp2 bankp2 vss cparasitic c=1f
Xw_bankn2 bankn2 vss cparasitic c=1f
Xw_bankp3 bankp3 vss cparasitic c=1f
Xw_bankn3 bankn3 vss cparasitic c=1f
Xw_bankp4 bankp4 vss cparasitic c=1f
Xw_bankn4 bankn4 vss cparasitic c=1f
Xw_bankp5 bankp5 vss cparasitic c=1f
Xw_bankn5 bankn5 vss cparasitic c=1f
Xw_eqp0 eqp0 vss cparasitic c=1f
Xw_eqm0 eqm0 vss cparasitic c=1f
Xw_eqn0 eqn0 vss cparasitic c=1f
Xw_eqp1 eqp1 vss cparasitic c=1f
Xw_eqm1 eqm1 vss cparasitic c=1f
Xw_eqn1 eqn1 vss cparasitic c=1f
Xw_eqp2 eqp2 vss cparasitic c=1f
Xw_eqm2 eqm2 vss cparasitic c=1f
Xw_eqn2 eqn2 vss cparasitic c=1f
Xw_eqp3 eqp3 vss cparasitic c=1f
Xw_eqm3 eqm3 vss cparasitic c=1f
Xw_eqn3 eqn3 vss cparasitic c=1f
Xw_eqp4 eqp4 vss cparasitic c=1f
Xw_eqm4 eqm4 vss cparasitic c=1f
Xw_eqn4 eqn4 vss cparasitic c=1f
Xw_vctrl vctrl vss cparasitic c=10f
Xw_tankp tankp vss cparasitic c=10f
Xw_tankn tankn vss cparasitic c=10f

.ends vco_bank
