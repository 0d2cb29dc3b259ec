# Fractional-N clock synthesiser on IHP SG13G2

This IP is the sampling clock of an RF-sampling data converter. A charge-pump PLL multiplies a 125 MHz reference to 3.60 to 3.78 GHz with a first-order accumulator, and a digital-to-time converter (DTC) delays the reference by the accumulator's residue so that the detector never sees the fractional phase ramp. The oscillator is a cross-coupled npn13G2 LC core whose tank keeps its fine-tuning gain and band step nearly constant across 64 bands (KVCO equalisation), so one loop filter serves every band. Supplies are vdd (1.2 V) and vdd33 (3.3 V). Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the logic is SystemVerilog.

```
 ref 125M --> [dtc] --refd--> [pfd] --up/dn--> [cp] --vctrl--+--[lpf]
                 ^ code          ^ div  |early,inwin ^ icp, preset  |c1
                 |               |      v                           v
 [logic: regs, seq, band search, KVCO gain, accumulator, LMS, lock] --band--> [vco_bank]--tank--[coil]
        | p1 p0 (modulus)        |                                   [vco_core] <-- vosc <-- [ldo] <-- vdd33
        v                        |                                       |
 [div23_cml]x2 --> [cml2cmos] --> [div23_cmos]x2 ---div--- [vco_buf] --> [outbuf] --> 100 ohm
 [bias]: npn13G2 bandgap feeding ldo, cp, dividers, buffers, and varactor taps from replica varactors
```

## Results

Every figure is from ngspice on the schematic netlists with the kit's models (no layout is drawn yet), at the locked corners tt (1.2 V, 3.3 V, 27 C), slow (ss, 1.14 V, 3.135 V, 125 C, worst-case passives and npn) and fast (ff, 1.26 V, 3.465 V, -40 C, best-case). The figures come from the last CI run of `signoff run signoff/pll.toml` on this design. Rows that are not met, and rows whose benches are not built yet, stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency of any band (GHz) | at most 3.60 | 3.393 | 3.237 | 3.573 | schematic, vco bench |
| Highest frequency of any band (GHz) | at least 3.78 | 4.036 | 3.854 | 4.244 | schematic, vco bench |
| Least band overlap (%) | at least 30 | 43.8 | 33.4 | 52.1 | schematic, vco bench |
| KVCO max/min | at most 1.3 | 1.280 | 1.240 | 1.410 (miss) | schematic, vco bench |
| DTC span (ps) | at least 278 | 443.4 | 616.6 | 307.8 | schematic, dtc bench |
| DTC INL (ps), design target | at most 2 | 0.65 | 0.86 | 0.40 | schematic, dtc bench |
| Divider miscounts, 3.2, 3.7 and 4.3 GHz from vco_buf | 0 | 0 | 0 | 0 | schematic, divider bench |
| Output swing at 3.78 GHz (mVppd) | at least 400 | 518.2 | 525.1 | 505.3 | schematic, buffer bench |
| Loop bandwidth, 9 bands, N 28.8 and 30.24, vctrl 0.36 to 0.84 V (MHz) | 1.5 to 2.5 | 1.61 to 2.03 | 1.56 to 1.92 | 1.63 to 2.08 | model fitted to block runs at the corner, model bench |
| Phase margin (deg) | at least 55 | 59.4 to 59.9 | 60.2 to 60.5 | 57.2 to 58.9 | model fitted to block runs at the corner, model bench |
| Lock time, hops 3.60 to 3.78 GHz (us) | at most 6 | no figure | no figure | no figure | model bench (hops not in it yet) |
| Settled vctrl margin (mV) | at least 50 | no figure | no figure | no figure | model bench (hops not in it yet) |
| Largest detector error after settling (ps) | at most 20 | 2.857 | no figure (bench fails at slow) | 6.586 | schematic DTC, detector, pump, filter and bias with the oscillator and divider fitted at the corner (settling run, 100 cycles), and the pump's static error at the locked code, loop bench |
| Divider periods off the modulus sequence | 0 | 0 of 10 | no figure (0 of 10 in a failed run) | 0 of 10 | schematic, loop bench, ten-cycle run |
| Cycles whose pump charge opposes the error | 0 | 0 of 6, three of each sign | no figure (0 of 6 in a failed run) | 0 of 6 | schematic, loop bench, ten-cycle run |
| Model against transistors on a 100 ps step (%) | at most 20 | 36.50 (miss) | no figure (16.79 in a failed run) | 31.39 (miss) | model and settling run, loop bench |
| Power, both supplies, 3.70 GHz, in lock (mW) | at most 90 | 81.04 | | | schematic, loop bench, ten-cycle run |
| Failed checks of the logic bench | 0 | 0 of 579 | | | RTL in Icarus around an event model of the loop at each corner's figures, logic bench |
| Logic outputs unknown after reset | 0 | 0 of 70 bits | | | RTL in Icarus, reset bench |

The synthesiser now has the circuits its calibration uses: the pump's preset at 0.3, 0.6 and 0.9 V (settled within 20 to 61 ns at every corner), a 6-bit delay on the detector's early-flag sampler (0.81 to 1.40 ps a step at the codes run), the detector's hold through a restart, and the divider's restart on the first reference edge after it falls. The logic has a warm start, clock gates and no half-period path, and the model bench runs warm-started hops. The last whole CI run of this design was stopped before its verdict, so the table above still gives the figures of the run before. That run's finished benches gave: divider 0 miscounts at every corner, output swing 523.0, 476.2 and 566.2 mVppd, bandwidth 1.63 to 2.05, 1.58 to 1.99 and 1.54 to 2.07 MHz, phase margin 57.22, 57.81 and 54.97 deg (fast missed at the bank's heaviest load), lock time 27.5 us at every corner (missed), logic bench 0 failures with 8 listed misses, and a vco bench at fast that stopped on bands 40 to 63. Each miss stands in `signoff/pending`. One loop bench run at tt after the oscillator fit gained the top level's tank wires read lock_error_ps 14.835 ps (the fitted lock point moved from 0.42 to 0.54 V) and 25.04% agreement; the fix for that run's stop on the metered charge is not yet run in the bench.

The fast KVCO ratio is set by the 0.3 to 0.4 V step of the top and bottom bands against the 0.8 to 0.9 V step of bands 40 to 60. The pump's charge per error, measured through a meter into the real filter, bank and wire at code 16, is 362 to 394 uA at tt over vctrl 0.36 to 0.84 V, 320 to 344 uA at slow and 391 to 427 uA at fast, so the gain calibration's code holds the bandwidth inside its row over every band, both ends of N and the control window.

The loop bench runs at the code that the gain calibration chooses for its band (14, 19 and 12 at tt, slow and fast). At tt it places the whole synthesiser in lock on transistors with the accumulator running, holds a fixed 5.06 ps step with the band and preset picked for the frequency that step shows, and moves the reference 40 ps late and then early for three cycles each. It counts every period right, judges three cycles of each sign with none wrong, keeps vctrl in its window, and draws 81.04 mW. Its charge per error (328.3 uA) lies within 3.1% of a pump run at the same code and vctrl (338.9 uA). The settling run follows a 100 ps step for 100 cycles and ends within 2.857 ps over its last ten, and the pump run's static error at the locked code and vctrl is -0.692 ps, so the settled error meets its row. At fast the same runs give 6.586 ps (the pump run's static error, the settling run's last ten cycles being within 6.409 ps), 0 miscounts and 0 wrong of 6, with charge per error within 9.8% of the pump run. The model comes back from the step faster than the settling run (36.50% at tt and 31.39% at fast), because the step pulls vctrl from the locked 0.42 V to 0.353 V at tt, where the pump's down current is compressed and the charge per error falls to about 180 uA, while the model's pump is fitted at the locked vctrl. At slow the whole synthesiser needs vctrl 0.85 V in the band that the fitted oscillator picks, where the up switch is compressed, so the ten-cycle run's charge per error (418.1 uA) lies 13.2% from the pump run's and the bench fails at slow, although that run counts every period right and judges none of six cycles wrong and the settling run ends within 14.257 ps. The DTC drives refd through a buf_4, the divider's own output stage, because the detector's flip-flops trip on their clock's edge and the unequal edges of the DTC's restore inverter and the divider's buffer had moved the loop's zero by 7 to 20 ps from the pump run's. The first loop's loop figures (6.85 ps, 0 wrong of 10, 76.35 mW) came from runs that the review of the first loop found out of lock or built on typed numbers, and they are not repeated here.

### Bench notes

| Bench | What it runs | CPU a corner |
|---|---|---|
| vco | 64 bands with bias block and regulator in the deck, one transient each with vctrl stepped through seven values, 50 steps a cycle with the tan() correction, over two processes, from an operating point seeded by the deck without the bank | 19.3 to 22.6 min |
| divider | vco_buf and the divider from a tank-like source with the core's swing, stepped 3.2, 3.7 and 4.3 GHz in one 298 ns transient with the bias block and a restart at each frequency, nine periods at each that hold every modulus and change 28 to 31 and back | 9.0 min at tt, 8.3 at slow, 12.3 at fast, on a machine loaded with 4 to 8 other runs |
| dtc | codes 0 to 1023, memory and ratings in one transient | 3.0 to 3.1 min |
| buffer | 262 cycles at 3.78 GHz | 0.5 to 0.8 min |
| pump | pump current and mismatch over codes 12 to 22 and 0.3 to 0.9 V, charge per cycle, preset, flags (outside CI) | 3.0 to 3.3 min |
| model | block runs at the corner (pump, filter, divider, DTC, oscillator in nine bands) and the fitted loop's bandwidth and margin | 9.4 to 9.6 min |
| loop | band pick and fits, open-loop placement, ten-cycle run on transistors, 100-cycle settling run and model runs | 54.4 min at tt, 54.2 at slow, 61.8 at fast (settling run 27.8 to 28.8, ten-cycle run 13.3 to 19.9) |
| logic, reset | Icarus, no corner | 8.8 min and under 0.1 min |
| startup | bias, regulator and core power-up and power-down with ratings (outside CI) | short |

The last CI run took 340 CPU minutes (user and system time of `.ci/run`) and 67 minutes of wall time on eight cores, over the 240 CPU minutes that CI is budgeted, mostly because the loop bench's settling run follows the step for 100 cycles; the `ci_cpu` row of `signoff/pending` splits it by bench. The planted pump fault is caught at every corner: it drops the bandwidth to 0.93 to 1.06, 0.80 to 0.99 and 1.03 to 1.19 MHz at tt, slow and fast.

## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with OSDI and d_cosim, Icarus Verilog, OpenVAF, Python 3 with NumPy, OpenROAD-flow-scripts in `$FLOW_HOME` (for `make flow`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages and passes the tests of the measurement code, the logic and the model |
| `make signoff` | installs the Python packages and runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make bench-NAME CORNER=tt` | one bench at one corner while designing (`signoff sim`) |
| `make tables` | regenerates the gm/ID and delay tables in `design/tables` |
| `make crossings` | each block's shortest bench at the crossings slow and cold, fast and hot at 1.14 V, and slow MOS with fast passives (`design/crossings.toml`), outside CI |
| `make divider-window CORNER=tt`, `make model-hops CORNER=tt` | the divider cells' sampling windows and the model's hops with the logic's cold start (`design/sweeps.toml`), outside CI |
| `make flow` | the logic through the stock OpenROAD flow on ihp-sg13g2, timed at slow and fast with a 5% derate and div anywhere 0.9 to 2.5 ns after the reference, power at typical (about 50 CPU minutes), outside CI |

`.ci/run` does both on a fresh machine and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file for each block, plus `coil.spice` (the pi model), `divider.spice` and `pll_top.spice`, which decks include |
| `benches/` | ngspice decks and command benches named in `signoff/pll.toml` |
| `rtl/`, `logic/` | the logic (`pll_logic` with its registers, sequencer, band search, gain calibration, accumulator, LMS and lock detection) and its co-simulation build for ngspice |
| `model/` | the behavioural loop with its Verilog-A oscillator, the fits from block runs and the hop model |
| `pll/` | measurement code, with its tests in `tests/` |
| `design/` | gm/ID and delay tables and their generator |
| `doc/` | design review, failures, the register map and programming sequence, and the datasheet |
| `signoff/` | the locked limits, the configuration and the pending list |
