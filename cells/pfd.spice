* Tri-state phase-frequency detector with an early flag

.subckt pfd vdd vss refd div up upb dn dnb early

** detector flip-flops
Xtie high vdd vss sg13g2_tiehi
Xfup upq upqn refd high resetb vdd vss sg13g2_dfrbp_1
Xfdn dnq dnqn div high resetb vdd vss sg13g2_dfrbp_1

** reset path
* No delay cell is needed here. The flip-flops' own reset-to-output time already
* gives about 400 ps of overlap at tt, which clears the dead zone.
Xrnand resetb upq dnq vdd vss sg13g2_nand2_1

** pump drive
* Each main switch turns on one stage before its dump switch turns off, so the
* source and sink nodes never float into vctrl. up lags upb and dnb lags dn.
Xupbuf up upq vdd vss sg13g2_buf_2
Xupbinv upb upq vdd vss sg13g2_inv_2
Xdninv dn dnqn vdd vss sg13g2_inv_2
Xdnbinv dnb dnq vdd vss sg13g2_inv_2

** early flag
* The flag samples upq on the rising edge of dnq rather than of div, so both inputs
* carry the same clock-to-output delay and the decision has no offset of its own.
Xfearly early earlyn dnq upq high vdd vss sg13g2_dfrbp_1

** wire load
Xw_upq upq vss cparasitic c=2f
Xw_upqn upqn vss cparasitic c=2f
Xw_dnq dnq vss cparasitic c=2f
Xw_dnqn dnqn vss cparasitic c=2f
Xw_resetb resetb vss cparasitic c=2f
Xw_high high vss cparasitic c=1f
Xw_earlyn earlyn vss cparasitic c=1f
Xw_up up vss cparasitic c=5f
Xw_upb upb vss cparasitic c=5f
Xw_dn dn vss cparasitic c=5f
Xw_dnb dnb vss cparasitic c=5f
Xw_early early vss cparasitic c=2f

.ends pfd
