Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases through it. The first table holds the findings of that review, the second the cases of a later reading of the plan, the third the findings of a reading of the first closed loop, and the fourth the findings of a reading of the calibrated loop and of the plan revised for it. Each row gives the failing case, its severity, the fix that is now in the design (or the reason for none) and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At N = 29.6 the div edge falls 0.1 to 0.4 ns after the rising reference edge. A carry launched on that edge by a kit flip-flop changes inside the same window, so some periods take the old modulus and a whole oscillator period (270 ps) lands on the detector.
     - serious
     - The carry and the DTC code are launched on the falling reference edge, the modulus bits are retimed by div, and the code is delayed one reference cycle to meet the count it corrects (``rtl/pll_sdm.sv``).
     - Icarus bench of ``pll_sdm`` with the div edge swept 0 to 1 ns after the reference at N = 29.6, 29.001 and 29.999, comparing count and code every cycle (``tests/test_pll_sdm.py``, passes). Logic bench: the div edge swept 0.05 to 1.01 ns after the reference at N = 29.6 and 29.001 with the whole logic, error under 2 ps pk-pk at every step (pass). Ten-cycle run on transistors at tt: 0 miscounts in 10 periods (lock_count). The 100-cycle settling run's largest error over its last ten cycles is 2.857 ps and the pump run's static error at the locked code and vctrl is -0.692 ps, so lock_typical is met. At fast the ten-cycle run also counts 0 miscounts in 10 periods and lock_corners reads 6.586 ps (met). At slow it counts 0 of 10 wrong, but the bench fails on the ten-cycle run's charge check, so lock_corners has no figure there (pending).
   * - 2
     - A plain binary band search ends beside the target, 7 to 17 MHz off with the race's fixed offset, and vctrl settles outside the window. A target beyond band 63 makes auto-relock search without end.
     - serious
     - Races compare against the target offset by half a band step, the fixed offset is measured at cold start and subtracted, the last two bits race 64 cycles, and a final edge race sets band failure with no retry.
     - Logic bench cases: targets 0.5 MHz either side of two band boundaries end on the nearest band or its neighbour with vctrl 0.436 to 0.728 V at tt, and a target beyond band 63 ends in band failure with no race for 20,000 cycles (pass at each corner's figures). The model's hops for row settled_control run outside CI (``make model-hops``) and give no figure yet (pending).
   * - 3
     - A 32-cycle KVCO race is uncertain by 30%, which moves fc to 1.35 MHz after a hop, and a 4-bit icp could not raise a low-gain corner.
     - serious
     - KVCO races of 1024 cycles, icp of 5 bits with 400 uA at code 16 (``cells/cp.spice`` has the 5-bit pump).
     - Logic bench case: KVCO of 24, 32 and 40 MHz/V with 20 start phases each is measured within -0.98 to +1.14%, and icp is 21, 16 and 13 every time (pass). The model bench's loop_bandwidth row takes the code that rule picks, at both ends of a 2% error, at vctrl 0.36, 0.6 and 0.84 V: 1.54 to 1.93 MHz at slow (met). The loop bench runs at the code the rule picks for its band.
   * - 4
     - The varactor taps and vref come from the bias block on unregulated vdd33, and 1 mV on a tap costs 1.5 ps pk-pk through the loop.
     - serious
     - Each tap and vref is low-passed in rppd and cap_cmim below 30 kHz inside ``cells/bias.spice``.
     - Not built yet: the ripple bench (row supply_ripple) is pending.
   * - 5
     - 8 mA of output current gives exactly 400 mVppd at tt and 381 mV at the slow corner.
     - serious
     - A 10 mA output pair with its own 1 mA predriver (``cells/outbuf.spice``).
     - Buffer bench at 3.78 GHz, driven by ``vco_buf`` and loaded with pad, ESD and 100 ohm, at every corner (row output_swing): 521.7, 527.6 and 509.4 mVppd at tt, slow and fast, and 469 mVppd with slow devices and fast passives at 125 C.
   * - 6
     - Varactor groups 0.2 V apart give a gain ratio of 1.45 to 1.70 against the 1.3 row once the tank's swing averages the C-V steps.
     - serious
     - Groups 0.35 V apart (taps 0.55, 0.90 and 1.25 V) and unit varactors switched in eight steps (``cells/vco_bank.spice``).
     - One band measured at tt in 0.1 V steps before the bank was finished (ratio 1.48 in band 0 with the groups as first drawn), then the vco bench at every corner (row kvco_ratio): 1.259 at tt, and 1.571 and 1.526 at slow and fast, which stand in the pending list.
   * - 7
     - 64 bands of seven points each run 45 to 70 minutes a corner at the plan's own rate, past a bench's default 30 minutes.
     - moderate
     - One transient per band with vctrl stepped through the seven values, bands split over four processes, 100 steps a cycle only in the bands that set the range rows.
     - The vco bench's CPU time: 3513 s at tt and 3907 s at the slow corner over four processes (15 and 16 minutes of wall time), recorded in the bench notes of the README. Its time limit is 80 minutes for a loaded machine.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The KVCO races at the top and bottom varactor segments need N of 31.4 to 32.0 and 27.2 to 27.8, which the divider (28 to 31) cannot make, so KVCO reads about zero. Six bits of fraction resolve only 10% of a band's span.
     - serious
     - KVCO is to be measured in the bands that searches to 3.60, 3.69 and 3.78 GHz select, with an 8-bit search over 20 MHz either side, and the bandwidth row is to take its icp codes from the logic running that calibration.
     - ``pll_gain`` measures in the bands that searches to 3.60, 3.69 and 3.78 GHz select. Logic bench: the KVCO cases and the cold start with every calibration (pass).
   * - 2
     - The first search after power-up runs with the 0.5 ns race offset still unknown, so an early bit can pick a band 13.9 MHz off, vctrl settles near 0.17 V, the edge race may set band failure, and the offset is never measured.
     - serious
     - The first band search after reset is to race 1024 cycles, which leaves about 0.2 MHz of offset.
     - ``pll_seq`` and ``pll_band`` race the first search 1024 cycles. Logic bench: cold start with every calibration, which ends on the nearest band with vctrl in the window at each corner's figures (pass).
   * - 3
     - With 5% pump mismatch the loop rests at a 15 ps static offset, the early flag is constant below 11% DTC gain error, and sign-sign LMS stops far from the right gain.
     - serious
     - The flag's sampler is to get an adjustable delay servoed to a 50% flag, the model is to carry 20 ps of offset, and the noise budget is to use the resulting gain error.
     - ``pll_lms`` servoes the flag sampler's delay to a 50% flag. Logic bench: with 5% pump mismatch in the bench's loop the sampler's threshold lands within 0.5 ps of the static offset at each corner (pass). The detector's sampler delay is still fixed in ``cells/pfd.spice`` and the noise budget is not built (both pending).
   * - 4
     - On integer channels (3.625 and 3.750 GHz) the residue never changes sign, every sign-sign update goes one way, the gain saturates and a healthy part reports calibration failure.
     - serious
     - LMS is to accept an update only when the residue's sign differs from that of the last accepted update, and the logic bench is to hop from 3.750 GHz.
     - Logic bench: a hop to 3.750 GHz keeps the DTC gain at 567 over 8000 cycles with no calibration failure, and the hop back re-converges (pass). Near an integer (N = 29.001) LMS takes 1.86 ms at slow and 3.87 ms at fast from a gain of 580, against the bench's 4 ms bound.
   * - 5
     - The lock detector is to count cycles within a window, but the detector gives the logic only a sign, and a loop stuck 10 MHz off slips once in 370 cycles, so 64 clean cycles report a false lock.
     - serious
     - The detector is to get an in-window output from flops that sample up and dn after a stated delay, wider than the static offset plus the uncalibrated DTC error, and the model is to use the same definition.
     - ``pll_lock`` counts 64 cycles of the detector's in-window flag, which ``cells/pfd.spice`` now makes from two samplers. Logic bench: a loop stuck 10 MHz off sets no lock in 4000 cycles on either side, and pull-in from 4 MHz either side locks only after 64 in-window cycles (pass).
   * - 6
     - At 30% overlap a target on the boundary of bands 31 and 32 is decided by the first 32-cycle race alone, so the chosen band can be 6.7 MHz off and vctrl can settle 4 mV from the window edge.
     - serious
     - After the sixth bit the search is to repeat a 64-cycle race at the adjacent boundary that an earlier bit decided and move one band if the result differs (0.54 us inside the 6 us budget).
     - ``pll_band`` repeats the 64-cycle race at the boundary an earlier bit decided. Logic bench: the boundary cases (pass). The model's hops beside band boundaries run outside CI and give no figure yet (pending).

Review of the first loop
------------------------

The first closed loop was read against the specification: its netlists, its benches and the way each figure was obtained. Each row gives the failing case, its severity, the fix now in the design and the test or run that covers it, with what that run gave.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With p1 = 0 and p0 = 1 the chain counted 28 for 29 at 3.7 GHz and right at 3.4 and 4.2 GHz, and its bench ran at 4.2 GHz only.
     - serious
     - cml2cmos passes the modulus return through a CML flop on out1 that changes half a period from cell 2's sampling edge, and the sampling windows are measured by a delay sweep on each cell's modin (``make divider-window``).
     - divider_count from vco_buf at 3.2, 3.7 and 4.3 GHz in one transient: 0 miscounts at tt, slow and fast (met), after cml2cmos opened the return window from the pulse's start only. The planted fault (one cell's modulus bit inverted) makes the row fail. The window sweep at tt before the last cell changes: no miscount with delays up to 0.75 to 1.01 of the sampled period on cells 1 and 2 and the return, and 0.5 to 0.67 on cell 3; not run at slow and fast.
   * - R2
     - The ten-cycle run released the accumulator from reset 1 ns before the aligned edge, so every edge carried about -330 ps and the run was out of lock.
     - serious
     - An open-loop run with the accumulator running places the reference, the pump runs three edges before alignment, the run keeps a fixed 5 ps step with the band and preset picked for the frequency that step shows as N times the reference, and the reference moves 40 ps late and early for three cycles each.
     - Ten-cycle run at tt: first judged error 0.7 ps, 0 miscounts in 10 periods, vctrl in the window in the judged cycles, and the run passes its own checks, so lock_count and lock_sign are judged at tt. At fast the first judged error is 0.9 ps with 0 miscounts and 0 wrong of 6. At slow the run counts 0 of 10 wrong and judges 0 of 6 wrong, but it sits at vctrl 0.85 V and fails its charge check (pending).
   * - R3
     - The wrong-sign count took only disagreements, so a pump with a dead source or a run with no judged cycle read 0.
     - serious
     - ``pll/loop_measure.py`` fails the count unless each sign is judged in at least three cycles.
     - ``tests/test_loop_measure.py``: a known answer, a one-sided input and an empty input, both of which must fail (pass). The loop bench's lock_sign row at every corner.
   * - R4
     - The settling run took a typed divider delay table that fell back to tt, an ideal 400 uA pump and typical filter values at every corner.
     - serious
     - The model bench and the loop bench take every parameter from block runs at their own corner through the sign-off netlist (``model/blocks.py``): pump charge per cycle with its offset, filter elements, divider delay and sampling moment, DTC delay per code, oscillator in nine bands. An unknown corner fails.
     - The pump is fitted through a meter into the real filter, bank and wire with vctrl free, about its static error, at codes and control voltages the calibration can reach. The model bench gives loop_bandwidth 1.61 to 2.03, 1.56 to 1.92 and 1.63 to 2.08 MHz and phase margin 59.4 to 59.9, 60.2 to 60.5 and 57.2 to 58.9 degrees at tt, slow and fast (met). The planted pump fault (one finger of two in the output mirror) drops the bandwidth to 0.93 to 1.06 MHz at tt, 0.80 to 0.99 MHz at slow and 1.03 to 1.19 MHz at fast, where loop_bandwidth catches it. At slow the faulted pump's static error lies beyond the fit's widest error, so the fit takes its errors about the run's own centre (``tests/test_model_fit.py``).
   * - R5
     - The agreement step landed on the pump's turn-on, so six cycles of wrong charge counted as model error (28.4%).
     - serious
     - The settling run and the model both step one reference edge by 100 ps from lock, seven edges after the pump turns on, and compare from that edge on. The model is also replayed on the ten-cycle run's edges.
     - Loop bench over 100 cycles after the step: 36.50% at tt and 31.39% at fast (16.79% at slow, where the bench fails on its ten-cycle run), missed because the step pulls vctrl to 0.353 V at tt, where the pump's down current is compressed, while the model's pump is fitted at the locked vctrl (pending). Cycle by cycle against the ten-cycle run the model agrees within 12.87%, 22.54% and 6.70%. The pump run's static offset at the locked code and vctrl is 0.23, 0.36 and -2.09 fC at tt, slow and fast, and the settled error is 2.857 ps at tt and 6.586 ps at fast (met).
   * - R6
     - The pump sagged 9 to 13% at vctrl 0.9 V and up and down differed by 6% at tt, with 0.24 V of headroom at slow, and its replica matched only at code 16.
     - serious
     - Unit sources at gm/ID 18, switches working as cascodes driven to levels, replica segments switched with the icp bits, disabled segments biased into the dump node (``cells/cp.spice``).
     - The pump bench over 0.3 to 0.9 V and codes 12 to 22 (the range calibration can choose): current within +3.29, -5.88 and +3.89% of its code at tt, slow and fast, up and down within -1.87, -3.53 and -1.42% (slow missed on both, pending). Charge per error through the model bench's meter at code 16 at 0.36, 0.6 and 0.84 V: 366, 394 and 362 uA at tt, 324, 344 and 320 at slow and 391, 427 and 406 at fast, where it was 186 to 307 uA at tt before the levels were moved.
   * - R7
     - The DTC code changed while its load was being reset and idle bottom plates floated, for 9.5 ps of INL and 1.9 ps of memory.
     - serious
     - The code is latched a delay after the falling reference edge, after the load has settled, a 56 um reset device, and a transmission gate from every idle plate to the load (``cells/dtc.spice``).
     - The dtc bench prints INL and memory from ``pll/dtc_measure.py`` at every corner: INL 0.63, 0.82 and 0.38 ps and memory at most 0.001 ps at tt, slow and fast, and INL 1.33 ps at slow and cold (met).
   * - R8
     - Fixed taps against varactor steps that move with corners gave a KVCO ratio of 1.57 at slow and 1.53 at fast, and the vco bench fed ideal taps, regulator and tail current.
     - serious
     - Taps from replica varactors plus fixed offsets in ``cells/bias.spice``, equal degeneration drops in the core's tail mirror, a PTAT tail, and the bias block and regulator in the vco bench's deck. No amplitude loop is built.
     - kvco_ratio from the vco bench with the bias block and regulator in its deck: 1.279 at tt and 1.240 at slow (met) and 1.411 at fast (pending, with its attempts). The varactor's dC/dV peak was found to move only 20 mV over corners, so most of the spread came from the swing, which the PTAT tail now tracks.
   * - R9
     - The bandgap's start-up device sat at 3.465 V against its 3.0 V rating at fast, and cml2cmos's idle input side was estimated over its Vce rating.
     - serious
     - An rhigh divider replaces the pull-up, the bandgap pair is cascoded, and every block bench checks ratings by simulation.
     - Each block bench checks its devices by simulation. The startup bench ramps vdd33 over 100 us up and down and checks every MOS Vgs, Vds, Vgd and npn Vce of bias, regulator and core at six corners (no excess). The dtc bench turns on the model cards' own checks (SWSOA) with a probe device (no excess at six corners). The vco bench checks four bands (no excess). The divider bench reports ngspice's npn13G2 check and the largest VDS and VGS of every MOS: at fast 18 npn sit at 1.62 to 1.66 V against 1.6 V, and the output buffer's predriver reaches 1.75 V while its coupling settles (pending). The pump's gate voltages reach 1.49 V in switching at fast, not yet judged against the card (pending). Drain and source to bulk limits of the hv devices are not checked.
   * - R10
     - At the first loop's rates the full set of benches with its faults would take about 600 CPU minutes against CI's 240.
     - serious
     - Each bench is planned from its measured CPU seconds per simulated nanosecond and prints its CPU minutes.
     - Every bench prints its CPU minutes. In the last CI run: vco 19.3, 21.9 and 22.6 at tt, slow and fast (20 budgeted), divider 4.5 to 6.7 (6), dtc 3.0 to 3.1, model 9.4 to 9.6 (8), loop 54.4, 54.2 and 61.8 (18, of which the 100-cycle settling run takes about 28), logic 8.8. The whole run took 340 CPU minutes with the planted faults, over the 240 budgeted (pending).
   * - R11
     - An in-window flag sampled only after the reference edge reads the same for a small error and for any lead of div, so a lead-side pull-in could declare lock.
     - moderate
     - Two samplers in ``cells/pfd.spice``, one 1.1 ns after refd and one 1.1 ns after div, feed ``pll_lock``.
     - The pump bench prints the flag's width on each side (360/320, 580/600 and 260/260 ps at tt, slow and fast). The logic bench's pull-in cases from either side and its loop stuck 10 MHz off (no lock flag in 4000 cycles), with the flag as the bench models it (pass).
   * - R12
     - A disabled pump segment's gate sat at vdd, so each icp change or preset release waited about 42 ns for its gate to recharge.
     - moderate
     - Disabled segments stay biased and steer their current to the dump node.
     - The pump bench prints the charge per cycle for six cycles after preset release and after icp goes from 16 to 22 (turn-on error 10.4, -3.6 and 6.4 fC after release at tt, slow and fast).
   * - R13
     - In the ten-cycle run vctrl fell from 0.72 V to 5 to 36 mV within two cycles and stayed there, so its charges and sign count were judged on a railed loop.
     - serious
     - The ten-cycle run fails when vctrl leaves the 0.3 to 0.9 V window in a judged cycle, prints vctrl at each judged edge and the charge per cycle against the error, and fails when their ratio is more than 10% off the pump current measured at that code and corner in the same bench.
     - Ten-cycle run at tt: vctrl stays in the window in every judged cycle, and the charge per error is 328.3 uA against 338.9 uA from the pump run at the same code and vctrl, -3.1% (within 10%), and 9.8% at fast. At slow it is 418.1 uA against 369.5 uA (13.2%), so the bench fails there (pending). The check counts what passes the pump's own output capacitance, as the pump fit's meter does.

Review of the calibrated loop
-----------------------------

The calibrated loop and the plan revised for it were read again for the circuits that calibration needs, the hop, and the operating points each figure holds at.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The loop bench's settled error was taken at one operating point (locked vctrl 0.42 V at tt, band 32, N 29.6), while at code 16 the pump's offset runs 0.9 to -8.4 fC over 0.36 to 0.84 V, about -22 ps at 0.84 V.
     - serious
     - ``pll/loop_measure.py`` forms the settled error as the settling run's last ten cycles about the run's own static point plus the worst static error over the window (pump runs at the calibrated code over 0.36 to 0.84 V and the ten-cycle run's own zero), with signs, and the loop bench prints it as ``loop.settled_error_ps`` beside ``loop.lock_error_ps``. The pump's offset is not yet within 2 fC (three attempts recorded in the failures notes), so lock_typical still reads the former figure.
     - Loop bench at every corner (CI run), both figures printed; lock_typical moves to the new figure with the pump's offset fix (pending cp_offset).
   * - S2
     - The logic calibrated circuits that were not built: presets at 0.3 and 0.9 V, the sampler delay, the divider restart and the detector hold.
     - serious
     - Preset select from bias taps at 0.3, 0.6 and 0.9 V in ``cells/cp.spice``; a 6-bit switched-load delay on the early flag's sampling clock and a refd-clocked restart hold in ``cells/pfd.spice``; a ref-retimed restart that holds the chain in the state after a div edge in ``cells/divider.spice``. The logic bench models each as built, with the sampler servoed and fixed.
     - Model bench block runs at every corner: preset settling 20 to 61 ns to within 5 mV; sampler step 0.81 to 1.40 ps at the codes run, about 33/35 ps below and above code 32 at tt; no up or dn pulse under restart or on the unpaired edge. Divider bench restart: first count right at tt and fast, +4 periods at slow and 4.3 GHz (pending). Logic bench: the fixed-sampler cold cases are listed misses (LMS biased 11 to 15%).
   * - S3
     - A channel write during the cold search hung the sequencer with no status.
     - serious
     - A write during calibration is held and taken at the hop that ends it, the accumulator follows the sequencer's target until then, and a loop not locked 2048 cycles after closure sets STATUS bit 5 and searches once more.
     - Logic bench cases calwrite (a write in each of states 1 to 7) and nolock at every corner (pass).
   * - S4
     - No hop ran in CI, and in the event model the slow hops reached 1 ppm at 6.6 to 6.8 us.
     - serious
     - Warm start: KVCO, OFFSET and GAIN writable, CONTROL bit 2 starts from them. Hop and preset one state, 8-cycle early races, 64-cycle last races, the recheck only where the deciding race ended in window, 1 ppm judged on the oscillator's phase. The model bench runs warm-started hops at both ends of its fits' errors.
     - Model bench hops at every corner (lock_time, settled_control; CI run, pending). Logic bench case hoptime prints logic.hop_us; the tt and fast up-hops are listed misses at 6.44 and 6.91 us.
   * - S5
     - Model agreement was judged only against the settling run, which shares the model's oscillator and divider.
     - serious
     - The loop bench prints loop.agreement_pct for the settling run and for the all-transistor ten-cycle run, cycle by cycle.
     - model_agreement at every corner (CI run).
   * - S6
     - At slow the transistor loop sat at vctrl 0.85 V where the fitted oscillator put 0.557 V.
     - serious
     - The oscillator fit carries the top level's wire loads on the tank and vco_buf's outputs, as in the loop, and the loop bench prints both vctrl values.
     - Loop bench at every corner (CI run); settled_control stays pending while they lie more than 50 mV apart.
   * - S7
     - The bank's load on vctrl moves by a third of C2 and was fitted at one band and vctrl; the charge check used the fitted C2.
     - serious
     - The filter is fitted at band 0 and band 63 (no unit varactors and all of them) at 0.36, 0.6 and 0.84 V, and bands between are read by their unit count. The ten-cycle run meters the pump's output with a 0 V source. The filter's re-size for the heaviest load is not done.
     - loop_bandwidth and phase_margin over 96 points a corner (model bench, CI run); the ten-cycle charge check (loop bench).
   * - S8
     - The divider and buffer benches took ideal bias currents and a typed tank swing.
     - serious
     - Both are command benches with the bias block in the deck and the tank's swing and common mode from a core run at the corner in the band nearest each frequency. The divider's modulus bits come from kit flops clocked by div through a buf_4, and each frequency judges every modulus and both 28 to 31 changes.
     - divider_count and output_swing at every corner (CI run).
   * - S9
     - The committed logic kept a half-period path from the accumulator's inputs, and the near-integer LMS case missed at several seeds.
     - serious
     - Adder and multiply rising edge to rising edge, with the carry and code launched one register later on the falling edge and the residue tap moved by the same stage. Near an integer LMS updates on the residue's wrap.
     - Logic bench LMS at N = 29.001 over seeds 1 to 8 at slow and fast (pass). Flow: setup -0.000 ns at slow before routing, so the flow repairs to 0.2 ns; no routed figure yet (pending).
   * - S10
     - Power (91.1 mW with the logic's 10.1 mW) and CI time (340 CPU minutes) over their budgets.
     - serious
     - Six sg13g2_lgcp_1 clock gates and an unregistered read port. Each bench prints its CPU minutes against the architecture's table.
     - Flow power 1.44 mW before routing (pending). CI's CPU minutes and wall time in the README's bench notes and in ci_cpu.
   * - S11
     - The pump fit never saw the drop across R1 that a step builds.
     - moderate
     - One run of same-sign pulses at tt (outside CI): 9 to 16.5% less down charge and 10 to 22% less up charge than the fit with -77 to +69 mV across R1. The model's pump does not carry it yet.
     - make model-hops runs the step pump run; model_agreement (pending).
   * - S12
     - The logic bench's corner cases were typed and stale.
     - moderate
     - ``design/logic_cases.py`` (make logic-cases) writes the case files from the vco, dtc and pump benches' printed figures with margin, and records the figures it read. The committed files still come from a figures file typed from earlier results, because no run folders of all three benches at all three corners were at hand in this round.
     - Logic bench at each corner's files; div swept 0.9 to 2.5 ns (pass). Regeneration from runs is pending.
   * - S13
     - The rating check left out the bulk terminals.
     - moderate
     - ``pll/ratings.py`` checks every MOS terminal pair and npn Vbe, Vce and Vbc against the limits read from each model card, and holds hv drain-bulk and source-bulk to vdd33 while listing every hv device over the card's 1.6 V.
     - Startup bench at fast: no violation of a card limit other than the hv bulk pairs; 26 hv devices of the regulator and bias block over the card's 1.6 V drain-bulk, up to 3.465 V (pending hv_bulk_card).
   * - S14
     - The bandwidth row read 9 of 64 bands from three-point KVCO fits.
     - moderate
     - KVCO fitted at 0.3, 0.36, 0.6, 0.84 and 0.9 V in bands 0, 9, 18, 28, 37, 46, 56 and 63, which set every band bit.
     - loop_bandwidth and phase_margin at every corner (CI run).
   * - P1
     - The hop budget left out the worst channel's path, and the recheck had no signal.
     - serious
     - 8-cycle early races, 64-cycle last races, the recheck where the deciding race ended with the in-window flag set, and a lock-time hop beside a boundary that an early race decides.
     - Logic bench hoptime at every corner (the recheck ran in both boundary hops); model bench lock_time.
   * - P2
     - The CPU budget did not add up.
     - serious
     - Benches budgeted from measured rates (400 CPU minutes and 75 minutes of wall time on 8 cores), the loop bench cut to its own band and code with the settling run first.
     - CI's CPU minutes and wall time (README bench notes, ci_cpu).
   * - P3
     - The largest of three terms understated the settled error.
     - serious
     - As S1.
     - As S1.
   * - P4
     - A wide in-window flag let a loop held 2 MHz off declare lock.
     - serious
     - Lock also needs the servoed early flag to change sign at least once in every 16 of the 64 in-window cycles.
     - Logic bench stuck cases at 10 MHz, 2 MHz and 500 kHz off (pass, no lock).
   * - P5
     - The bank's heaviest load takes the margin to about 55 deg at fast.
     - serious
     - The margin is read with the filter at the heaviest load. The filter's re-size (larger C2, R1, C1 and pump rescaled, for 57 deg) is not done.
     - phase_margin at band 63 and 0.36 V at every corner (model bench, 55.43 deg at fast in a single run; pending filter_resize).
