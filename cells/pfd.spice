* Tri-state phase-frequency detector with early and in-window flags

.subckt pfd vdd vss refd div up upb dn dnb early inwin restart fd0 fd1 fd2 fd3 fd4 fd5

** detector flip-flops
Xtie high vdd vss sg13g2_tiehi
Xfup upq upqn refd high resetb vdd vss sg13g2_dfrbp_1
Xfdn dnq dnqn div high resetb vdd vss sg13g2_dfrbp_1

** reset path
* The delay cell keeps both outputs high long enough for the pump switches to
* turn fully on, which removes the dead zone. A hold clears both flops as well.
Xrnand resetn upq dnq hold vdd vss sg13g2_a21oi_1
Xrdelay resetb resetn vdd vss sg13g2_dlygate4sd1_1

** restart hold
* restart clears the detector at once. Two refd flops keep it clear up to the first refd
* edge after restart falls, the one whose reference edge starts the divider, so that edge
* finds no partner and div edge k meets refd edge k + 1.
Xhclk refdh refd vdd vss sg13g2_buf_1  $ one gate on refd, matched on div
Xhdum divh div vdd vss sg13g2_buf_1  $ keeps div's load equal to refd's
Xhold1 hold1 hold1n refdh restart high vdd vss sg13g2_dfrbp_1
Xhold2 hold2 hold2n refdh hold1 high vdd vss sg13g2_dfrbp_1
Xhor hold restart hold2 vdd vss sg13g2_or2_1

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
* The flag samples upq on a delayed rising edge of dnq, so both inputs carry the same
* clock-to-output delay. The sampling clock crosses an RC stage whose load falls by about
* 1 ps of delay a code step, so the error at which the flag turns rises with fd5:fd0.
* The delay tables give an inverter's load slope a spread of 2.0 from fast to slow
* (inv_1: 5.0, 7.2 and 9.9 ps a fanout), against 1.26 for rppd, so the step is set by a
* resistor that is large against its buf_8 driver. upq passes a replica of the stage held
* at code 32, so the two track over corners and code 32 keeps the threshold of the plain
* buffer that clocked the flag before.
Xfddrv fda dnq vdd vss sg13g2_buf_8  $ about 0.2 kohm, a fifth of the resistor
XRfd fda fdx vss rppd w=1u l=4u  $ 1.1 kohm, 1.1 ps a code at tt with the 1.3 fF unit
Xfdres fdy fdx vdd vss sg13g2_buf_2
Xfdclk fdc fdy vdd vss sg13g2_buf_1  $ the plain buffer's delay
Xfrdrv fdar upq vdd vss sg13g2_buf_8  $ replica, also matches upq's load to dnq's
XRfdr fdar fdxr vss rppd w=1u l=4u
Xfrres upqe fdxr vdd vss sg13g2_buf_2
Xfearly early earlyn fdc upqe high vdd vss sg13g2_dfrbp_1

** sampler delay code
* A unit is a minimum pass gate that joins its own node to fdx while its bit is low, and
* a pull-up that holds that node at vdd while the bit is high. The pass gate's channel and
* the node's junctions make about 1.3 fF at tt. Bit k is 2^k units, each one finger, and
* its gate drivers grow with it, so the gates bounce alike as fdx moves and the steps stay
* binary (with one driver for every bit the step at code 32 came out reversed).
Xfdn0 fdn0 fd0 vdd vss sg13g2_inv_1
Xfdp0 fdp0 fd0 vdd vss sg13g2_buf_1
Xfdn1 fdn1 fd1 vdd vss sg13g2_inv_1
Xfdp1 fdp1 fd1 vdd vss sg13g2_buf_1
Xfdn2 fdn2 fd2 vdd vss sg13g2_inv_2
Xfdp2 fdp2 fd2 vdd vss sg13g2_buf_2
Xfdn3 fdn3 fd3 vdd vss sg13g2_inv_4
Xfdp3 fdp3 fd3 vdd vss sg13g2_buf_4
Xfdn4 fdn4 fd4 vdd vss sg13g2_inv_8
Xfdp4 fdp4 fd4 vdd vss sg13g2_buf_8
Xfdn5 fdn5 fd5 vdd vss sg13g2_inv_16
Xfdp5 fdp5 fd5 vdd vss sg13g2_buf_16
XMtn0 fdx fdn0 fdl0 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ on while fd0 is low
XMtp0 fdx fdp0 fdl0 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMpu0 fdl0 fdn0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds an idle load at vdd
XMtn1 fdx fdn1 fdl1 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMtp1 fdx fdp1 fdl1 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMpu1 fdl1 fdn1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=2
XMtn2 fdx fdn2 fdl2 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMtp2 fdx fdp2 fdl2 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMpu2 fdl2 fdn2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=4
XMtn3 fdx fdn3 fdl3 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMtp3 fdx fdp3 fdl3 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMpu3 fdl3 fdn3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=8
XMtn4 fdx fdn4 fdl4 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMtp4 fdx fdp4 fdl4 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMpu4 fdl4 fdn4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=16
XMtn5 fdx fdn5 fdl5 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMtp5 fdx fdp5 fdl5 vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMpu5 fdl5 fdn5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32

** replica at code 32
XMrtnon fdxr vdd fdlron vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMrtpon fdxr vss fdlron vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMrpuon fdlron vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=32
XMrtnoff fdxr vss fdlroff vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=31
XMrtpoff fdxr vdd fdlroff vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=31
XMrpuoff fdlroff vss vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u m=31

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
Xw_high high vss cparasitic c=2f
Xw_refdh refdh vss cparasitic c=1f
Xw_divh divh vss cparasitic c=0.5f
Xw_hold1 hold1 vss cparasitic c=1f
Xw_hold1n hold1n vss cparasitic c=0.5f
Xw_hold2 hold2 vss cparasitic c=1f
Xw_hold2n hold2n vss cparasitic c=0.5f
Xw_hold hold vss cparasitic c=1f
Xw_earlyn earlyn vss cparasitic c=1f
Xw_fda fda vss cparasitic c=1f
Xw_fdx fdx vss cparasitic c=4f
Xw_fdy fdy vss cparasitic c=1f
Xw_fdc fdc vss cparasitic c=1f
Xw_fdar fdar vss cparasitic c=1f
Xw_fdxr fdxr vss cparasitic c=4f
Xw_fdlron fdlron vss cparasitic c=3.2f
Xw_fdlroff fdlroff vss cparasitic c=3.1f
Xw_upqe upqe vss cparasitic c=1f
Xw_fdn0 fdn0 vss cparasitic c=0.5f
Xw_fdp0 fdp0 vss cparasitic c=0.5f
Xw_fdn1 fdn1 vss cparasitic c=0.7f
Xw_fdp1 fdp1 vss cparasitic c=0.7f
Xw_fdn2 fdn2 vss cparasitic c=1f
Xw_fdp2 fdp2 vss cparasitic c=1f
Xw_fdn3 fdn3 vss cparasitic c=1.5f
Xw_fdp3 fdp3 vss cparasitic c=1.5f
Xw_fdn4 fdn4 vss cparasitic c=2.5f
Xw_fdp4 fdp4 vss cparasitic c=2.5f
Xw_fdn5 fdn5 vss cparasitic c=4.5f
Xw_fdp5 fdp5 vss cparasitic c=4.5f
Xw_fdl0 fdl0 vss cparasitic c=0.1f
Xw_fdl1 fdl1 vss cparasitic c=0.2f
Xw_fdl2 fdl2 vss cparasitic c=0.4f
Xw_fdl3 fdl3 vss cparasitic c=0.8f
Xw_fdl4 fdl4 vss cparasitic c=1.6f
Xw_fdl5 fdl5 vss cparasitic c=3.2f
Xw_fd0 fd0 vss cparasitic c=0.5f
Xw_fd1 fd1 vss cparasitic c=0.7f
Xw_fd2 fd2 vss cparasitic c=1f
Xw_fd3 fd3 vss cparasitic c=1.5f
Xw_fd4 fd4 vss cparasitic c=2.5f
Xw_fd5 fd5 vss cparasitic c=4.5f
Xw_restart restart vss cparasitic c=1f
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
