Design review
=============

The plan was reviewed before design work by reading it against the specification and working concrete cases through it. The first table holds the findings of that review and the second the cases of a later reading of the plan. Each row gives the failing case, its severity, the fix that is now in the design (or the reason for none) and the test or run that covers it. Where that test or run does not exist yet, the row says so, and the part stands in ``signoff/pending``.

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
     - Icarus bench of ``pll_sdm`` with the div edge swept 0 to 1 ns after the reference at N = 29.6, 29.001 and 29.999, comparing count and code every cycle (``tests/test_pll_sdm.py``, passes). Loop bench at tt: lock_error 6.85 ps in the settling run, but 7 miscounts in the ten-cycle run on transistors, traced to the first divider cell's p0 swallow and listed as open. The fast corner gives no figure yet.
   * - 2
     - A plain binary band search ends beside the target, 7 to 17 MHz off with the race's fixed offset, and vctrl settles outside the window. A target beyond band 63 makes auto-relock search without end.
     - serious
     - Races compare against the target offset by half a band step, the fixed offset is measured at cold start and subtracted, the last two bits race 64 cycles, and a final edge race sets band failure with no retry.
     - Not built yet: ``pll_band`` and the model bench (row settled_control) are pending.
   * - 3
     - A 32-cycle KVCO race is uncertain by 30%, which moves fc to 1.35 MHz after a hop, and a 4-bit icp could not raise a low-gain corner.
     - serious
     - KVCO races of 1024 cycles, icp of 5 bits with 400 uA at code 16 (``cells/cp.spice`` has the 5-bit pump).
     - Not built yet: ``pll_gain`` and the model bench (row loop_bandwidth) are pending.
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
     - Not built yet: ``pll_gain`` is pending with this rule.
   * - 2
     - The first search after power-up runs with the 0.5 ns race offset still unknown, so an early bit can pick a band 13.9 MHz off, vctrl settles near 0.17 V, the edge race may set band failure, and the offset is never measured.
     - serious
     - The first band search after reset is to race 1024 cycles, which leaves about 0.2 MHz of offset.
     - Not built yet: ``pll_seq`` and ``pll_band`` are pending with this rule and a cold-start case.
   * - 3
     - With 5% pump mismatch the loop rests at a 15 ps static offset, the early flag is constant below 11% DTC gain error, and sign-sign LMS stops far from the right gain.
     - serious
     - The flag's sampler is to get an adjustable delay servoed to a 50% flag, the model is to carry 20 ps of offset, and the noise budget is to use the resulting gain error.
     - Not built yet: ``pll_lms`` and the noise budget are pending with this rule.
   * - 4
     - On integer channels (3.625 and 3.750 GHz) the residue never changes sign, every sign-sign update goes one way, the gain saturates and a healthy part reports calibration failure.
     - serious
     - LMS is to accept an update only when the residue's sign differs from that of the last accepted update, and the logic bench is to hop from 3.750 GHz.
     - Not built yet: ``pll_lms`` and the logic bench are pending with this rule.
   * - 5
     - The lock detector is to count cycles within a window, but the detector gives the logic only a sign, and a loop stuck 10 MHz off slips once in 370 cycles, so 64 clean cycles report a false lock.
     - serious
     - The detector is to get an in-window output from flops that sample up and dn after a stated delay, wider than the static offset plus the uncalibrated DTC error, and the model is to use the same definition.
     - Not built yet: ``pll_lock`` and the in-window output of ``pfd`` are pending with this rule.
   * - 6
     - At 30% overlap a target on the boundary of bands 31 and 32 is decided by the first 32-cycle race alone, so the chosen band can be 6.7 MHz off and vctrl can settle 4 mV from the window edge.
     - serious
     - After the sixth bit the search is to repeat a 64-cycle race at the adjacent boundary that an earlier bit decided and move one band if the result differs (0.54 us inside the 6 us budget).
     - Not built yet: ``pll_band`` is pending with this rule, and the model bench's hops to targets beside band boundaries are to cover it.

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
     - DIVIDER_FIX
     - DIVIDER_RUN
   * - R2
     - The ten-cycle run released the accumulator from reset 1 ns before the aligned edge, so every edge carried about -330 ps and the run was out of lock.
     - serious
     - LOOP_R2_FIX
     - LOOP_R2_RUN
   * - R3
     - The wrong-sign count took only disagreements, so a pump with a dead source or a run with no judged cycle read 0.
     - serious
     - ``pll/loop_measure.py`` fails the count unless each sign is judged in at least three cycles.
     - ``tests/test_loop_measure.py``: a known answer, a one-sided input and an empty input, both of which must fail (pass). The loop bench's lock_sign row at every corner.
   * - R4
     - The settling run took a typed divider delay table that fell back to tt, an ideal 400 uA pump and typical filter values at every corner.
     - serious
     - MODEL_R4_FIX
     - MODEL_R4_RUN
   * - R5
     - The agreement step landed on the pump's turn-on, so six cycles of wrong charge counted as model error (28.4%).
     - serious
     - LOOP_R5_FIX
     - LOOP_R5_RUN
   * - R6
     - The pump sagged 9 to 13% at vctrl 0.9 V and up and down differed by 6% at tt, with 0.24 V of headroom at slow, and its replica matched only at code 16.
     - serious
     - Unit sources at gm/ID 18, switches working as cascodes driven to levels, replica segments switched with the icp bits, disabled segments biased into the dump node (``cells/cp.spice``).
     - The pump bench over 0.3 to 0.9 V and codes 12 to 22 (the range calibration can choose): current within -2.83, -4.07 and +3.48% of its code at tt, slow and fast (met), up and down within 1.74, 2.80 and 1.40% (the 2% target missed at slow after four recorded attempts).
   * - R7
     - The DTC code changed while its load was being reset and idle bottom plates floated, for 9.5 ps of INL and 1.9 ps of memory.
     - serious
     - The code is latched a delay after the falling reference edge, after the load has settled, a 56 um reset device, and a transmission gate from every idle plate to the load (``cells/dtc.spice``).
     - The dtc bench prints INL and memory from ``pll/dtc_measure.py`` at every corner: INL 0.63, 0.82 and 0.38 ps and memory at most 0.001 ps at tt, slow and fast, and INL 1.33 ps at slow and cold (met).
   * - R8
     - Fixed taps against varactor steps that move with corners gave a KVCO ratio of 1.57 at slow and 1.53 at fast, and the vco bench fed ideal taps, regulator and tail current.
     - serious
     - Taps from replica varactors plus fixed offsets in ``cells/bias.spice``, equal degeneration drops in the core's tail mirror, a PTAT tail, and the bias block and regulator in the vco bench's deck. No amplitude loop is built.
     - TANK_R8_RUN
   * - R9
     - The bandgap's start-up device sat at 3.465 V against its 3.0 V rating at fast, and cml2cmos's idle input side was estimated over its Vce rating.
     - serious
     - An rhigh divider replaces the pull-up, the bandgap pair is cascoded, and every block bench checks ratings by simulation.
     - RATINGS_RUN
   * - R10
     - At the first loop's rates the full set of benches with its faults would take about 600 CPU minutes against CI's 240.
     - serious
     - Each bench is planned from its measured CPU seconds per simulated nanosecond and prints its CPU minutes.
     - CPU_RUN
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
     - LOOP_R13_FIX
     - LOOP_R13_RUN
