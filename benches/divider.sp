Divider chain, moduli 28 to 31 changed every period at 4.2 GHz

.include ../cells/divider.spice

.param fin=4.2g tper={1/fin} tedge=30p rsource=50 swing=0.2 tstop=345n trelease=20n
.csparam tstop={tstop}
.options method=trap

** supplies
* Supplies and bias ramp up over 2 ns, because the chain of latches has no
* operating point that the DC solver can find.
Vdd33 vdd33 0 pwl(0 0 2n {vdd33})
Vdd vdd 0 pwl(0 0 2n {vdd})
Vlogic vlogic 0 pwl(0 0 2n {vdd})

** bias currents
Ibdiv1 0 ib_div1 pwl(0 0 2n 100u)
Ibdiv2 0 ib_div2 pwl(0 0 2n 100u)
Ibc2c 0 ib_c2c pwl(0 0 2n 100u)

** input clock
Vcm clkcm 0 pwl(0 0 2n {vdd33-0.2})
Vclkp clksrcp clkcm pulse({-swing/2} {swing/2} 3n {tedge} {tedge} {tper/2-tedge} {tper})
Vclkn clksrcn clkcm pulse({swing/2} {-swing/2} 3n {tedge} {tedge} {tper/2-tedge} {tper})
Rclkp clksrcp clkp {rsource}
Rclkn clksrcn clkn {rsource}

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
meas tran idd33avg avg i(vdd33) from=30n to=$&tstop
meas tran iddavg avg i(vdd) from=30n to=$&tstop
let idd33_div_ma = -idd33avg * 1000
let idd_div_ma = -iddavg * 1000
echo "idd33_div_ma = $&idd33_div_ma"
echo "idd_div_ma = $&idd_div_ma"
let clk = v(clkp) - v(clkn)
let out1 = v(xdiv.out1p) - v(xdiv.out1n)
let out2 = v(xdiv.out2p) - v(xdiv.out2n)
wrdata divider_waves.txt v(div) v(p0) v(p1) clk out1 out2 v(xdiv.clk3) v(xdiv.out3)
.endc

.end
