Detector and pump, charge per cycle against phase, and preset

.param tref=8n tedge=30p rsource=50 vhold=0.6 hold=1 clk=1 prein=0
.csparam vhalf={vdd/2}
.csparam ncycle=28
.options method=trap reltol=1e-4

** supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Iib vdd ib_cp 25u
Vpre vpresrc 0 0.6
Rpre vpresrc vpre 10k

** reference and divider
* refd is a steady 125 MHz clock. The div edge follows it by the phase of each
* pair of cycles, in ps: 0 0 100 100 0 0 -100 -100 0 0 50 50 -50 -50 20 20 -20 -20 10 10 -10 -10 5 5 -5 -5 0 0
Vrefd refdsrc 0 pulse(0 {clk*vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})
Rrefd refdsrc refdin {rsource}
Xrefdbuf refd refdin vdd vss sg13g2_buf_2
Vdiv divsrc 0 pwl(0.000n 0 2.000n 0 2.030n {clk*vdd} 6.000n {clk*vdd} 6.030n 0 10.000n 0 10.030n {clk*vdd} 14.000n {clk*vdd} 14.030n 0 18.100n 0 18.130n {clk*vdd} 22.100n {clk*vdd} 22.130n 0 26.100n 0 26.130n {clk*vdd} 30.100n {clk*vdd} 30.130n 0 34.000n 0 34.030n {clk*vdd} 38.000n {clk*vdd} 38.030n 0 42.000n 0 42.030n {clk*vdd} 46.000n {clk*vdd} 46.030n 0 49.900n 0 49.930n {clk*vdd} 53.900n {clk*vdd} 53.930n 0 57.900n 0 57.930n {clk*vdd} 61.900n {clk*vdd} 61.930n 0 66.000n 0 66.030n {clk*vdd} 70.000n {clk*vdd} 70.030n 0 74.000n 0 74.030n {clk*vdd} 78.000n {clk*vdd} 78.030n 0 82.050n 0 82.080n {clk*vdd} 86.050n {clk*vdd} 86.080n 0 90.050n 0 90.080n {clk*vdd} 94.050n {clk*vdd} 94.080n 0 97.950n 0 97.980n {clk*vdd} 101.950n {clk*vdd} 101.980n 0 105.950n 0 105.980n {clk*vdd} 109.950n {clk*vdd} 109.980n 0 114.020n 0 114.050n {clk*vdd} 118.020n {clk*vdd} 118.050n 0 122.020n 0 122.050n {clk*vdd} 126.020n {clk*vdd} 126.050n 0 129.980n 0 130.010n {clk*vdd} 133.980n {clk*vdd} 134.010n 0 137.980n 0 138.010n {clk*vdd} 141.980n {clk*vdd} 142.010n 0 146.010n 0 146.040n {clk*vdd} 150.010n {clk*vdd} 150.040n 0 154.010n 0 154.040n {clk*vdd} 158.010n {clk*vdd} 158.040n 0 161.990n 0 162.020n {clk*vdd} 165.990n {clk*vdd} 166.020n 0 169.990n 0 170.020n {clk*vdd} 173.990n {clk*vdd} 174.020n 0 178.005n 0 178.035n {clk*vdd} 182.005n {clk*vdd} 182.035n 0 186.005n 0 186.035n {clk*vdd} 190.005n {clk*vdd} 190.035n 0 193.995n 0 194.025n {clk*vdd} 197.995n {clk*vdd} 198.025n 0 201.995n 0 202.025n {clk*vdd} 205.995n {clk*vdd} 206.025n 0 210.000n 0 210.030n {clk*vdd} 214.000n {clk*vdd} 214.030n 0 218.000n 0 218.030n {clk*vdd} 222.000n {clk*vdd} 222.030n 0)
Rdiv divsrc divin {rsource}
Xdivbuf div divin vdd vss sg13g2_buf_2

** pump controls
* Current code 16 (400 uA). Preset is asserted at 25 ns in the preset run.
Vhigh highsrc 0 {vdd}
Vlow lowsrc 0 0
Xcodehigh codehigh highsrc vdd vss sg13g2_buf_2
Xcodelow codelow lowsrc vdd vss sg13g2_buf_2
Vpreset presetsrc 0 pwl(0 0 25n 0 25.03n {prein*vdd})
Rpreset presetsrc presetin {rsource}
Xpresetbuf preset presetin vdd vss sg13g2_buf_2

** detector, pump and filter
Xpfd vdd vss refd div up upb dn dnb early pfd
Xcp vdd vss up upb dn dnb codelow codelow codelow codelow codehigh preset vpre ib_cp vctrl cp
Xlpf vctrl vss lpf
* Estimated vctrl load of the varactor bias network in vco_bank
XCvco vctrl vss cap_cmim w=7.5u l=7.5u

** control hold
* An ideal source holds vctrl to measure the pump's charge. It lets go at 20 ns
* in the preset run, when vctrl and C1 are still at vhold.
Vhold holdsrc 0 {vhold}
Shold holdsrc vctrl holdctl 0 holdswitch
Vholdctl holdctl 0 pwl(0 1 20n 1 20.01n {hold})
.model holdswitch sw vt=0.5 vh=0 ron=0.1 roff=1e12

.control
set num_threads=1
compose phases values (0) (0) (100) (100) (0) (0) (-100) (-100) (0) (0) (50) (50) (-50) (-50) (20) (20) (-20) (-20) (10) (10) (-10) (-10) (5) (5) (-5) (-5) (0) (0)
echo "vctrl phase_ps charge_fc" > pfdcp_table.txt
foreach vc 0.3 0.6 0.9
  alterparam vhold=$vc
  reset
  save i(Vhold) up dn vdd#branch
  tran 5p 226n
  let q = 0 * phases
  let n = 0
  while n < ncycle
    let tstart = (2.0 + 8.0 * n - 1) * 1e-9
    let tstop = tstart + 8.0e-9
    meas tran q_cycle integ i(Vhold) from=$&tstart to=$&tstop
    let q[n] = q_cycle * 1e15
    let phase = phases[n]
    let charge = q[n]
    echo "$vc $&phase $&charge" >> pfdcp_table.txt
    let n = n + 1
  end

  ** pump gain
  let q0 = (q[1] + q[5] + q[9]) / 3
  let icp_up_ua = 1e3 * (q[3] - q0) / 100
  let icp_dn_ua = 1e3 * (q0 - q[7]) / 100
  let offset_fc = q0
  echo "vctrl $vc V"
  echo "icp_up_ua = $&icp_up_ua"
  echo "icp_dn_ua = $&icp_dn_ua"
  echo "offset_fc = $&offset_fc"

  ** dead zone
  * The gain at small phases is compared with the mean pump current, and the dead
  * zone is the largest tested phase whose gain falls below half of it.
  let icp_mean = (icp_up_ua + icp_dn_ua) / 2
  let deadzone_ps = 0
  let k = 0
  compose small values 5 10 20
  compose plus values 23 19 15
  compose minus values 25 21 17
  while k < 3
    let gain = 1e3 * (q[plus[k]] - q[minus[k]]) / (2 * small[k])
    if gain < 0.5 * icp_mean
      let deadzone_ps = small[k]
    end
    let k = k + 1
  end
  echo "deadzone_ps = $&deadzone_ps"

  ** reset pulse
  meas tran up_width trig v(up) val=$&vhalf rise=2 targ v(up) val=$&vhalf fall=2
  meas tran dn_width trig v(dn) val=$&vhalf rise=2 targ v(dn) val=$&vhalf fall=2
  let reset_ps = 1e12 * (up_width + dn_width) / 2
  echo "reset_ps = $&reset_ps"
  meas tran idd_avg avg i(Vdd) from=2n to=226n
  let idd_ua = -1e6 * idd_avg
  echo "idd_ua = $&idd_ua"
end

** preset
alterparam vhold=0.9
alterparam hold=0
alterparam clk=0
alterparam prein=1
reset
save vctrl xlpf.mid preset vpre
tran 1n 2u
meas tran tpreset when v(preset)=$&vhalf rise=1
let target = v(vpre)[length(v(vpre)) - 1]
let late = time * (abs(v(vctrl) - target) gt 0.005)
let preset_ns = 1e9 * (vecmax(late) - tpreset)
let late = time * (abs(v(xlpf.mid) - target) gt 0.005)
let preset_c1_ns = 1e9 * (vecmax(late) - tpreset)
echo "preset_ns = $&preset_ns"
echo "preset_c1_ns = $&preset_c1_ns"
.endc

.end
