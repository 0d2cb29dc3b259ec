Oscillator buffer and output buffer at 3.78 GHz

.param fosc=3.78g vtank=0.3 vosc=2.4 rtank=100 ibias=100u
.param tramp=2n settle=250 cycles=12
.csparam fosc={fosc} settle={settle} cycles={cycles}

** supply rails
* The rails ramp up from zero because the divider's latches give no operating point
* with the clock held at a level.
Vdd33 vdd33 0 pwl(0 0 {tramp} {vdd33})
Vdd vdd 0 {vdd}
Vsense_buf vdd33 vdd33_buf 0
Vsense_out vdd33 vdd33_out 0

** tank drive
* rtank is half of the tank's 232 ohm parallel loss.
Vtank_cm tank_cm 0 pwl(0 0 {tramp} {vosc})
Vtankp tank_srcp tank_cm sin(0 {vtank} {fosc})
Vtankn tank_srcn tank_cm sin(0 {-vtank} {fosc})
Rtankp tank_srcp tankp {rtank}
Rtankn tank_srcn tankn {rtank}

** bias currents
Ib_buf vdd33 ib_buf {ibias}
Ib_out vdd33 ib_out {ibias}
Ib_div vdd33 ib_div {ibias}

** oscillator buffer
Xbuf vdd33_buf 0 tankp tankn ib_buf divp divn bufp bufn vco_buf

** first divider cell
* modin is tied high and p low, so the cell divides by two.
Xp_buf p 0 vdd 0 sg13g2_buf_2
Xdiv vdd33 0 divp divn vdd33 vdd33 p div_outp div_outn div_modp div_modn ib_div div23_cml
Xw_divp divp 0 cparasitic c=20f
Xw_divn divn 0 cparasitic c=20f
Xw_div_outp div_outp 0 cparasitic c=10f
Xw_div_outn div_outn 0 cparasitic c=10f
Xw_div_modp div_modp 0 cparasitic c=10f
Xw_div_modn div_modn 0 cparasitic c=10f

** output buffer
Xw_bufp bufp 0 cparasitic c=15f
Xw_bufn bufn 0 cparasitic c=15f
Xout vdd33_out 0 bufp bufn ib_out outp outn outbuf

** pad load
* The kit's bondpad model is empty, so the pad is 80 fF.
Cpadp outp 0 80f
Cpadn outn 0 80f
Xesd_vddp vdd33 outp 0 diodevdd_2kv
Xesd_vssp vdd33 outp 0 diodevss_2kv
Xesd_vddn vdd33 outn 0 diodevdd_2kv
Xesd_vssn vdd33 outn 0 diodevss_2kv

** converter input
Rload outp outn 100

.options method=trap
.control
set num_threads=1
save outp outn divp divn i(Vsense_buf) i(Vsense_out)
let tper = 1/fosc
let tstep = tper/100
let tfrom = settle*tper
let tstop = (settle+cycles)*tper
tran $&tstep $&tstop 0 $&tstep
rusage time
let vout = v(outp)-v(outn)
let vdiv = v(divp)-v(divn)
meas tran out_pp pp vout from=$&tfrom to=$&tstop
meas tran div_pp pp vdiv from=$&tfrom to=$&tstop
meas tran ibuf_avg avg i(Vsense_buf) from=$&tfrom to=$&tstop
meas tran iout_avg avg i(Vsense_out) from=$&tfrom to=$&tstop
let swing_mvppd = 1000*out_pp
let div_swing_mvppd = 1000*div_pp
let idd33_buf_ma = 1000*ibuf_avg
let idd33_out_ma = 1000*iout_avg
echo "swing_mvppd = $&swing_mvppd"
echo "div_swing_mvppd = $&div_swing_mvppd"
echo "idd33_buf_ma = $&idd33_buf_ma"
echo "idd33_out_ma = $&idd33_out_ma"
.endc

.end
