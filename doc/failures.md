# Design failures

Each failure met while designing, with its cause and its fix.

## Bias block

- **Bandgap voltage.** The npn13G2 Brokaw core is flat in temperature at 1.03 V, not at 1.2 V. We tap the base into the ladder at 1.03 V and scale up to the taps.
- **Ladder taps 0.3% low.** The contact resistance of the split ladder unit was not allowed for. The two unit lengths were trimmed (2.69 um and 4.76 um).
- **Start-up pull-up over its rating.** The bandgap's weak hv PMOS pull-up sat at |Vgs| = |Vds| = vdd33, 3.465 V at fast, over the model card's 3.0 V. An rhigh divider now holds the start-up node at or below 1.9 V.
- **Bandgap pair Vce of 2.0 to 2.5 V at fast.** The pair's collectors are cascoded to one VGS above vtop.
- **No operating point for bias, regulator and core together.** Newton, gmin and source stepping ended in singular matrices at nodes with only resistors on them, and the outcome depended on element order. Benches now take ngspice's power-up operating point (`optran`), rerun once with 50 ns steps when it fails, and the startup bench shows it found at all six corners.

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
- **d_cosim port over 32 bits.** ngspice hung without a message on a 38-bit output port. The logic's co-simulation wrapper splits its outputs into two ports of at most 32 bits.
- **LMS sign inverted in the first cut.** The cold-start case drove the DTC gain to 1023 and raised calibration failure. The gain now falls when the early flag equals the residue's sign.
- **Bench case arguments ignored.** Icarus takes the first of two equal plusargs, so the failure and KVCO cases first ran with the corner's own values. Each case's arguments now come first.
- **Bench model grew to 1.5 GB.** A `fork`/`join_any` with `disable` in a loop leaked, and femtosecond rounding made a zero-delay loop. The divider model polls every 500 ps and steps by 1 fs.
- **LMS is slow near integer channels (fixed).** At N = 29.001 from a gain of 580 it takes 1.86 ms at slow and 3.87 ms at fast, because updates are taken only when the residue's sign changes, which the slow residue ramp does rarely. The bench allows 4 ms.
- **LMS near an integer channel, fixed.** Updates were taken only on a change of the residue's sign, and the slow ramp near an integer channel changes sign rarely. Within an eighth of an integer the LMS now updates on the residue's wrap and the three cycles after it. At N = 29.001 it converges in 0.38 ms at slow and 0.71 ms at fast over eight seeds each. A first version that updated on every large step failed the gain-scaling check at tt and slow, so other channels keep the sign-change rule.
- **Race offset search saturated at slow.** Once the event model took the DTC's 0.9 to 2.5 ns, the 13-bit search (about 1.08 ns) no longer covered the race's fixed delay. It is 14 bits (about 2.1 ns) now.
- **Warm start ignored its calibration writes.** The KVCO and race-offset registers sit in the gain calibration and band search, whose clocks are gated. The writes came while both gates were shut, so the warm hop ran with KVCO 0 and railed vctrl. Each gate now also opens on its register's write.
- **LMS dither moves the frequency by about 1.4 ppm.** A step of the DTC gain shifts the mean phase error by about 0.2 ps, so a 32-cycle average reads 3 ppm in lock. The logic bench judges 1 ppm with a 128-cycle fit of the oscillator's phase.
- **Hop to 1 ppm at 6.4 to 6.9 us after the logic's branches were joined (open).** The hop sequence alone reached 1 ppm in 4.0 to 5.0 us at every corner and the retimed accumulator alone passed every old case, but together the tt and fast hops from 3.60 to 3.78 GHz take 6.44 and 6.91 us and the slow cold search ends one band from the nearest. The cause is not traced. These cases are listed misses of the logic bench.

## Logic flow

- **Two clocks on div stopped the clock tree builder** (CTS-0114). The window of div after the reference is one clock at its early end with an inter-clock uncertainty of 1.6 ns, applied to hold from the reference and to setup into it.
- **Accumulator inputs had half a period (fixed).** The fraction, the integer part and the DTC gain come from rising-edge registers into the adder and multiplier whose results launch on the falling edge, and at the slow corner with the 5% derate that path took 6.5 ns against 4 ns. Retiming the three inputs to the falling edge gave a routed setup slack of 0.177 ns at slow (hold 0.127 ns, no router violation), but it moves the accumulator's inputs one reference cycle later and the logic bench's LMS case at N = 29.001 at fast then misses its 4 ms bound, so that retiming is not in the logic. The logic as it is also misses that bound at seeds 2 to 7 of the bench.
- **Race fraction and gain scaling took a full period (fixed with running sums).** The gain calibration forms each race fraction by a constant multiplication, and the gain scaling multiplies every trial gain by n_new. Running sums that give the same values in the same cycles (random co-simulation of old and new modules over 400,000 and 1,000,000 cycles) met timing in the same trial, and are not in the logic yet.
- **Logic power 10.1 mW at typical against 5 mW (open).** At 125 MHz the clock pins of the 687 flip-flops take 4.9 mW and the clock tree 3.2 mW whatever the data does. The tree is built of buf_8, since the tree builder's own choice of buf_16 cost 1.5 mW more. Gating the clocks of the register port, the band search and the calibration is the remaining remedy.
- **Flow takes 49 CPU minutes against the 15 budgeted (open).** Detailed routing of the 12,000 cells takes 41 of them, so the flow runs outside CI (`make flow`).
- **Half-period path removed.** The adder and the DTC gain's multiply now run from rising edge to rising edge, and the carry and code launch one register later on the falling edge with no logic between. A random comparison of 206,522 samples against the old module with its inputs delayed one cycle found no mismatch.
- **Clock gates.** Six sg13g2_lgcp_1 gates (sequencer, band search, gain calibration, register writes, LMS scaling, first-residue register) and an unregistered read port. Before routing, OpenSTA gives 1.44 mW in the Run state at typical, and setup slack of -0.000 ns at slow on the gain calibration's fail path, so the flow now repairs to 0.2 ns of setup slack. The routed run did not finish in this round, so the flow rows have no routed figure.

## Oscillator

- **Parasitic 12 GHz oscillation.** The first bank had no fixed tank capacitor, so the tank held only 0.18 pF. A fixed cap_cmim pair of 1.24 pF is now in the bank.
- **Timestep too small at the first step, at node vctrl.** The rfmode=1 varactors fail with a first step of 48 to 57 fs and pass at 43 fs, and the outcome also depended on their geometry. Every transient now has a print step of 1 ps and sets its accuracy with the maximum step.
- **`.ic` across the tank forced 45 mA through the coil**, which gave NaN in the npn13G2 thermal node. A 1 mA current pulse of 50 ps starts the oscillator instead.
- **KVCO ripple from the taps.** The varactor's C-V step sits at a Vgs of about 0.38 V, so with the taps at 0.55, 0.90 and 1.25 V the steps fall at vctrl 0.17, 0.52 and 0.87 V, the last on the window's top edge, and the tank's swing falls from 0.34 to 0.24 V between band 0 and band 63. Group weights of 0.6 to 1 to 1 and a gate divider that gives the vb3 group 0.54 of the swing brought the ratio at tt from 1.36 to 1.62 down to 1.26.
- **KVCO ratio 1.57 at slow and 1.53 at fast.** The taps were fixed while the varactors' C-V steps move over corners. Each tap is now a replica varactor's VGS at 4.2 uA/um plus a fixed offset, and the ratio came to 1.35 at slow and 1.42 at fast (still open, see the pending list).
- **C-V step barely moves with corners.** An AC sweep put the varactor's dC/dV peak at VGS 0.355, 0.335 and 0.345 V at tt, slow and fast, a 20 mV spread rather than 0.1 V. Most of the spread came from the swing (0.64, 0.49 and 0.77 V differential at band 0 with a tail from the ladder). The tail now follows the bandgap's PTAT branch.
- **Uneven gain in the top bands.** In bands 0 to 7 no unit varactor is selected, and the vb1 group's units were as large as its own varactor, so the gain's shape changed with the unit code and the first steps of the top bands were weak. A larger vb1 varactor, 20% smaller vb1 units, a smaller vb2 group and the vb1 tap 10 mV lower brought the ratio to 1.279 at tt and 1.240 at slow.
- **KVCO ratio 1.411 at fast (open).** The 0.3 to 0.4 V step of the top and bottom bands is lowest and the 0.8 to 0.9 V step of bands 40 to 60 highest, rising with the unit code. Smaller vb3 units and a lower vb3 tap did not help.
- **vco bench power-up failed at slow and fast.** In a CI run many bands stopped with a time step too small at the bandgap's Q1, although the bench's own runs had passed there. vco_buf was not the cause. The npn13G2 self-heating node gave NaN in the first Newton step of the power-up, and source stepping did not recover. Each corner now first solves the deck without the bank, and that operating point seeds every band's run as `.nodeset`. A seed is refused unless vosc and vbg lie in their ranges and vref is near vbg.
- **vco bench settling.** The varactor gates had a 3 ns time constant, which forced 7 ns a control point. Their resistors give 1 ns now, and the bench settles 1.3 ns a point. The extra tank loss, about 3%, is estimated and not simulated.
- **Unit varactor capacitance not proportional to width**, because of about 2.4 fF a finger. The binary weights are set by finger count.
- **Equalising capacitors gave 30 to 60% of their design step**, lost to the junctions of the series switches. They were resized from a fit of measured capacitance against the band bits.
- **Overlap read 27.9% between bands 3 and 4** because those bands ran at 100 and 50 steps a cycle, whose trapezoidal errors differ by 3.6 MHz. The bench corrects each point with f = tan(pi f h) / (pi h), and 50 and 100 steps now agree within 0.1 MHz.

## Divider

- **No operating point for the divider chain.** The DC solve of the latch loops fails, so the divider bench ramps supplies, bias currents and the clock's common mode over 2 ns from zero with `uic`.
- **cml2cmos pair in saturation.** The hv PMOS load dropped 1.4 V and left the pair 0.27 V. The load is 10 um wide and the input is shifted down by two VBE.
- **Vce over the 1.6 V limit** on current sinks under vdd33 outputs (2 to 3 V by hand calculation). Each sink has a series drop resistor (18 kohm rhigh or 2.7 kohm rppd). The divider bench now reports ngspice's own npn13G2 check and the largest VDS and VGS of every MOS.
- **A `$` comment with no space before it** was read as part of the netlist. Every inline comment has a space before it.
- **cml2cmos is slow:** 530 to 555 ps from the CML input to the CMOS clock at tt.
- **Divider counted 28 for 29 at 3.7 GHz.** The modulus return crossed cml2cmos twice (about 1.1 ns) and arrived 2 ps after cell 2's sampling edge, with the returned pulse 89 ps short of two periods. cml2cmos now passes the return through a CML flop on out1 that changes half a period from cell 2's sampling edge. The chain counts right at tt and slow at 3.2, 3.7 and 4.3 GHz.
- **Retiming band at fast.** Cell 3's end-of-cycle latch rises about 35 ps slower than it falls, so the returned pulse was 1046 ps long instead of 1081. Where a retiming edge landed in that gap the pulse lost one out1 period and cell 2 did not swallow, which at fast gave 28 for 29 at 3.7 GHz. A kit buffer on modin left the gap at 35 ps, and 10 uA bleeds in cml2cmos's loads stopped the chain at slow. cml2cmos now opens the return window from the pulse's start only (a sampler, two delay latches and an OR), so modout lasts two out1 periods whatever the pulse's end does, and the chain counts right at every corner.
- **Switched mirrors at 3.1 V Vce with the switch open.** Two cascodes on taps of vdd33 stand over each switched mirror (div23_cml's modulus bit, cml2cmos's return).
- **cml2cmos input pair over its Vce rating.** One VBE of input shift and 20 kohm drops on the sinks.
- **hv copy at 3.03 V VDS and vco_buf's base sink at 3.19 V**, against the model card's 3.0 V. An npn diode stands in series with each.
- **Gate reference sink over Vce while the bias starts.** A resistor divider replaces the sink.
- **Divider bench took 12 CPU minutes.** The LFSR is event-driven and the largest time step is 7 ps. The transient is now 114 ns, three periods at each frequency after the clock settles, for 2.3 to 3.4 CPU minutes.
- **npn13G2 Vce of 1.62 to 1.66 V at fast (open)** on the CML latch tails and clock-follower sinks, against 1.6 V.
- **First count four periods long at 4.3 GHz after a stop.** While stopped, cml2cmos's sense diode drifted off, so the first clock-low phase after the start was a runt and cell 3 missed it. A 25 uA bleed that runs only while stopped fixed it at tt and fast. At slow the first count at 4.3 GHz still reads 4 periods long (open, one attempt).
- **Restart hold state.** A behavioural model of the chain, run outside the project, showed that only the state just after a div edge gives a first count equal to the modulus for every modulus and release phase. CML cells 1 and 2 are held with qa high and modout low by switched npn sinks, cell 3 is cleared and cell 4's output set. div rests high while stopped, so its rise at the stop is one extra edge, which the detector's hold covers.
- **Divider bench at 22.6 to 35.8 CPU minutes (open).** The bench now judges 32 periods with every modulus and both 28 to 31 changes and three restarts at each corner, in 336 to 346 ns against 114 ns before, against 6 CPU minutes budgeted.
- **Bias block ports.** The divider and buffer benches were written against the bias block before its preset taps, and ngspice stopped on the instance's port count. The instances now carry vpre_low and vpre_high.

## Output buffers

- **Divider clock level.** The first `vco_buf` fed `divp`/`divn` through followers at 2.28 V, but `div23_cml` expects CML levels near vdd33. The outputs are now the pair's collectors, and the followers are gone, which also saves 0.6 mA.
- **Buffer bench had no operating point** with the real divider as load, because `div23_cml` has none when its clock sits exactly at vdd33 on one side. The bench ramps vdd33 and the tank's common mode from zero over 2 ns.
- **Input pair Vce over the model's 1.6 V limit** (1.72 V at tt, 1.93 V at fast) with the bases fed from the tank's 2.4 V. The pair is now AC-coupled with a base bias that tracks vdd33, for 1.53 V at most.
- **Predriver Vce of 1.65 V at fast.** A 400 ohm level-shift resistor (from 205 ohm) brings it down, but it still reaches 1.64 to 1.75 V while vco_buf's input coupling settles in the first 10 ns (open).
- **Output tail at 10.5 mA** because of 2 V of drain voltage against 1.06 V on the diode. The tail has 190 fingers, not 200.
- **Swing read 1 to 2% high after 18 cycles** because the large mirror gate in `outbuf` takes about 40 ns to settle. The bench waits 250 cycles.

## DTC, detector and pump

- **First DTC bench had 21 ps INL.** Fixed 2 fF wire loads on each bottom plate halved the weight of the low bits. The wire load now scales with each bit.
- **DTC curve bends, INL 9.5 ps at tt.** The restore inverter's delay grows with about the square root of the ramp time, so the curve bends most when the load's ratio from code 0 to full scale is large (1.4% of range at a ratio of 8.5, 0.3% at 2). A 2.4 pF pedestal capacitor (ratio about 1.6), a 24 um restore stage with weak feedback from refd and rppd source degeneration in the ramp driver give 0.63 ps at tt and 1.33 ps at slow and cold.
- **DTC remembers the previous code.** The code switched while the load was still being reset, and idle bottom plates had no DC path. The code is now latched a delay after the falling edge, the reset device is 56 um, and idle plates are tied to the load through transmission gates. Memory is at most 0.001 ps.
- **DTC INL 2.78 ps at slow and cold with a 4 um restore stage.** The inverter switched with little overdrive at low supply and cold. Fixed as above.
- **A 20 ps maximum step gave false DTC results.** Trapezoidal ringing showed 0.38 ps of memory and pushed kit latch nodes over 1.6 V. The bench uses a 10 ps maximum step.
- **ngspice's echo prints six digits**, so delays over 1 ns lost their femtoseconds. The DTC table is written in whole picoseconds and femtoseconds.
- **DTC delay moved later.** The pedestal that INL needs lengthens the delay at code 0, so refd follows the reference by 0.9 to 2.5 ns over code and corner (0.2 to 0.7 ns before). The div edge in lock moves with it, so the logic flow times div over that window.
- **Excess pump charge from a floating source node.** The dump switch turned off before the main switch turned on. The detector now makes up lag upb, so the switches make before they break.
- **Static pump offset.** The first pump showed about -5 fC a cycle at 0.6 V. The second pump reads +4.5, +20.5 and -0.9 fC at tt, slow and fast, and the third +3.7, +14.0 and -1.6 fC; the 14 fC at slow (about 35 ps) is open.
- **Pump offset still depends on vctrl (open).** At code 16 from 0.36 to 0.84 V, about the static error at 0.6 V, the offset is 0.9 to -8.4 fC at tt, 6.0 to -4.8 fC at slow and 2.8 to -5.8 fC at fast, the largest at tt and 0.6 V (-8.4 fC, against -4.1 fC before the up switch was widened). Before the first offset fix it was 11.4 to 5.0, 17.2 to 7.0 and 10.2 to 5.3 fC. The down switch probably causes the rise at low vctrl, where it has the least drain voltage.
- **Pump bench steps too coarse (open).** The pump bench runs its charge staircase at a 50 ps maximum step and its flag sweep at 100 ps. After the offset fix it read -11.1, 2.4 and -20.1 fC of offset at code 16 and 0.6 V, with slopes of 283 and 431 uA at slow. At a 10 ps step the same decks read -5.9, 0.1 and -11.5 fC and slopes within 6% (2.0, 12.5 and -1.1 fC before the fix). Its early flag moved from 25 to 35 ps, but a 1 ps sweep at a 10 ps step puts the change between 30 and 31 ps both before and after, and at 100 ps it flickers over 16 to 24 ps before the fix and 16 to 38 ps after it.
- **Preset too slow (695 ns to 5 mV).** The dump buffer could not supply R1's current. Its tail is boosted four times during preset, with four-times output mirrors and a 250 ohm preset switch.
- **Preset could not bring C1 to vpre within 100 ns.** R1 C1 is 295 ns. The filter has a c1 port and a preset buffer of its own drives vctrl and C1 (24 and 27 ns at tt, 66 ns for C1 at slow and cold).
- **Pump current sagged at vctrl 0.9 V.** At tt it dropped 9 to 13%, and up and down differed by 6%. The unit sources run at gm/ID 18 and the switches work as cascodes, driven to levels vcp and vcn.
- **Dump runaway.** A dump node a few mV off vctrl injects about 0.9 fC/mV through the 1.3 pF of source drains. Dump is now the replica's node, held at vctrl through vbn.
- **Preset through dump latched at ground** when the sinks exceeded the sources. The preset has its own buffer.
- **Pump gain halved** because the source drains' capacitance is comparable to C2. The switches work as cascodes.
- **DC latch at code 22.** The cascode level followed vbn and collapsed with it. The levels are biased from vbp.
- **Up and down differ by 2.8% at slow (open).** Four attempts are recorded in the pending list. The best kept design gives 1.74, 2.80 and 1.40% at tt, slow and fast.
- **Pump charge per error 23 to 54% under its current.** Through the model bench's meter, code 16 gave 232, 307 and 186 uA at 0.36, 0.6 and 0.84 V at tt against 400 uA in DC. Only about 0.6 pF of vctrl's load lies outside the pump, so every femtofarad the pump hangs on vctrl takes its share of a pulse before the filter sees it. The replica amplifier's input pairs put 0.1 pF there, and with levels near 0.24 and 1.1 V each switch left saturation towards its own edge of the window, so the sources' shared drain node (about 0.5 pF) followed vctrl during a pulse and gave its charge to dump afterwards. The amplifier now takes c1 as its reference, and the levels come from replica switches whose sources sit 0.17 V from each rail (src near 1.04 V, snk near 0.2 V). The switches are L 0.2 um, the sources L 0.5 um with half the drain junction, and the pump diode runs below a replica up switch, so the sources still copy it at their lower drain voltage. A switch reaches its full current only in the last tenth of its gate edge, so the drivers' pulls to vcp and vcn are four times wider and the level replicas run at 200 uA into 8 pF. Code 16 now gives 385, 406 and 367 uA at tt, 330, 346 and 317 uA at slow and 402, 424 and 407 uA at fast (the bias current is 22.8 uA at slow and 28.4 uA at fast).
- **Up and down charge slopes differ (open).** The charge against error bends where the two switches' gate edges overlap, because the up side's drain node is the larger and vctrl moves during the one-sided part of a pulse. At tt the slopes on the two sides of the static error are 357 and 486 uA at 0.36 V and agree within 6% at 0.6 and 0.84 V; at fast they are 448 and 234 uA at 0.84 V.
- **Pump current compressed at the window's top at slow (open).** With src held 0.17 V under vdd, the up switch's gate sits near 0.44 V, so above 0.85 V it is a weak switch and its drop takes the sources' headroom. At slow, code 22 at 0.9 V reads 11% low (4% before) and the pump bench's current error is -11.1% against -4.1%. A wider switch with src 0.2 V under vdd halves the loss but costs 6% of the charge per error at tt. The up switch is now that wider switch (see the second offset fix below). At slow, code 22 at 0.9 V reads 5.9% low, and the pump bench's current error is -5.9% and its up and down mismatch -3.5%, still over the 5% and 2% limits.
- **Early flag offset of 110 ps** from the flip-flop's set-up time. A buf_1 on its clock brings it to 25 ps.
- **In-window flag always low.** The up pulse at zero error is 530 ps wide. The samplers take their flag 1.1 ns after each edge.
- **Skew between the up and down paths.** All four detector outputs are buffered.
- **Detector had no operating point at slow and cold.** The flag deck ramps its supply from zero.
- **Pump offset fix lowered the loop's gain at slow (reverted).** The 10.05 fC offset at tt, code 14 and 0.42 V was split with meters on the four steering switches: the kit flop's Q_N switches 46 ps ahead of Q, which opened the up window early and closed the down window early (about +27 fC), against about -17 fC from the pump's own first driver stages (the dump paths' nor2_2 and nand2_2 turn off later than the switches), with about 1 fC of DC mismatch. An extra buf_1 on each complement and nand2_1/nor2_1 first stages brought the locked-point offset to -1.08, 1.21 and -4.19 fC at tt, slow and fast (3.1, -3.0 and 12.4 ps). In a CI run it also lowered the charge per error at slow near 0.84 V, so loop_bandwidth read 1.485 MHz at one point against 1.5, the ten-cycle run at slow failed its charge check (376.6 against 340.3 uA, 10.7%) with one cycle of wrong sign at +5 ps, where the offset at vctrl 0.85 V sets the zero, and the 50-cycle settling runs read 29.2, 34.3 and 34.1 ps, because with the small offset the loop is still on its way back from the step when the run ends. The change was reverted, and it is owed again with the up switch's headroom at slow and a settling run that reaches its end.
- **Pump offset fixed again, with headroom for the up switch at slow.** Most of the first fix's loss at slow came from where the pump run now sits. Centred near zero error rather than -35 ps, its late-div cycles lift vctrl past 0.84 V, where the up switch leaves saturation and src rises into the sources' 0.13 V of headroom. Centred at the same error, the pump before the fix read 309 uA instead of 317 uA at 0.84 V, and the first fix 304 uA. The up switch, its dump switch and every device at its density are now 1.5 times wider (96 um), while the up level's replica keeps 6.25 uA/um, so src sits about 0.2 V under vdd and at slow the up current falls 1.5% from 0.6 to 0.85 V (2.6% before). The up side's last stages follow the switch behind inv_8s, its pull to vcp is twice the dump's, and the down switch's gate is a nor2_2 again with a 56 um pull to vcn. These two pulls balance the sides at every corner, and the detector keeps its extra buf_1 on the complements. At the locked points the offset is 0.23, 0.36 and -2.09 fC at tt, slow and fast (-0.7, -0.9 and 6.6 ps). At code 16 and 0.36, 0.6 and 0.84 V the charge per error is 366, 394 and 362 uA at tt, 324, 344 and 320 uA at slow and 391, 427 and 406 uA at fast, and the model bench's loop_bandwidth at slow reads 1.557 to 1.923 MHz. With inv_4s behind the wider stages slow read 345 uA at 0.84 V and 1.663 MHz, but the gate edges took 125 ps at tt, and tt and fast ran 6 to 14% above their figures before the first fix.
- **Loop settled later than the pump run's zero.** With the first offset fix, the 100-cycle settling runs headed for about +10, +20 and +17 ps at tt, slow and fast while the pump runs put their zeros at 3.1, -3.0 and 12.4 ps, and the ten-cycle runs' charges pointed the same way. The pump run drives refd and div through buf_2s, but in the loop refd came from the DTC's own small restore inverter and div from the divider's buf_4. The detector's flip-flops trip on their clock's edge and not at its midpoint, so the unequal edges moved the zero. Run cycle by cycle with the pump's offset fixed again, the same detector and pump read 2.8 to 4.9 fC more charge with the DTC and a buf_4 on div than with two buf_2s. refd now leaves the DTC through a buf_4, the divider's own output stage, and the settling run's div goes through a buf_4 and the divider's 10 fF wire. In that cycle-by-cycle run the zero then sits near -1, -2.5 and +5 ps at tt, slow and fast.
- **Preset buffer 35 mV short at 0.9 V.** The NMOS input pair ran out of drain voltage. Wider loads fixed it.
- **Preset span 13 mV short from finite gain.** The output mirrors' drain voltage followed the level, about 14% current error (gain about 45). L = 2 um mirrors gave +4.5/-2.3/-6.5 mV, short wide mirrors +15.1/-2.8/-17.4 mV and self-cascodes -12.6/-7.8/-22.1 mV. Wide-swing cascodes biased only in preset give -2.2, -1.5 and -1.9 mV.
- **Preset taps move by charge sharing (open).** Switching the select moves a tap by +1.8, -4.2 and +2.2 mV, which decays through the tap's 10 us filter. The worst span is 0.5908 V at fast, 1.5% short of 0.6 V, inside the KVCO calibration's 2%.
- **Pump's static offset over the window (open).** At tt, code 16, the net charge at zero error is -0.91, -10.26 and -9.17 fC at vctrl 0.36, 0.57 and 0.81 V. The detector's up and down pulses differ by 4 ps (about 1.6 fC) and the DC currents by about 1%, so most of the offset is dynamic: both switches break before they make by about 100 ps, src and snk move 70 mV in that gap, and what they give back to vctrl depends on each switch's headroom. Holding vctrl still removed only 2 of the 9.4 fC spread. Make-before-break drivers lost the charge balance (-20.1 to -38.9 fC) and were not kept.
- **Reversed sampler step at code 32.** With one gate driver per bit the MSB's pass gates bounced more, and the 31 to 32 step came out +1.3 ps. Drivers that grow with the bit fixed it.
- **Sampler delay depends on the time step.** A 50 ps step moves the delay by 14 ps, and 10 ps by 0.15 ps against 2 ps. The block run uses 10 ps, and the pump bench's window deck moved from a 100 ps step to 10 ps.

## Loop model

- **B-source braces.** `/{a*b}` expands to `/(a)*(b)`. The parameters are written in parentheses.
- **XSPICE flip-flops** add a default 1 ns delay, so the counter skipped cycles. Every flop's delays are set.
- **Divider latency.** The divider takes p launched at div edge k for the period that edge opens, but the accumulator was first built for the next period. The open-loop error jumped by 270 ps at each change of carry. The accumulator is built with a latency of 0.
- **Accumulator reset state.** Code 512 and modulus 0 after reset give wrong phase errors for two cycles. Runs start with the pump at code 0 and close the loop at reference edge 3.

- **C2 larger than designed.** The model bench measured 1.00 pF on vctrl at tt against the loop's 0.74 pF (0.25 pF of it the bank's varactor bias network), which cost about 4 degrees of phase margin. C2 is drawn at 0.33 pF.
- **Early flag polarity.** The detector's early flag is high when refd leads div, while the band search, gain calibration and LMS took it as div leading, so a cold start walked to band 0. The logic inverts the flag once at its input, and the logic bench models the detector's polarity.
- **No operating point for the regulator loaded by the running core, or for the DTC with the new detector at fast.** The model bench solves bias and regulator alone and starts the DTC run from a supply ramp.
- **Planted pump fault gave no figure at slow.** With one mirror finger of two the pump's offset put its static error beyond the fit's widest error of -80 ps, and the fit, which asked for errors of both signs about zero, stopped the model bench. The fit now asks for errors on both sides of the run's own centre (the static error), and at slow the faulted pump gives loop_bandwidth 0.82 to 1.02 MHz (caught).
- **Per-cycle frequency cannot judge 1 ppm**, because a few ps of detector residue is over 100 ppm. The hop measure uses f(band, C1) averaged over 32 cycles.
- **ngspice `^` takes the magnitude of its base,** so odd powers of (vctrl - 0.6) in the tuning fit had the wrong sign. They are written as products.
- **Races biased by 52 to 105 MHz in the hop model.** The detector was not held through a restart, so races paired div with the wrong refd edge, and a race's first div edge left out the divider's delay. The model now holds its detector through the restart and start edge and adds the delay.
- **Model LMS drifts the DTC gain about 10% low (open).** The model's detector has no early-flag sampler delay, so the 18.5 ps static offset biases the flag, and the warm hops keep a 4.6 ps wobble at 5 MHz (about 47 ppm over 32 cycles) that never meets 1 ppm. lock_time therefore misses in the model bench.
- **Hops depend on the time step (open).** A 1 ns step chose bands 43 and 25 where 0.5 ns chose 42 and 24.
- **The drop across R1 moves the pump's charge.** Same-sign pulses like a step's gave 9 to 16.5% less down charge and 10 to 22% less up charge than the fitted pump at tt, with -77 to +69 mV across R1. The model's pump does not carry it yet (open).
- **Two benches in one `signoff sim` output folder** clash: the second run empties the first's folder. Each run gets its own `--out`.

## Whole synthesiser

- **No operating point for the whole synthesiser.** Besides the divider, the solver found no operating point of the regulator loaded by the oscillator core, and bisecting by block gave different culprits for different element orders. A transistor run therefore starts from three partial operating points: everything but the divider with the regulator replaced by a 2.4 V source, the bias block and the regulator with the core's current as load, and the divider settled alone from ramped supplies. The run then begins from those voltages as initial conditions.
- **vctrl left its preset value in the first transistor runs.** An operating point ignores `.ic`, so the filter's capacitors came out at 0.98 V and pulled vctrl there, which read a KVCO of 10.6 MHz/V. A source now holds vctrl in the operating-point run.
- **The first divider cell did not swallow for p0 in the whole synthesiser.** In the first ten-cycle run at tt every period set to 29 counted 28. The cause was the modulus return's timing at 3.7 GHz (see Divider), and the ten-cycle run now counts every period right at tt.
- **Ten-cycle run stopped at the slow corner.** The transient ended at 14 ns with a time step too small in the first CML divider cell. With the divider's ramps and keep resistors the ten-cycle run reached its end at slow before the last block changes (0 miscounts, 0 wrong of 6), and has not been rerun at slow since.
- **No operating point at the fast corner.** The operating point of the synthesiser less its divider failed at the bandgap's Q1. The bias block's own operating point then seeded the start state as `.nodeset`, which converged at fast but later failed at slow (see below).
- **Transistor pump slower than the model.** The first settling run's charge per cycle fitted about 290 uA with a -2 fC offset against the model's ideal 400 uA, so the responses to a 100 ps step differed by 28.4%. The model now fits its pump from a pump run at the corner.
- **Ten-cycle run out of lock.** The accumulator left reset 1 ns before alignment, so every edge carried about -330 ps. An open-loop run with the accumulator running now places the reference, and the pump runs three edges before alignment.
- **Ten-cycle preset at 0.94 V.** The band was picked on the true tuning curve, but the 5 ps step lowers the oscillator by 4.2 MHz. The band and preset are picked for the step-lowered target, and vctrl sits at 0.62 V.
- **Coarse band fit picked a band with vctrl below 0.3 V.** The loop bench refits each picked band and picks again until the choice settles.
- **Placed reference edge came before the accumulator's release** once the DTC's delay grew. The tank kick moved to 1 ns and the release to 0.3 ns.
- **Behavioural loop stalled at 38.77 ns.** With 1 ps gate delays the divider model's hold edge fell within rounding of a reference breakpoint and ngspice stopped advancing. The model's gate delay is 1.0173 ps.
- **Co-simulated accumulator unloaded in CI.** ngspice lowercases the d_cosim `sim_args` path, so from a run folder with capitals (`/tmp/ci.ss2N`) the accumulator never loaded and the loop stopped at 47.5 ns. The path is now relative to the run folder, a run folder with capitals fails the run, and a co-simulator that never started fails it too.
- **Time step too small at 644.42 ns.** With 5 ps steps an event launched by the picosecond-grid delays of gates, bridges and reference corners fell within rounding of a later time point. The step is 5.0618034 ps, off that grid.
- **Model divider fit stopped at slow.** The moment the divider takes its modulus bit did not come out the same in every period, and the fit refused it. The sampling window now carries every interval seen, and the model takes p at the later bit's window centre.
- **Charge per error 21% below the pump fit.** The model's pump was fitted with vctrl held by a source, which read 438.6 uA at code 16 against 345.7 uA in the ten-cycle run, and the run's check counted the charge that lands on the pump's own output capacitance (about 120 fF) as delivered. The pump is now fitted through a meter into the real filter, bank and wire with vctrl free and its errors taken about the static error, the check leaves the pump's output capacitance out of C2, and it compares with a pump run at the ten-cycle run's own vctrl. At tt the charge per error then came within 3.3% of the pump, and the settling run within 7.2% of the model.
- **Loop bench ran at code 16.** The gain calibration chooses code 14 for band 32 at tt, so the bench ran the loop about 14% faster than the logic would. It now runs at the code that pll_gain chooses from the fitted band's KVCO.
- **Settling run cut short of the static error.** At tt the settling run read 13.8 ps over the last ten of 50 cycles after the step, but the loop was still on its way to the error that cancels the pump's offset (-29.0 ps at the locked code and vctrl), which the model nears only after 90 cycles. The bench now takes the larger of the run's last ten cycles and that static error, from the pump run at the same code and vctrl. With the pump's offset fixed and the run 100 cycles long (below), the settled error at tt is 2.857 ps.
- **No operating point for the loop bench at slow and fast.** After the pump's last change, the start state's operating point at slow (the synthesiser less its divider, seeded with the bias block's own point) failed at the bandgap's Q1 after gmin stepping, source stepping and the transient operating point, at a cost of 4.9 CPU minutes. At fast the settling run's open-loop run failed there in its own first operating point. The bias block alone reaches the same point (vbg 1.200, 1.204 and 1.198 V at tt, slow and fast) whether its solver starts from the off state, from half its core voltage or from nothing, so the trouble lies in the solver among the other blocks and not in a second state of the bandgap. The start state therefore solves the bias block and regulator alone first and checks them (vbg 1.1 to 1.3 V, vref within 5 mV of vbg, vosc 2.2 to 2.6 V). The rest of the synthesiser is then solved with the bias block's taps held by sources and its outputs by current sources at that point, and the bias block and regulator once more on the loads and core current found there, which is checked again. The settling run holds the bias block's nodes at its own point with `.ic` while it finds its start, and every transistor and settling run fails when vbg, vref or vosc leaves its range. The start state at slow now takes 0.3 CPU minutes, and at fast, where the old start had converged, the open-loop run's errors moved by under 0.2 ps with the same band and preset. At fast the settling run's first operating point still needs source stepping. The loop bench then ran to its end at slow and fast, in 38.8 and 45.4 CPU minutes.
- **Model 21.4% from the settling run at slow (superseded).** The two agree within 5 ps for 20 cycles after the step, and then the model moves on towards the pump run's static error (-32.5 ps from 13.02 fC at code 19 and 0.56 V) while the settling run stays near -0.6 ps. The ten-cycle runs' charges against their errors also point to a smaller offset in the whole loop than in the pump run (about 1.2 fC at slow and 4.2 fC at fast, a fit over ten cycles). The pump run's offset, which also sets lock_corners at slow and fast, is owed an explanation. With the pump's offset fixed the model's pump no longer carries that offset, and the slow settling run agreed with the model within 16.79% over 100 cycles.
- **Settling run too short for the filter's zero.** Fifty cycles after the 100 ps step the loop is still on its way back (the model needs about 90 cycles to come within 8 ps), so the run now goes on for 100 cycles, at about 17 CPU s a cycle. A phase-integral oscillator with the divider's count in the co-simulation, which frees the time step, was tried to cut that cost. Over 28 cycles at tt it took 240 CPU s against 378 s for the quadrature oscillator at its fixed 10 ps step, but with a 100 ps largest step its errors scattered by about 4 ps from cycle to cycle and returned from the step about 8 ps faster by cycle 19. A fixed 20 ps step on that oscillator took 280 s with the same faster return, and with the charge tolerance at 0.1 fC and trtol 1 the run took longer than the fixed 10 ps step. The transistor DTC, detector and pump set the cost, so the settling run keeps the fixed step.
- **Model slower than the loop's answer to a step at the window's bottom (open).** With the pump's offset fixed again (the up switch widened) the settling runs come back from the 100 ps step at about 4 to 5 ps a cycle against the model's 7, for 36.50% at tt and 31.39% at fast against 20%. At tt the loop locks at 0.42 V, and the step's down pulses pull vctrl to 0.353 V, where the pump's down current is compressed: the charge per error falls from 311 uA in the step's first cycle to about 180 uA over the next ten. The model's pump is fitted at the locked vctrl with errors within 20 ps, so it keeps about 330 uA. The same run with the DTC's old output stage or with a buf_2 on div moves by under 6 ps over the first 14 cycles, so the pump sets it. With the first offset fix the same 100-cycle runs gave 17.97% at tt and 13.59% at fast. A pump whose down current holds below 0.36 V, or a model pump fitted over the window, is owed.
- **Ten-cycle run at slow over its charge check (open).** At slow the whole synthesiser on transistors needs vctrl 0.85 V in the band that the fitted oscillator picks for 3.70 GHz (the fitted oscillator puts it at 0.557 V), where the up switch is compressed. Its charge per error is 418.1 uA against the pump run's 369.5 uA at that code and vctrl (13.2%, limit 10%), and its charges at +3 ps of error are already negative, so the bench exits and no loop row counts at slow. The run counts 0 of 10 periods wrong and judges 0 of 6 cycles wrong. With the first offset fix and the DTC's old output stage it read 10.7% with one wrong cycle at +5 ps.
- **Fitted oscillator about 4 MHz above the loop.** The oscillator fit had none of the top level's tank wires (8 fF a side). With them, band 14 at slow comes within 0.8 MHz of the whole synthesiser. At tt the fitted lock point moved from 0.42 to 0.54 V, where the pump's offset gives +11 ps, so lock_error_ps rose to 14.835 ps in one run (still met).
- **Metered charge refused the ten-cycle run's first window,** which began before time zero. That cycle is before alignment and not judged; its window now starts at the run's start.

## Ten-cycle run's operating point lost at a second vctrl

In CI the loop bench stopped at tt on the ten-cycle run's start-state hint: the whole synthesiser's
operating point at 0.614 V failed gmin and source stepping on the core's npn (timestep too small),
where the open-loop run's at 0.656 V had converged. The hint now seeds its search with the last
operating point found in the same run (.nodeset of every circuit node), and the same deck converges
in 6 s of CPU instead of failing after 300.

- **vco bench stopped at fast on bands 40 to 63.** Each of those bands failed at its first time point with a time step too small on vctrl. The varactors use the kit's NQS model (rfmode=1), whose channel charge is not carried from the operating point into the first time point. Started at 0.3 V, where the channels are inverted, vctrl jumped by about 0.5 V within 10 fs in every band, and with rfmode=0 it did not move. At fast, where two unit groups sit on vctrl, the first time point did not solve at all, and small changes (vctrl at 0.2999 V, or no wire load on vctrl) moved the failure from band to band, so the bias block's new taps only reshuffled the solver. The sweep now runs from the top of the window down and starts at 1.0 V, where the channels hold almost no charge (started at 0.9 V the jump is 0.35 mV), and every point settles from the same 0.1 V step.
- **vco bench over its CPU budget.** It read 26.0 to 36.5 CPU minutes a corner against 20. The band decks now use KLU, which gave the same frequencies within 10 kHz in 21% less CPU time. A start-up kick of 11 mA for 60 ps leaves the tank near its final swing, so the first window starts 2.5 ns after the operating point instead of 4.3 ns. Each band then simulates 19.4 ns instead of 21.2 ns, at the same time step, 1.3 ns of settling and 1.3 ns of window at every point.
- **KVCO ratio depends on the direction of the sweep (open).** Each control point settles for 1.3 ns after its 0.1 V step, against the varactor gates' time constant of about 1 ns, so every point still carries part of the step before it. Swept up, the bench read 1.280 at tt and 1.240 at slow. Swept down as above, it read 1.369 at tt, 1.385 at slow and 1.465 at fast. Runs of one transient per control point, with vctrl held from the operating point and the window 4.0 to 5.3 ns after it, read 1.332 at tt on bands 1 and 63 and 1.298 at slow on bands 40 and 63, the bands that set both sweeps' extremes. The same runs with the window at 2.5 ns moved one point by 0.16 MHz, which alone moves a gain by 5%. The taps also follow vctrl through the varactors: vb3 moved by 7 to 10 mV over a run at fast, held there by its 10 pF filter. The ratio row is therefore measured to about 5% as the bench stands, and settling that holds each point within 0.02 MHz is owed.

- **Hops over 6 us to 1 ppm in the logic bench (open).** Once the retimed accumulator joined the one-state hop, the hop from 3.60 to 3.78 GHz reached 1 ppm in 6.44 us at tt and 6.91 us at fast. The retiming is not at fault. It moved the race offset that the cold start measures, and the lock time follows that offset: with the old offset the joined logic reaches 1 ppm in 4.74 us at tt, and the logic before the retiming takes 6.65 us with the new one. The cause is the DTC code, gain * (1 - residue), whose mean is half the gain. Every LMS step therefore moves the mean reference delay by half a code (about 0.2 ps), and while LMS takes up the few codes left after the hop's gain scaling, the loop follows a phase walk of about 1 ps a microsecond, which is 1 ppm. Holding the mean delay in the bench's DTC while LMS ran brought the hop to 3.71 us whatever the offset. A code centred on mid-scale, 512 + gain * (1/2 - residue), gave 3.58 to 4.80 us in every hop at tt, slow and fast in a trial, but it puts div about 0.1 ns later, so the divsweep case no longer spans 0.9 to 2.5 ns at tt and slow, and the model's race offset moves with it. That change is not made.
- **Cold start one band from the nearest at slow (open).** The 1024-cycle search picks band 14 for 3.70 GHz, but the hop search that ends the cold start settles on band 13. Its last 64-cycle race rejects band 14, which lies only 0.17 MHz above the race's threshold at 0.6 V, because the fixed half step of 4.75 MHz is smaller than the half step between bands 13 and 14 at slow (5.18 MHz). That is inside the 1 MHz of restart phase that a 64-cycle race resolves, so the side follows the restart phase and the race offset, which the retiming moved.

- **Divider bench at 22.5 to 35.1 CPU minutes.** The core runs for the tank's swing and the bias block's operating points took 0.2 to 0.25 CPU minutes, so the 346 ns transient set the time, at about 3 CPU s a simulated ns at tt. The kit's PSP model took about half of it, and every device is evaluated at every step, whether the divider runs or is held. The npn rating check, the saved vectors and the detector's flip-flops as clock loads cost nothing measurable. ngspice lowers trtol to 1 in any deck with XSPICE devices, here only the stimulus rings, which took a third more iterations, so trtol is set back to its default of 7. KLU solves the same steps 10 to 13% faster than the sparse solver. The largest step is 9 ps in place of 7 ps. Over the first 40 ns at tt a 10 ps step moved the chain's edges by at most 1.4 ps, but with the modulus fault applied it stopped at the end of the ramp with a time step too small in vco_buf. The transient is also shorter. The stimulus rings are set back to the sequence's start while the divider is stopped, so nine judged periods at each frequency hold every modulus and both changes (ten were needed for an unknown phase), and each frequency stops on the first reference edge after its periods instead of one later. The holds, restarts, bias block and ratings are unchanged. The transient is now 298 ns, for 9.0, 8.3 and 12.3 CPU minutes at tt, slow and fast on a loaded machine, still over the 6 budgeted (open).

- **Model hops not built.** The logic gained the kit's clock gate (sg13g2_lgcp_1), but the hop run still compiled the logic without the kit's cell models, so iverilog stopped and every hop printed the whole run as its lock time. The hop build now reads the kit's Verilog cells as libraries, as the logic bench does. With it the warm start at tt did not end in lock within its 27.5 us.
- **Model bench over its CPU budget.** At tt on a loaded machine the block runs took 15.6 CPU minutes before the hops: five pump runs 5.5, the divider 3.5, the preset 1.9, the oscillator bands 1.7, the six filter points 1.1, the DTC 1.0 and the detector 0.9. Each transistor run also pays about 4 s of reading and an operating point that needs gmin stepping (about 10 s for the pump decks). The preset run now takes 1 ns steps (settling times within 1 ns and levels within 0.1 mV of the 0.1 ns run, a third of the CPU), the filter's three control voltages at each load share one ngspice session, and independent runs go side by side on two threads, which shortens the wall time but not the CPU time. Three errors instead of four for the pump's sag and its other codes moved their fitted current by 1.5 to 3.4% at tt, so every pump run keeps four. A larger pump step does not serve either: 20 ps read the charge slope 1.8% high and 50 ps 7%, and a tighter trtol at 50 ps took more time than the 10 ps step.
- **Sampler delay in the model's detector (open).** An early flag that samples the detector's up output delayed by the measured threshold of the logic's sampler code (linear between the detector run's six codes) was tried in the hop deck, with the code brought out of the co-simulation. The hop run then made almost no progress (0.2 us of simulated time took minutes against 0.2 s), and no time was left to trace why, so the hop deck keeps the flag clocked by div.

## Model bench's bias deck written twice at once

Under the planted pump fault at tt, the model bench stopped on a bias deck with a stray `end` after
`.end`. Since its block runs go side by side, the preset run and the oscillator fit each wrote and
ran `bias.sp` in the same folder, and one write cut into the other. The preset run now names its
own bias deck, and the oscillator fit takes the operating point that its runner already holds.
