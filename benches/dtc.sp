DTC delay, range, linearity and memory

.param tref=8n tedge=30p rsource=50 SWSOA=1
.csparam vhalf={vdd/2}
.csparam nperiod=22
.options method=trap reltol=1e-4

** supplies
* vdd ramps up in the first nanosecond and down after the last period, so that
* start-up and power-down are inside the rating check.
Vdd vdd 0 pwl(0 0 1n {vdd} 178n {vdd} 179n 0)
Vss vss 0 0

** reference clock
Vref refsrc 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc refin {rsource}
Xrefbuf ref refin vdd vss sg13g2_buf_2

** code pattern
* One code a reference period, launched 0.3 ns after each falling edge as the logic
* would, in the order: 0 0 1 2 4 8 16 32 64 128 256 512
* 1023 0 511 1023 511 341 682 767 255 513
Vcode0 codesrc0 0 pwl(0n 0 14.3n 0 14.33n {vdd} 22.3n {vdd} 22.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 142.3n {vdd} 142.33n 0 150.3n 0 150.33n {vdd})
Rcode0 codesrc0 codein0 {rsource}
Xcodebuf0 code0 codein0 vdd vss sg13g2_buf_2
Vcode1 codesrc1 0 pwl(0n 0 22.3n 0 22.33n {vdd} 30.3n {vdd} 30.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 134.3n {vdd} 134.33n 0 142.3n 0 142.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode1 codesrc1 codein1 {rsource}
Xcodebuf1 code1 codein1 vdd vss sg13g2_buf_2
Vcode2 codesrc2 0 pwl(0n 0 30.3n 0 30.33n {vdd} 38.3n {vdd} 38.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 142.3n {vdd} 142.33n 0 150.3n 0 150.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode2 codesrc2 codein2 {rsource}
Xcodebuf2 code2 codein2 vdd vss sg13g2_buf_2
Vcode3 codesrc3 0 pwl(0n 0 38.3n 0 38.33n {vdd} 46.3n {vdd} 46.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 134.3n {vdd} 134.33n 0 142.3n 0 142.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode3 codesrc3 codein3 {rsource}
Xcodebuf3 code3 codein3 vdd vss sg13g2_buf_2
Vcode4 codesrc4 0 pwl(0n 0 46.3n 0 46.33n {vdd} 54.3n {vdd} 54.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 142.3n {vdd} 142.33n 0 150.3n 0 150.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode4 codesrc4 codein4 {rsource}
Xcodebuf4 code4 codein4 vdd vss sg13g2_buf_2
Vcode5 codesrc5 0 pwl(0n 0 54.3n 0 54.33n {vdd} 62.3n {vdd} 62.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 134.3n {vdd} 134.33n 0 142.3n 0 142.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode5 codesrc5 codein5 {rsource}
Xcodebuf5 code5 codein5 vdd vss sg13g2_buf_2
Vcode6 codesrc6 0 pwl(0n 0 62.3n 0 62.33n {vdd} 70.3n {vdd} 70.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 142.3n {vdd} 142.33n 0 150.3n 0 150.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode6 codesrc6 codein6 {rsource}
Xcodebuf6 code6 codein6 vdd vss sg13g2_buf_2
Vcode7 codesrc7 0 pwl(0n 0 70.3n 0 70.33n {vdd} 78.3n {vdd} 78.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 134.3n {vdd} 134.33n 0 142.3n 0 142.33n {vdd} 166.3n {vdd} 166.33n 0)
Rcode7 codesrc7 codein7 {rsource}
Xcodebuf7 code7 codein7 vdd vss sg13g2_buf_2
Vcode8 codesrc8 0 pwl(0n 0 78.3n 0 78.33n {vdd} 86.3n {vdd} 86.33n 0 94.3n 0 94.33n {vdd} 102.3n {vdd} 102.33n 0 110.3n 0 110.33n {vdd} 142.3n {vdd} 142.33n 0)
Rcode8 codesrc8 codein8 {rsource}
Xcodebuf8 code8 codein8 vdd vss sg13g2_buf_2
Vcode9 codesrc9 0 pwl(0n 0 86.3n 0 86.33n {vdd} 102.3n {vdd} 102.33n 0 118.3n 0 118.33n {vdd} 126.3n {vdd} 126.33n 0 142.3n 0 142.33n {vdd} 158.3n {vdd} 158.33n 0 166.3n 0 166.33n {vdd})
Rcode9 codesrc9 codein9 {rsource}
Xcodebuf9 code9 codein9 vdd vss sg13g2_buf_2

** converter
Xdtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd dtc

** detector input flip-flop
Xhigh high vdd vss sg13g2_tiehi
Xfup upq upqn refd high high vdd vss sg13g2_dfrbp_1

** rating probe
* A lone device held over its rating shows that the model cards' own checks are on.
Vprobe probe 0 pwl(0 0 0.1n 0 0.2n 1.8 0.3n 1.8 0.4n 0)
Xsoaprobe probe vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.control
set num_threads=1
save ref refd xdtc.load xdtc.lat vdd#branch
tran 5p 180n 0 10p
rusage time

** delays
* The first period settles the code-0 load and is left out of the table. Delays are
* written as whole picoseconds and femtoseconds, since echo prints only six digits.
compose codes values 0 0 1 2 4 8 16 32 64 128 256 512 1023 0 511 1023 511 341 682 767 255 513
echo "code delay_ps" > dtc_table.txt
let n = 1
while n < nperiod
  let edge = n + 1
  let tstart = 2.0e-9 + n * 8e-9
  let dly = -1
  meas tran dly trig v(ref) val=$&vhalf rise=$&edge targ v(refd) val=$&vhalf td=$&tstart rise=1
  let c = codes[n]
  let whole = floor(dly * 1e12)
  let milli = floor(dly * 1e15 - whole * 1e3)
  if milli < 10
    echo "$&c {$&whole}.00$&milli" >> dtc_table.txt
  else
    if milli < 100
      echo "$&c {$&whole}.0$&milli" >> dtc_table.txt
    else
      echo "$&c {$&whole}.$&milli" >> dtc_table.txt
    end
  end
  let n = n + 1
end

** reset and latch after full scale
* A failed measure keeps its old value, so each starts from an impossible one.
let rst = -1
let lat = -1
meas tran rst trig v(ref) val=$&vhalf fall=13 targ v(xdtc.load) val=1m td=102n fall=1
meas tran lat trig v(ref) val=$&vhalf fall=13 targ v(xdtc.lat) val=$&vhalf td=102n rise=1
let reset_ns = rst * 1e9
let latch_ns = lat * 1e9
meas tran idd_avg avg i(Vdd) from=10n to=178n
let idd_ua = -1e6 * idd_avg
echo "reset_ns = $&reset_ns"
echo "latch_ns = $&latch_ns"
echo "idd_ua = $&idd_ua"
.endc

.end
