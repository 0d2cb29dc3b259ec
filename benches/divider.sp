Divider chain from vco_buf at 3.2, 3.7 and 4.3 GHz, moduli 28 to 31 changed every period

.include ../cells/divider.spice

.param f1=3.2g f2=3.7g f3=4.3g t1=88n t2=160n tstop=222n
.param vtank=0.3 vosc=2.4 rtank=100 rsource=50 tramp=2n trelease=10n
.csparam tstop={tstop}
.options method=trap

** supplies
* Supplies, bias and the tank's common mode ramp up over 2 ns, because the chain of
* latches has no operating point that the DC solver can find.
Vdd33 vdd33 0 pwl(0 0 {tramp} {vdd33})
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vlogic vlogic 0 pwl(0 0 {tramp} {vdd})

** bias currents
Ibdiv1 0 ib_div1 pwl(0 0 {tramp} 100u)
Ibdiv2 0 ib_div2 pwl(0 0 {tramp} 100u)
Ibc2c 0 ib_c2c pwl(0 0 {tramp} 100u)
Ibbuf vdd33 ib_buf pwl(0 0 {tramp} 100u)
Ibout vdd33 ib_out pwl(0 0 {tramp} 100u)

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
Vreset resetsrc 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
Rreset resetsrc resetin {rsource}
Xresetbuf resetb resetin vlogic 0 sg13g2_buf_2
Xtap feedback q3 q2 vlogic 0 sg13g2_xnor2_1
Xq0 q0 q0b divclk feedback resetb vlogic 0 sg13g2_dfrbp_1
Xq1 q1 q1b divclk q0 resetb vlogic 0 sg13g2_dfrbp_1
Xq2 q2 q2b divclk q1 resetb vlogic 0 sg13g2_dfrbp_1
Xq3 q3 q3b divclk q2 resetb vlogic 0 sg13g2_dfrbp_1
Xbitp0 p0 q0 vlogic 0 sg13g2_buf_2
Xbitp1 p1 q2 vlogic 0 sg13g2_buf_2

.control
set num_threads=1
set wr_singlescale
save v(div) v(p0) v(p1) v(clkp) v(clkn) v(xdiv.out1p) v(xdiv.out1n) v(xdiv.out2p) v(xdiv.out2n) v(xdiv.clk3) v(xdiv.out3) i(vdd33) i(vdd)
tran 2p $&tstop 0 5p uic
rusage time
let clk = v(clkp) - v(clkn)
let out1 = v(xdiv.out1p) - v(xdiv.out1n)
let out2 = v(xdiv.out2p) - v(xdiv.out2n)
wrdata divider_waves.txt v(div) v(p0) v(p1) clk out1 out2 v(xdiv.clk3) v(xdiv.out3)
.endc

.end
