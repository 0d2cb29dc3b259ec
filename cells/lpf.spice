* Second-order passive loop filter

.subckt lpf vctrl c1 vss

** zero
* C1 has its own port, so the pump's preset can drive it directly rather than through R1.
XR1 vctrl c1 vss rppd w=1u l=23.06u b=4  $ 31.0 kohm, five 23 um legs
XC1a c1 vss cap_cmim w=56.25u l=56.25u  $ C1 = 9.5 pF in two plates under the 5625 um2 MIM limit
XC1b c1 vss cap_cmim w=56.25u l=56.25u

** pole
* C2 is drawn at 0.33 pF. The model bench measures about 0.41 pF more on vctrl at tt
* (0.25 pF of it the bank's varactor bias network, the rest the pump's output and wiring),
* which brings it to the 0.74 pF of the loop.
XC2 vctrl vss cap_cmim w=14.8u l=14.8u

** wire load
Xw_c1 c1 vss cparasitic c=5f
Xw_vctrl vctrl vss cparasitic c=10f

.ends lpf
