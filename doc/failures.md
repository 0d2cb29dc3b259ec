# Design failures

Each failure met while designing, with its cause and its fix.

## Bias block

- **Bandgap voltage.** The npn13G2 Brokaw core is flat in temperature at 1.03 V, not at 1.2 V. We tap the base into the ladder at 1.03 V and scale up to the taps.
- **Ladder taps 0.3% low.** The contact resistance of the split ladder unit was not allowed for. The two unit lengths were trimmed (2.69 um and 4.76 um).

## Regulator

- **First cut: PSRR 29.5 dB, droop 698 mV.** The pass device's gds and a weak fast loop were the cause. A cascoded pass device, a larger pair, 1 pF of feedback capacitance and 200 pF of decoupling fixed it.
- **Cascode bias diode too small** (w 1 um, L 4 um). VSG was 2.3 V, the cascode sat in triode and PSRR was 28 dB. The diode is now w 15 um, L 1.6 um at 40 uA.
- **PSRR 26 dB after moving the unused pair drain to vosc.** The pass-gate node follows vdd33 and modulated the control current through the pair's gds, multiplied by 20 in the mirror. NMOS cascodes on both pair drains (biased at 2.3 V) brought it to 51.7 dB.
- **Tail-current ripple** reached the output current directly. A 200 kohm and 5 pF filter on the tail gate removed it.
- **Slow recovery after a load step** (over 4 us with a 20 pF integrator capacitor). 5 pF is enough once the cascodes isolate that node. PSRR fell from 47 to 52 dB to 44.6 to 46.6 dB, which still meets the 40 dB budget.

## Accumulator logic

- **Co-simulated reset never fired.** ngspice's Icarus interface sets the inputs before time zero without an event, so an asynchronous reset held low from t = 0 was never seen and the outputs stayed unknown until the first falling clock edge. The co-simulation wrapper holds its internal reset high for the first 1 ps, so the reset gets a falling edge.
- **Icarus 13 `$isunknown` on a concatenation** returns 1 even when every bit is known, which failed the reset test falsely. Each output is now tested on its own.
- **Bench read a stale code.** During warm-up a div edge that led or met its reference edge read the previous code. The bench now uses the code present at the div edge, which moves only on falling edges.
- **Icarus sensitivity warnings** on constant part-selects inside `always_comb`. The datapath is written as continuous assignments.

## Oscillator

- **Parasitic 12 GHz oscillation.** The first bank had no fixed tank capacitor, so the tank held only 0.18 pF. A fixed cap_cmim pair of 1.24 pF is now in the bank.
- **Timestep too small at the first step, at node vctrl.** The rfmode=1 varactors fail with a first step of 48 to 57 fs and pass at 43 fs, and the outcome also depended on their geometry. Every transient now has a print step of 1 ps and sets its accuracy with the maximum step.
- **`.ic` across the tank forced 45 mA through the coil**, which gave NaN in the npn13G2 thermal node. A 1 mA current pulse of 50 ps starts the oscillator instead.
- **KVCO ripple from the taps.** The varactor's C-V step sits at a Vgs of about 0.38 V, so with the taps at 0.55, 0.90 and 1.25 V the steps fall at vctrl 0.17, 0.52 and 0.87 V, the last on the window's top edge, and the tank's swing falls from 0.34 to 0.24 V between band 0 and band 63. Group weights of 0.6 to 1 to 1 and a gate divider that gives the vb3 group 0.54 of the swing brought the ratio at tt from 1.36 to 1.62 down to 1.26.
- **KVCO ratio 1.57 at slow and 1.53 at fast (open).** The C-V steps move with Vt by about 0.1 V over process and temperature, while the taps stay put. Taps derived from a replica varactor's threshold are the planned fix.
- **Unit varactor capacitance not proportional to width**, because of about 2.4 fF a finger. The binary weights are set by finger count.
- **Equalising capacitors gave 30 to 60% of their design step**, lost to the junctions of the series switches. They were resized from a fit of measured capacitance against the band bits.
- **Overlap read 27.9% between bands 3 and 4** because those bands ran at 100 and 50 steps a cycle, whose trapezoidal errors differ by 3.6 MHz. The bench corrects each point with f = tan(pi f h) / (pi h), and 50 and 100 steps now agree within 0.1 MHz.

## Divider

- **No operating point for the divider chain.** The DC solve of the latch loops fails, so the divider bench ramps supplies, bias currents and the clock's common mode over 2 ns from zero with `uic`.
- **cml2cmos pair in saturation.** The hv PMOS load dropped 1.4 V and left the pair 0.27 V. The load is 10 um wide and the input is shifted down by two VBE.
- **Vce over the 1.6 V limit** on current sinks under vdd33 outputs (2 to 3 V by hand calculation). Each sink has a series drop resistor (18 kohm rhigh or 2.7 kohm rppd). Not yet checked in simulation.
- **A `$` comment with no space before it** was read as part of the netlist. Every inline comment has a space before it.
- **cml2cmos is slow (open):** 530 to 555 ps from the CML input to the CMOS clock at tt. The chain still counts correctly at every corner.

## Output buffers

- **Divider clock level.** The first `vco_buf` fed `divp`/`divn` through followers at 2.28 V, but `div23_cml` expects CML levels near vdd33. The outputs are now the pair's collectors, and the followers are gone, which also saves 0.6 mA.
- **Buffer bench had no operating point** with the real divider as load, because `div23_cml` has none when its clock sits exactly at vdd33 on one side. The bench ramps vdd33 and the tank's common mode from zero over 2 ns.
- **Input pair Vce over the model's 1.6 V limit** (1.72 V at tt, 1.93 V at fast) with the bases fed from the tank's 2.4 V. The pair is now AC-coupled with a base bias that tracks vdd33, for 1.53 V at most.
- **Predriver Vce of 1.65 V at fast.** A 300 ohm level-shift resistor (from 205 ohm) brings it to 1.57 V.
- **Output tail at 10.5 mA** because of 2 V of drain voltage against 1.06 V on the diode. The tail has 190 fingers, not 200.
- **Swing read 1 to 2% high after 18 cycles** because the large mirror gate in `outbuf` takes about 40 ns to settle. The bench waits 250 cycles.

## DTC, detector and pump

- **First DTC bench had 21 ps INL.** Fixed 2 fF wire loads on each bottom plate halved the weight of the low bits. The wire load now scales with each bit.
- **DTC curve bends, INL 9.5 ps at tt (open).** The ramp itself is linear. The bend comes from the restoring inverter's delay, which varies with the slope. A faster restoring inverter with a lower threshold cut it from 13.6 to 9.5 ps. LMS and a lower INL are still owed.
- **DTC remembers the previous code (open).** Code 0 read 1.9 ps later after code 255 than after code 0. The likely cause is a code switch opening while the load still discharges, which pushes bottom plates negative. Not confirmed.
- **Excess pump charge from a floating source node.** The dump switch turned off before the main switch turned on. The detector now makes up lag upb, so the switches make before they break.
- **Static pump offset of about -5 fC a cycle at 0.6 V (open).** Halving the switch sizes did not change it, so it is not charge injection. The cause is not found. It is a static phase offset of about 13 ps at 400 uA.
- **Preset too slow (695 ns to 5 mV).** The dump buffer could not supply R1's current. Its tail is boosted four times during preset, with four-times output mirrors and a 250 ohm preset switch.
- **Preset cannot bring C1 to vpre within 100 ns (open).** R1 C1 is 295 ns, so C1 needs 0.9 to 1.4 us through R1 although vctrl settles in 11 ns. A port on the C1 node of the filter and the pump is the fix, and it is pending.
- **Pump current sags at vctrl 0.9 V (open).** At tt it drops 9 to 13%, and up and down differ by 6%, because the sources and switches are not cascoded and run short of headroom at the window's top.
- **Detector overlap 290 to 570 ps (open).** This is the kit flip-flop's own reset time, so no delay cell is added.
- **Pump charge wrong for six cycles after icp goes from 0 to 16 (open).** The charges were 9.5, 22.4, -22.4, -16.4, 4.5 and 32.8 fC where about 40 fC was expected. The same is likely at the release of preset.

## Loop model

- **B-source braces.** `/{a*b}` expands to `/(a)*(b)`. The parameters are written in parentheses.
- **XSPICE flip-flops** add a default 1 ns delay, so the counter skipped cycles. Every flop's delays are set.
- **Divider latency.** The divider takes p launched at div edge k for the period that edge opens, but the accumulator was first built for the next period. The open-loop error jumped by 270 ps at each change of carry. The accumulator is built with a latency of 0.
- **Accumulator reset state.** Code 512 and modulus 0 after reset give wrong phase errors for two cycles. Runs start with the pump at code 0 and close the loop at reference edge 3.

## Whole synthesiser

- **No operating point for the whole synthesiser.** Besides the divider, the solver found no operating point of the regulator loaded by the oscillator core, and bisecting by block gave different culprits for different element orders. A transistor run therefore starts from three partial operating points: everything but the divider with the regulator replaced by a 2.4 V source, the bias block and the regulator with the core's current as load, and the divider settled alone from ramped supplies. The run then begins from those voltages as initial conditions.
- **vctrl left its preset value in the first transistor runs.** An operating point ignores `.ic`, so the filter's capacitors came out at 0.98 V and pulled vctrl there, which read a KVCO of 10.6 MHz/V. A source now holds vctrl in the operating-point run.
- **The first divider cell does not swallow for p0 in the whole synthesiser (open).** In the ten-cycle run at tt every period set to 29 counts 28, while 28 and 30 count right, so the loop runs fast and sits 1.5 to 1.9 ns off lock. The divider bench, driven at 4.2 GHz from a 50 ohm source, counts every modulus right, so the drive from `vco_buf` (786 mVppd at vdd33 to vdd33 - 0.4 V) is the first suspect.
- **Ten-cycle run stops at the slow corner (open).** The transient ends at 14 ns with a time step too small at the modulus input transistor of the first CML divider cell, so the loop bench gives no figure at slow.
- **No operating point at the fast corner (open).** For band 63 of the loop bench's fit, the operating point of the synthesiser less its divider fails at the bandgap's Q1 in each of three element orders, so the loop bench gives no figure at fast.
- **Transistor pump slower than the model.** The settling run's charge per cycle fits about 290 uA with a -2 fC offset against the model's ideal 400 uA, so the two responses to a 100 ps step differ by 28.4% of the step. The model is to take its pump from the pump bench.
