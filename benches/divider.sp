Divider chain from vco_buf at 3.2, 3.7 and 4.3 GHz, moduli 28 to 31 changed every period

.include ../cells/divider.spice

.param f1=3.2g f2=3.7g f3=4.3g t1=48n t2=82n tstop=114n
.param vtank=0.3 vosc=2.4 rtank=100 rsource=50 tramp=2n trelease=10n
.csparam tstop={tstop}
.options method=trap
* npn13G2 ratings (vce_max, vbe_max, vbc_max) are checked by ngspice at every step
.options warn=1 maxwarns=1000000

** supplies
* Supplies, bias and the tank's common mode ramp up over 2 ns, because the chain of
* latches has no operating point that the DC solver can find.
Vdd33 vdd33 0 pwl(0 0 {tramp} {vdd33})
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic vlogic 0 pwl(0 0 {tramp} {vdd})

** bias currents
* The bias currents ramp over the first half of the vdd33 ramp. With both over 2 ns, the
* cells' mirror capacitors would leave the sinks without current for about 1 ns while
* vdd33 rises, far faster than any supply ramp the chip sees.
Ibdiv1 0 ib_div1 pwl(0 0 {tramp/2} 100u)
Ibdiv2 0 ib_div2 pwl(0 0 {tramp/2} 100u)
Ibc2c 0 ib_c2c pwl(0 0 {tramp/2} 100u)
Ibbuf vdd33 ib_buf pwl(0 0 {tramp/2} 100u)
Ibout vdd33 ib_out pwl(0 0 {tramp/2} 100u)

** tank
* The tank steps from f1 to f2 at t1 and to f3 at t2 with its phase continuous.
* rtank is half of the tank's 232 ohm parallel loss.
Vtank_cm tank_cm 0 pwl(0 0 {tramp} {vosc})
Btankp tank_srcp tank_cm v = {vtank} * sin(2 * pi * (time < t1 ? f1 * time : (time < t2 ? f1 * t1 + f2 * (time - t1) : f1 * t1 + f2 * (t2 - t1) + f3 * (time - t2))))
Btankn tank_srcn tank_cm v = {-vtank} * sin(2 * pi * (time < t1 ? f1 * time : (time < t2 ? f1 * t1 + f2 * (time - t1) : f1 * t1 + f2 * (t2 - t1) + f3 * (time - t2))))
Rtankp tank_srcp tankp {rtank}
Rtankn tank_srcn tankn {rtank}

** oscillator buffer and its output-buffer load
Xbuf vdd33 0 tankp tankn ib_buf clkp clkn bufp bufn vco_buf
Xout vdd33 0 bufp bufn ib_out outp outn outbuf
Rload outp outn 100
Xw_bufp bufp 0 cparasitic c=15f
Xw_bufn bufn 0 cparasitic c=15f
Xw_clkp clkp 0 cparasitic c=20f
Xw_clkn clkn 0 cparasitic c=20f

** divider
Xdiv vdd33 vdd 0 clkp clkn p0 p1 div ib_div1 ib_div2 ib_c2c divider

** detector and logic load
Xpfdref pfdup pfdupb div vlogic vlogic vlogic 0 sg13g2_dfrbp_1
Xpfddiv pfddn pfddnb div vlogic vlogic vlogic 0 sg13g2_dfrbp_1
Xlogicbuf divclk div vlogic 0 sg13g2_buf_2

** modulus sequence
* A 4-bit LFSR on the buffered div launches p1, p0 at every div edge, as the logic does.
* It is event-driven with kit-like delays to save time steps; kit buffers drive the bits.
Vreset resetsrc 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
.model logic_in adc_bridge in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=40p t_fall=40p
.model lfsr_flop d_dff clk_delay=150p set_delay=150p reset_delay=150p rise_delay=1p fall_delay=1p
.model lfsr_tap d_xnor rise_delay=60p fall_delay=60p
Aclock [divclk resetsrc] [divclk_d resetb_d] logic_in
Atap [q3 q2] feedback lfsr_tap
Aq0 feedback divclk_d null ~resetb_d q0 null lfsr_flop
Aq1 q0 divclk_d null ~resetb_d q1 null lfsr_flop
Aq2 q1 divclk_d null ~resetb_d q2 null lfsr_flop
Aq3 q2 divclk_d null ~resetb_d q3 null lfsr_flop
Abits [q0 q2] [q0a q2a] logic_out
Xbitp0 p0 q0a vlogic 0 sg13g2_buf_2
Xbitp1 p1 q2a vlogic 0 sg13g2_buf_2

.control
set num_threads=1
set wr_singlescale
save v(div) v(p0) v(p1) v(clkp) v(clkn) v(xdiv.out1p) v(xdiv.out1n) v(xdiv.out2p) v(xdiv.out2n) v(xdiv.clk3) v(xdiv.out3)
save v(xdiv.mod1p) v(xdiv.mod1n) v(xdiv.mod2p) v(xdiv.mod2n)
save v(vdd33) v(vdd) v(xdiv.xconv.dump) v(xdiv.xconv.sense) v(xdiv.xconv.fold) v(xdiv.xconv.foldtop) v(ib_buf) v(xbuf.tail) v(xbuf.basesink) v(bufp) v(bufn)
save v(xdiv.xconv.y) v(xdiv.xconv.pbias) v(xdiv.xconv.emodn) v(xdiv.xconv.smodn) v(xdiv.xconv.emodp) v(xdiv.xconv.smodp) v(xdiv.mod3) v(xdiv.xconv.modinb)
save v(xdiv.xcell1.ex) v(xdiv.xcell1.sx) v(xdiv.p0buf) v(xdiv.xcell2.ex) v(xdiv.xcell2.sx) v(xdiv.p1buf)
tran 2p $&tstop 0 7p uic
rusage time
let clk = v(clkp) - v(clkn)
let out1 = v(xdiv.out1p) - v(xdiv.out1n)
let out2 = v(xdiv.out2p) - v(xdiv.out2n)
wrdata divider_waves.txt v(div) v(p0) v(p1) clk out1 out2 v(xdiv.clk3) v(xdiv.out3)
let mod1 = v(xdiv.mod1p) - v(xdiv.mod1n)
let mod2 = v(xdiv.mod2p) - v(xdiv.mod2n)
wrdata divider_modout.txt v(div) mod1 mod2

* MOS ratings over the whole run, start-up included (lv 1.6 V, hv 3.0 V by the model cards)
let hv_c2c_dump_vds = vecmax(abs(v(vdd33) - v(xdiv.xconv.dump)))
echo "vmax_hv_c2c_dump_vds = $&hv_c2c_dump_vds"
let hv_c2c_sense_vds = vecmax(abs(v(vdd33) - v(xdiv.xconv.sense)))
echo "vmax_hv_c2c_sense_vds = $&hv_c2c_sense_vds"
let hv_c2c_copy_vds = vecmax(abs(v(vdd33) - v(xdiv.xconv.foldtop)))
echo "vmax_hv_c2c_copy_vds = $&hv_c2c_copy_vds"
let hv_buf_bias_vds = vecmax(abs(v(ib_buf)))
echo "vmax_hv_buf_bias_vds = $&hv_buf_bias_vds"
let hv_buf_tail_vds = vecmax(abs(v(xbuf.tail)))
echo "vmax_hv_buf_tail_vds = $&hv_buf_tail_vds"
let hv_buf_base_vds = vecmax(abs(v(xbuf.basesink)))
echo "vmax_hv_buf_base_vds = $&hv_buf_base_vds"
let hv_buf_followp_vds = vecmax(abs(v(bufp)))
echo "vmax_hv_buf_followp_vds = $&hv_buf_followp_vds"
let hv_buf_follown_vds = vecmax(abs(v(bufn)))
echo "vmax_hv_buf_follown_vds = $&hv_buf_follown_vds"
let lv_c2c_fold_vds = vecmax(abs(v(xdiv.xconv.fold)))
echo "vmax_lv_c2c_fold_vds = $&lv_c2c_fold_vds"
let lv_c2c_down_vds = vecmax(abs(v(xdiv.xconv.y)))
echo "vmax_lv_c2c_down_vds = $&lv_c2c_down_vds"
let lv_c2c_up_vds = vecmax(abs(v(vdd) - v(xdiv.xconv.y)))
echo "vmax_lv_c2c_up_vds = $&lv_c2c_up_vds"
let lv_c2c_pbias_vgs = vecmax(abs(v(vdd) - v(xdiv.xconv.pbias)))
echo "vmax_lv_c2c_pbias_vgs = $&lv_c2c_pbias_vgs"
let lv_c2c_swn_vds = vecmax(abs(v(xdiv.xconv.emodn) - v(xdiv.xconv.smodn)))
echo "vmax_lv_c2c_swn_vds = $&lv_c2c_swn_vds"
let lv_c2c_swn_vgs = vecmax(abs(v(xdiv.mod3) - v(xdiv.xconv.smodn)))
echo "vmax_lv_c2c_swn_vgs = $&lv_c2c_swn_vgs"
let lv_c2c_swp_vds = vecmax(abs(v(xdiv.xconv.emodp) - v(xdiv.xconv.smodp)))
echo "vmax_lv_c2c_swp_vds = $&lv_c2c_swp_vds"
let lv_c2c_swp_vgs = vecmax(abs(v(xdiv.xconv.modinb) - v(xdiv.xconv.smodp)))
echo "vmax_lv_c2c_swp_vgs = $&lv_c2c_swp_vgs"
let lv_cell1_x_vds = vecmax(abs(v(xdiv.xcell1.ex) - v(xdiv.xcell1.sx)))
echo "vmax_lv_cell1_x_vds = $&lv_cell1_x_vds"
let lv_cell1_x_vgs = vecmax(abs(v(xdiv.p0buf) - v(xdiv.xcell1.sx)))
echo "vmax_lv_cell1_x_vgs = $&lv_cell1_x_vgs"
let lv_cell2_x_vds = vecmax(abs(v(xdiv.xcell2.ex) - v(xdiv.xcell2.sx)))
echo "vmax_lv_cell2_x_vds = $&lv_cell2_x_vds"
let lv_cell2_x_vgs = vecmax(abs(v(xdiv.p1buf) - v(xdiv.xcell2.sx)))
echo "vmax_lv_cell2_x_vgs = $&lv_cell2_x_vgs"
.endc

.end
