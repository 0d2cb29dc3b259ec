pll_logic co-simulation smoke deck
* Run in the folder that holds pll_logic_cosim.vvp (logic/build_cosim.sh). The div source
* stands still for the first band race, so only the start of the sequence is seen.

.param vdd=1.2 tref=8n lag=0.3n edge=30p

** clock sources and flags
vref ref 0 pulse(0 {vdd} 0 {edge} {edge} {tref/2-edge} {tref})
vdiv div 0 pulse(0 {vdd} {lag} {edge} {edge} {tref/2-edge} {tref})
vearly early 0 0
vinwin inwin 0 0
vrst rst_n 0 pwl(0 0 17n 0 {17n+edge} {vdd})

** logic cosim
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model logic_cosim d_cosim simulation="ivlng" delay=300p
+ sim_args=["pll_logic_cosim.vvp" "+channel=496607642" "+autorelock=1"]
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}
ain [ref div early inwin rst_n] [ref_d div_d early_d inwin_d rst_n_d] logic_in
alogic [ref_d div_d early_d inwin_d rst_n_d]
+ [p1_d p0_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d restart_d b5_d b4_d b3_d b2_d b1_d b0_d
+  i4_d i3_d i2_d i1_d i0_d preset_d v1_d v0_d lock_d bfail_d cfail_d]
+ [d5_d d4_d d3_d d2_d d1_d d0_d loss_d refused_d] logic_cosim
aout [restart_d b5_d b4_d b3_d b2_d b1_d b0_d i4_d i3_d i2_d i1_d i0_d preset_d v1_d v0_d lock_d d5_d]
+ [restart b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0 preset v1 v0 lock d5] logic_out

.control
set num_threads=1
save restart b5 b4 b3 b2 b1 b0 i4 i3 i2 i1 i0 preset v1 v0 lock d5
tran 100p 1.2u
let band = 32*(v(b5) gt 0.6) + 16*(v(b4) gt 0.6) + 8*(v(b3) gt 0.6) + 4*(v(b2) gt 0.6) + 2*(v(b1) gt 0.6) + (v(b0) gt 0.6)
let icp = 16*(v(i4) gt 0.6) + 8*(v(i3) gt 0.6) + 4*(v(i2) gt 0.6) + 2*(v(i1) gt 0.6) + (v(i0) gt 0.6)
let vpre = 2*(v(v1) gt 0.6) + (v(v0) gt 0.6)
meas tran restart_50n find v(restart) at=50n
meas tran restart_1u find v(restart) at=1u
meas tran band_1u find band at=1u
meas tran icp_1u find icp at=1u
meas tran preset_1u find v(preset) at=1u
meas tran vpre_1u find vpre at=1u
meas tran lock_1u find v(lock) at=1u
meas tran delay_msb_1u find v(d5) at=1u
meas tran restart_fall when v(restart)=0.6 fall=1
.endc

.end
