* Tri-state phase-frequency detector with early and in-window flags

.subckt pfd vdd vss refd div up upb dn dnb early inwin

** detector flip-flops
Xtie high vdd vss sg13g2_tiehi
Xfup upq upqn refd high resetb vdd vss sg13g2_dfrbp_1
Xfdn dnq dnqn div high resetb vdd vss sg13g2_dfrbp_1

** reset path
* The delay cell keeps both outputs high long enough for the pump switches to
* turn fully on, which removes the dead zone.
Xrnand resetn upq dnq vdd vss sg13g2_nand2_1
Xrdelay resetb resetn vdd vss sg13g2_dlygate4sd1_1

** pump drive
* The kit flop's Q_N switches about 45 ps ahead of its Q, which would widen the pump's
* up window and narrow its down window by as much. The complements therefore pass an
* extra buf_1, so the four outputs reach the pump within 10 ps of each other.
Xupbuf up upq vdd vss sg13g2_buf_2
Xupbdly upqnd upqn vdd vss sg13g2_buf_1  $ matches Q_N to Q
Xupbbuf upb upqnd vdd vss sg13g2_buf_2
Xdnbuf dn dnq vdd vss sg13g2_buf_2
Xdnbdly dnqnd dnqn vdd vss sg13g2_buf_1  $ matches Q_N to Q
Xdnbbuf dnb dnqnd vdd vss sg13g2_buf_2

** early flag
* The flag samples upq on the rising edge of dnq rather than of div, so both inputs
* carry the same clock-to-output delay. The clock is delayed by about the flop's
* set-up time, which would otherwise read up to 110 ps of lag as early.
Xedelay dnqd dnq vdd vss sg13g2_buf_1
Xfearly early earlyn dnqd upq high vdd vss sg13g2_dfrbp_1

** in-window flag
* Each side is sampled a fixed delay after its own edge. An output still high then
* means the other edge came later than the window, so a lead and a lag are both seen.
* The delay covers the clock-to-output time, the reset path and the window itself.
Xwref1 refdd1 refd vdd vss sg13g2_dlygate4sd3_1
Xwref2 refdd2 refdd1 vdd vss sg13g2_dlygate4sd3_1
Xwref3 refdd3 refdd2 vdd vss sg13g2_dlygate4sd3_1
Xwref4 refdd refdd3 vdd vss sg13g2_dlygate4sd1_1
Xwdiv1 divd1 div vdd vss sg13g2_dlygate4sd3_1
Xwdiv2 divd2 divd1 vdd vss sg13g2_dlygate4sd3_1
Xwdiv3 divd3 divd2 vdd vss sg13g2_dlygate4sd3_1
Xwdiv4 divd divd3 vdd vss sg13g2_dlygate4sd1_1
Xflate late laten refdd upq high vdd vss sg13g2_dfrbp_1
Xflead lead leadn divd dnq high vdd vss sg13g2_dfrbp_1
Xwnor inwin late lead vdd vss sg13g2_nor2_1

** wire load
Xw_upq upq vss cparasitic c=2f
Xw_upqn upqn vss cparasitic c=2f
Xw_dnq dnq vss cparasitic c=2f
Xw_dnqn dnqn vss cparasitic c=2f
Xw_upqnd upqnd vss cparasitic c=1f
Xw_dnqnd dnqnd vss cparasitic c=1f
Xw_resetn resetn vss cparasitic c=1f
Xw_resetb resetb vss cparasitic c=2f
Xw_high high vss cparasitic c=1f
Xw_earlyn earlyn vss cparasitic c=1f
Xw_dnqd dnqd vss cparasitic c=1f
Xw_refdd1 refdd1 vss cparasitic c=1f
Xw_refdd2 refdd2 vss cparasitic c=1f
Xw_refdd3 refdd3 vss cparasitic c=1f
Xw_refdd refdd vss cparasitic c=1f
Xw_divd1 divd1 vss cparasitic c=1f
Xw_divd2 divd2 vss cparasitic c=1f
Xw_divd3 divd3 vss cparasitic c=1f
Xw_divd divd vss cparasitic c=1f
Xw_late late vss cparasitic c=1f
Xw_laten laten vss cparasitic c=1f
Xw_lead lead vss cparasitic c=1f
Xw_leadn leadn vss cparasitic c=1f
Xw_up up vss cparasitic c=5f
Xw_upb upb vss cparasitic c=5f
Xw_dn dn vss cparasitic c=5f
Xw_dnb dnb vss cparasitic c=5f
Xw_early early vss cparasitic c=2f
Xw_inwin inwin vss cparasitic c=2f

.ends pfd
