* Behavioural blocks of the loop, with the port orders of the transistor cells

* Edges that set the loop's phase are analog functions of exact signals (the oscillator's
* rotated phase, a dac_bridge ramp, the input edge itself), never an adc_bridge output,
* because adc_bridge only switches at the first time point past its threshold.

** oscillator and divider
* The quadrature oscillator runs on f(vctrl) = f0 + k1*(vctrl - v0) + k2*(vctrl - v0)^2.
* A 5-bit counter clocked by its upward zero crossings ends each period after
* 28 + 2*m1 + m0 cycles, where m is p latched tsample after the div edge that opens the
* period. As in the divider, p launched at div edge k then sets the period from edge k to
* edge k+1 (tsample 2.4 ns). A negative tsample, down to -tdiv, latches p before the edge,
* so that the value present at edge k sets the period after it. The div edge itself is the
* zero crossing of yd, the oscillator phase tdiv later, so it carries no time-step error.
* Note that the delay is a phase, so a frequency step of df moves the edge by tdiv*df/f
* (0.6 ps for the first pump pulse of a 100 ps phase step).
* count0 and phase0 place the first div edge: the counter starts at count0 (2 to the first
* modulus 28 + mod0) and the phase at phase0 cycles. cin is the varactor bank's load on
* vctrl, for a loop whose filter does not count it already.
.subckt vco_div_model vdd vss vctrl p0 p1 div
+ f0=3.7g k1=32meg k2=0 v0=0.6 tdiv=1.24n tsample=2.4n phase0=0.5 count0=16 mod0=0 hstep=0
+ tedge=30p cin=0

.param tvco={1/f0}
* An event launched from a time point lands on a later one, within rounding, when its delays
* add up to whole steps, and ngspice then stalls there without advancing. The gate delay is
* therefore off the picosecond grid of the other delays, and the loop bench's time step is
* off that grid as well.
.param tlogic=1.0173p
.param amp=1
.param q0init={count0 - 2*floor(count0/2)}
.param q1init={floor(count0/2) - 2*floor(count0/4)}
.param q2init={floor(count0/4) - 2*floor(count0/8)}
.param q3init={floor(count0/8) - 2*floor(count0/16)}
.param q4init={floor(count0/16) - 2*floor(count0/32)}
.param m0init={mod0 - 2*floor(mod0/2)}
.param m1init={floor(mod0/2) - 2*floor(mod0/4)}

cin vctrl vss {cin}
nvco vctrl x y yd vco_div_osc
.model vco_div_osc vco_quad f0={f0} k1={k1} k2={k2} v0={v0} phase0={phase0} tdel={tdiv}
+ amp={amp} hstep={hstep}

** slicers
bhalf half vss v=0.5*v(vdd)
aclock [y] [clk] vco_div_zero
.model vco_div_zero adc_bridge in_low=0 in_high=0 rise_delay={tlogic} fall_delay={tlogic}
amodin [%vd(p0 half) %vd(p1 half)] [p0d p1d] vco_div_level
.model vco_div_level adc_bridge in_low=0 in_high=0 rise_delay={tlogic} fall_delay={tlogic}

** cycle counter
* q counts 1 to M, and tc marks the crossing that ends the period.
ae0 [q0 m0] e0 vco_div_xnor
ae1 [q1 m1] e1 vco_div_xnor
atc [q4 q3 q2 e1 e0] tc vco_div_and
ac2 [q1 q0] c2 vco_div_and
ac3 [q2 q1 q0] c3 vco_div_and
ac4 [q3 q2 q1 q0] c4 vco_div_and
at1 [q1 q0] t1 vco_div_xor
at2 [q2 c2] t2 vco_div_xor
at3 [q3 c3] t3 vco_div_xor
at4 [q4 c4] t4 vco_div_xor
an0 [tc ~q0] n0 vco_div_or
an1 [~tc t1] n1 vco_div_and
an2 [~tc t2] n2 vco_div_and
an3 [~tc t3] n3 vco_div_and
an4 [~tc t4] n4 vco_div_and
aq0 n0 clk null null q0 q0n vco_div_ff0
aq1 n1 clk null null q1 q1n vco_div_ff1
aq2 n2 clk null null q2 q2n vco_div_ff2
aq3 n3 clk null null q3 q3n vco_div_ff3
aq4 n4 clk null null q4 q4n vco_div_ff4
.model vco_div_xnor d_xnor rise_delay={tlogic} fall_delay={tlogic}
.model vco_div_xor d_xor rise_delay={tlogic} fall_delay={tlogic}
.model vco_div_and d_and rise_delay={tlogic} fall_delay={tlogic}
.model vco_div_or d_or rise_delay={tlogic} fall_delay={tlogic}
.model vco_div_ff0 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={q0init}
.model vco_div_ff1 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={q1init}
.model vco_div_ff2 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={q2init}
.model vco_div_ff3 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={q3init}
.model vco_div_ff4 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={q4init}

** edge windows
* first is high for the cycle after tc and hold for 15 cycles, so div is about half a
* period wide. Delayed by tdiv, the open window brackets the yd crossing by a quarter cycle
* each side, and hold takes over a quarter cycle after it.
afirst [~q4 ~q3 ~q2 ~q1 q0] first vco_div_and
aopen first open vco_div_open
.model vco_div_open d_buffer rise_delay={tdiv - tvco/4 - tedge/2 - 3*tlogic}
+ fall_delay={tdiv - tvco/4 - tedge/2 - 3*tlogic}
ahold q4 hold vco_div_hold
.model vco_div_hold d_inverter rise_delay={tdiv + tvco/4 - tedge/2 - 2*tlogic}
+ fall_delay={tdiv + tvco/4 - tedge/2 - 2*tlogic}
aedges [open hold] [gopen ghold] vco_div_ramp
.model vco_div_ramp dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}

** modulus latch
asample first sample vco_div_sample
.model vco_div_sample d_buffer rise_delay={tdiv + tsample - 4*tlogic}
+ fall_delay={tdiv + tsample - 4*tlogic}
am0 p0d sample null null m0 m0n vco_div_m0
am1 p1d sample null null m1 m1n vco_div_m1
.model vco_div_m0 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={m0init}
.model vco_div_m1 d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} ic={m1init}

** div output
* div = vdd * max(min(open, rise), hold), rise = clip(1/2 + yd/(amp*w0*tedge))
bdiv div vss v=v(vdd)*max(min(v(gopen), min(max(0.5 + v(yd)/(amp*2*pi*f0*tedge), 0), 1)), v(ghold))
.ends vco_div_model


** delay line
* refd = ref delayed by t0 + code*lsb. The reference is sliced at 99.5% of its edge, where
* the source's corner puts a time point, and starts a 1 V/ns ramp. refd is the ramp
* crossing (tau - toff) V, with toff the slice point behind the edge's midpoint.
.subckt dtc_model vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 refd
+ t0=300p lsb=0.4p tedge=30p tref_edge=30p

.param slope=1e9
.param tlogic=1p
.param toff={0.495*tref_edge + tlogic}

btop top vss v=0.995*v(vdd)
bhalf half vss v=0.5*v(vdd)
aslice [%vd(ref top)] [refs] dtc_slice
.model dtc_slice adc_bridge in_low=0 in_high=0 rise_delay={tlogic} fall_delay={tlogic}
aramp [refs] [ramp] dtc_ramp
.model dtc_ramp dac_bridge out_low=0 out_high=4 t_rise=4n t_fall=20p

** code
btau tau vss v=(t0*1e9) + (lsb*1e9)*(u(v(code0)-v(half)) + 2*u(v(code1)-v(half))
+ + 4*u(v(code2)-v(half)) + 8*u(v(code3)-v(half)) + 16*u(v(code4)-v(half))
+ + 32*u(v(code5)-v(half)) + 64*u(v(code6)-v(half)) + 128*u(v(code7)-v(half))
+ + 256*u(v(code8)-v(half)) + 512*u(v(code9)-v(half)))

** output edge
* tau is in ns, so the ramp at 1 V/ns meets it tau after the slice.
brefd refd vss v=v(vdd)*min(max((v(ramp) - v(tau) + toff*slope)/(slope*tedge) + 0.5, 0), 1)
.ends dtc_model


** detector
* Tri-state detector. up rises with refd and dn with div, and both fall on the common
* reset ramp, so the net pump charge is exactly Icp*(t_div - t_refd) whatever the time
* step. treset runs from the later input edge to the fall of up and dn. early is up
* sampled by div (high when refd led). The cell clocks it on dnq instead, which differs
* only when a second div edge comes while dn is high.
.subckt pfd_model vdd vss refd div up upb dn dnb early treset=100p tedge=30p

.param tlogic=1p

bhalf half vss v=0.5*v(vdd)
aslice [%vd(refd half) %vd(div half)] [refdd divd] pfd_slice
.model pfd_slice adc_bridge in_low=0 in_high=0 rise_delay={tlogic} fall_delay={tlogic}

** flip-flops
aone one pfd_one
.model pfd_one d_pullup
afup one refdd null reset upq upqn pfd_ff
afdn one divd null reset dnq dnqn pfd_ff
.model pfd_ff d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic} reset_delay={tlogic}

** reset path
areset [upq dnq] reset pfd_reset
.model pfd_reset d_and rise_delay={treset - tedge/2 - 4*tlogic} fall_delay={tlogic}

** output levels
* arm stays high from the input's fall until reset, and hold keeps the output up after
* the input edge. Both fall on the same event with the same delay. The input reaches arm
* through a 5 ps lag, so arm cannot glitch before the flip-flop has set.
alagup refdd refdl pfd_lag
alagdn divd divdl pfd_lag
.model pfd_lag d_buffer rise_delay=5p fall_delay=5p
aupa [upq ~refdl] uparm pfd_or
adna [dnq ~divdl] dnarm pfd_or
auph upq uphold pfd_buf
adnh dnq dnhold pfd_buf
.model pfd_or d_or rise_delay={tlogic} fall_delay={tlogic}
.model pfd_buf d_buffer rise_delay={tlogic} fall_delay={tlogic}
alevel [uparm uphold dnarm dnhold] [uparma upholda dnarma dnholda] pfd_level
.model pfd_level dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}

bup up vss v=v(vdd)*max(min(min(max(v(refd)/v(vdd), 0), 1), v(uparma)), v(upholda))
bdn dn vss v=v(vdd)*max(min(min(max(v(div)/v(vdd), 0), 1), v(dnarma)), v(dnholda))
bupb upb vss v=v(vdd) - v(up)
bdnb dnb vss v=v(vdd) - v(dn)

** early flag
afe upq divd null null earlyq earlyqn pfd_early
.model pfd_early d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic}
aearly [earlyq] [earlya] pfd_flag
.model pfd_flag dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
bearly early vss v=v(vdd)*v(earlya)
.ends pfd_model


** charge pump
* Icp(code) is the fitted pump at codes c1 to c3, linear between them and from zero at
* code 0 to c1. The offset charge flows as imis while up and dn overlap, which gives the fitted
* charge per cycle at zero error. preset turns the pump off, as in the cell, and pulls vctrl
* to vpre through gpre.
.subckt cp_model vdd vss up upb dn dnb icp0 icp1 icp2 icp3 icp4 preset vpre ib_cp vctrl
+ c1=8 i1=200u c2=16 i2=400u c3=24 i3=600u imis=0 gpre=1m

bhalf half vss v=0.5*v(vdd)
bcode code vss v=u(v(icp0)-v(half)) + 2*u(v(icp1)-v(half)) + 4*u(v(icp2)-v(half))
+ + 8*u(v(icp3)-v(half)) + 16*u(v(icp4)-v(half))
bup uplevel vss v=min(max(v(up)/v(vdd), 0), 1)
bdn dnlevel vss v=min(max(v(dn)/v(vdd), 0), 1)
bpump vss vctrl i=(1 - u(v(preset)-v(half)))*(pwl(v(code), 0, 0, c1, i1, c2, i2, c3, i3)
+ *(v(uplevel) - v(dnlevel)) + {imis}*v(uplevel)*v(dnlevel))
bpreset vss vctrl i=gpre*u(v(preset)-v(half))*(v(vpre) - v(vctrl))
.ends cp_model


** loop filter
.subckt lpf_model vctrl c1 vss r1=31k cap1=9.5p cap2=0.74p
r1 vctrl c1 {r1}
c1 c1 vss {cap1}
c2 vctrl vss {cap2}
.ends lpf_model


** in-window flag
* Two samplers, window after each refd edge and after each div edge: dn still low after
* refd means div is late, up still low after div means refd is late. Both pulses last the
* detector's reset overlap after the later edge, so the window must be shorter than that.
.subckt inwin_model vdd vss refd div up dn inwin window=200p tedge=30p

.param tlogic=1p

bhalf half vss v=0.5*v(vdd)
aslice [%vd(refd half) %vd(div half) %vd(up half) %vd(dn half)] [refdd divd upd dnd] win_slice
.model win_slice adc_bridge in_low=0 in_high=0 rise_delay={tlogic} fall_delay={tlogic}
adelayr refdd refw win_delay
adelayd divd divw win_delay
.model win_delay d_buffer rise_delay={window} fall_delay={tlogic}
adnseen dnd refw null null dnseen dnseenn win_ff
aupseen upd divw null null upseen upseenn win_ff
.model win_ff d_dff clk_delay={tlogic} rise_delay={tlogic} fall_delay={tlogic}
aflag [dnseen upseen] flag win_and
.model win_and d_and rise_delay={tlogic} fall_delay={tlogic}
aout [flag] [flaga] win_out
.model win_out dac_bridge out_low=0 out_high=1 t_rise={tedge} t_fall={tedge}
binwin inwin vss v=v(vdd)*v(flaga)
.ends inwin_model
