DTC delay, range and linearity

.param tref=8n tedge=30p rsource=50
.csparam vhalf={vdd/2}
.csparam nperiod=20
.options method=trap reltol=1e-4

** supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

** reference clock
Vref refsrc 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refin {rsource}
Xrefbuf ref refin vdd vss sg13g2_buf_2

** code pattern
* One code a reference period, launched 0.2 ns after each falling edge as the
* logic would, in the order: 0 0 1 2 4 8 16 32 64 128 256 512 1023 341 682 511 513 767 255 0
Vcode0 codesrc0 0 pwl(0n 0 14.2n 0 14.23n {vdd} 22.2n {vdd} 22.23n 0 94.2n 0 94.23n {vdd} 110.2n {vdd} 110.23n 0 118.2n 0 118.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode0 codesrc0 codein0 {rsource}
Xcodebuf0 code0 codein0 vdd vss sg13g2_buf_2
Vcode1 codesrc1 0 pwl(0n 0 22.2n 0 22.23n {vdd} 30.2n {vdd} 30.23n 0 94.2n 0 94.23n {vdd} 102.2n {vdd} 102.23n 0 110.2n 0 110.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode1 codesrc1 codein1 {rsource}
Xcodebuf1 code1 codein1 vdd vss sg13g2_buf_2
Vcode2 codesrc2 0 pwl(0n 0 30.2n 0 30.23n {vdd} 38.2n {vdd} 38.23n 0 94.2n 0 94.23n {vdd} 110.2n {vdd} 110.23n 0 118.2n 0 118.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode2 codesrc2 codein2 {rsource}
Xcodebuf2 code2 codein2 vdd vss sg13g2_buf_2
Vcode3 codesrc3 0 pwl(0n 0 38.2n 0 38.23n {vdd} 46.2n {vdd} 46.23n 0 94.2n 0 94.23n {vdd} 102.2n {vdd} 102.23n 0 110.2n 0 110.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode3 codesrc3 codein3 {rsource}
Xcodebuf3 code3 codein3 vdd vss sg13g2_buf_2
Vcode4 codesrc4 0 pwl(0n 0 46.2n 0 46.23n {vdd} 54.2n {vdd} 54.23n 0 94.2n 0 94.23n {vdd} 110.2n {vdd} 110.23n 0 118.2n 0 118.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode4 codesrc4 codein4 {rsource}
Xcodebuf4 code4 codein4 vdd vss sg13g2_buf_2
Vcode5 codesrc5 0 pwl(0n 0 54.2n 0 54.23n {vdd} 62.2n {vdd} 62.23n 0 94.2n 0 94.23n {vdd} 102.2n {vdd} 102.23n 0 110.2n 0 110.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode5 codesrc5 codein5 {rsource}
Xcodebuf5 code5 codein5 vdd vss sg13g2_buf_2
Vcode6 codesrc6 0 pwl(0n 0 62.2n 0 62.23n {vdd} 70.2n {vdd} 70.23n 0 94.2n 0 94.23n {vdd} 110.2n {vdd} 110.23n 0 118.2n 0 118.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode6 codesrc6 codein6 {rsource}
Xcodebuf6 code6 codein6 vdd vss sg13g2_buf_2
Vcode7 codesrc7 0 pwl(0n 0 70.2n 0 70.23n {vdd} 78.2n {vdd} 78.23n 0 94.2n 0 94.23n {vdd} 102.2n {vdd} 102.23n 0 110.2n 0 110.23n {vdd} 126.2n {vdd} 126.23n 0 134.2n 0 134.23n {vdd} 150.2n {vdd} 150.23n 0)
Rcode7 codesrc7 codein7 {rsource}
Xcodebuf7 code7 codein7 vdd vss sg13g2_buf_2
Vcode8 codesrc8 0 pwl(0n 0 78.2n 0 78.23n {vdd} 86.2n {vdd} 86.23n 0 94.2n 0 94.23n {vdd} 110.2n {vdd} 110.23n 0 118.2n 0 118.23n {vdd} 126.2n {vdd} 126.23n 0)
Rcode8 codesrc8 codein8 {rsource}
Xcodebuf8 code8 codein8 vdd vss sg13g2_buf_2
Vcode9 codesrc9 0 pwl(0n 0 86.2n 0 86.23n {vdd} 102.2n {vdd} 102.23n 0 110.2n 0 110.23n {vdd} 118.2n {vdd} 118.23n 0 126.2n 0 126.23n {vdd} 142.2n {vdd} 142.23n 0)
Rcode9 codesrc9 codein9 {rsource}
Xcodebuf9 code9 codein9 vdd vss sg13g2_buf_2

** converter
Xdtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd dtc

** detector load
Xdivtie divlow vdd vss sg13g2_tielo
Xpfd vdd vss refd divlow up upb dn dnb early pfd

.control
set num_threads=1
save ref refd vdd#branch
tran 5p 162n 0 5p

compose codes values 0 0 1 2 4 8 16 32 64 128 256 512 1023 341 682 511 513 767 255 0
let delays = 0 * codes
let n = 0
while n < nperiod
  let edge = n + 1
  meas tran dly trig v(ref) val=$&vhalf rise=$&edge targ v(refd) val=$&vhalf rise=$&edge
  let delays[n] = dly * 1e12
  let n = n + 1
end

* The first period settles the code-0 load and is left out of the figures.
let code = codes[1,nperiod-1]
let delay = delays[1,nperiod-1]
echo "code delay_ps" > dtc_table.txt
let n = 0
while n < length(code)
  let c = code[n]
  let d = delay[n]
  echo "$&c $&d" >> dtc_table.txt
  let n = n + 1
end

** figures
let delay0_ps = delay[0]
let range_ps = delay[11] - delay[0]
let lsb_ps = range_ps / 1023
let cmean = mean(code)
let dmean = mean(delay)
let slope = mean((code - cmean) * (delay - dmean)) / mean((code - cmean) * (code - cmean))
let inl_ps = vecmax(abs(delay - dmean - slope * (code - cmean)))
meas tran idd_avg avg i(Vdd)
let idd_ua = -1e6 * idd_avg
echo "range_ps = $&range_ps"
echo "lsb_ps = $&lsb_ps"
echo "inl_ps = $&inl_ps"
echo "delay0_ps = $&delay0_ps"
echo "idd_ua = $&idd_ua"
.endc

.end
