pll_sdm co-simulation smoke deck
* Run in the folder that holds pll_sdm_cosim.vvp (logic/build_cosim.sh).

.param vdd=1.2 tref=8n lag=0.3n edge=30p

** clock sources
vref ref 0 pulse(0 {vdd} 0 {edge} {edge} {tref/2-edge} {tref})
vdiv div 0 pulse(0 {vdd} {lag} {edge} {edge} {tref/2-edge} {tref})
vrst rst_n 0 pwl(0 0 17n 0 {17n+edge} {vdd})

** accumulator cosim
.model sdm_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model sdm_cosim d_cosim simulation="ivlng" delay=300p
+ sim_args=["pll_sdm_cosim.vvp" "+frac=10066330" "+nint=1" "+gain=675"]
.model sdm_out dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
asdm_in [ref div rst_n] [ref_d div_d rst_n_d] sdm_in
asdm [ref_d div_d rst_n_d] [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] sdm_cosim
asdm_out [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] sdm_out

.control
set num_threads=1
save p1 p0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 10p 644n
linearize v(p1) v(p0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* sample 2 ns after each reference edge, after div and before the falling edge
let half = 0.6
let m = 0
while m < 80
  let k = 800 * m + 200
  let pv = 2 * (v(p1)[k] gt half) + (v(p0)[k] gt half)
  let cv = 512 * (v(code9)[k] gt half) + 256 * (v(code8)[k] gt half)
  let cv = cv + 128 * (v(code7)[k] gt half) + 64 * (v(code6)[k] gt half)
  let cv = cv + 32 * (v(code5)[k] gt half) + 16 * (v(code4)[k] gt half)
  let cv = cv + 8 * (v(code3)[k] gt half) + 4 * (v(code2)[k] gt half)
  let cv = cv + 2 * (v(code1)[k] gt half) + (v(code0)[k] gt half)
  echo "cycle $&m p $&pv code $&cv"
  let m = m + 1
end
.endc

.end
