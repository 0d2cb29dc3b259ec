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

Every figure is from ngspice on the schematic netlists with the kit's models (no layout is drawn yet), at the locked corners tt (1.2 V, 3.3 V, 27 C), slow (ss, 1.14 V, 3.135 V, 125 C, worst-case passives and npn) and fast (ff, 1.26 V, 3.465 V, -40 C, best-case). The last whole CI run ran out of its 120 minutes, so the figures below come from single bench runs (`signoff sim`, one corner each) made on this design after its benches were shortened, except where the Run column names the last CI run. Rows that are not met, and rows whose benches are not built yet, stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency of any band (GHz) | at most 3.60 | 3.393 | 3.237 | 3.574 | schematic, vco bench |
| Highest frequency of any band (GHz) | at least 3.78 | 4.037 | 3.854 | 4.244 | schematic, vco bench |
| Least band overlap (%) | at least 30 | 44.2 | 33.6 | 53.0 | schematic, vco bench |
| KVCO max/min | at most 1.3 | 1.369 (miss) | 1.385 (miss) | 1.465 (miss) | schematic, vco bench, swept down |
| DTC span (ps) | at least 278 | 443.4 | 616.6 | 307.8 | schematic, dtc bench, last CI run |
| Divider miscounts, 3.2, 3.7 and 4.3 GHz from vco_buf | 0 | 0 | 0 | 0 | schematic, divider bench |
| Output swing at 3.78 GHz (mVppd) | at least 400 | 523.0 | 476.2 | 566.2 | schematic, buffer bench, last CI run |
| Loop bandwidth over bands, N and vctrl (MHz) | 1.5 to 2.5 | 1.71 to 2.06 | 1.58 to 1.99 (last CI run) | 1.54 to 2.07 | model fitted to block runs at the corner, model bench |
| Phase margin (deg) | at least 55 | 57.24 to 61.92 | 57.81 (last CI run) | 54.97 (miss) | model fitted to block runs at the corner, model bench |
| Lock time, hops 3.60 to 3.78 GHz (us) | at most 6 | no figure | no figure | no figure | model bench: the warm start does not reach lock |
| Settled vctrl margin (mV) | at least 50 | no figure | no figure | no figure | model bench: no hop settles |
| Largest detector error after settling (ps) | at most 20 | 17.515 | 58.971 (miss) | no figure (14.375 in a failed run) | pump run's static error at the locked code and the settling run's last ten cycles, loop bench |
| Divider periods off the modulus sequence | 0 | 0 of 10 | 0 of 10 | no figure (0 of 10 in a failed run) | schematic, loop bench, ten-cycle run |
| Cycles whose pump charge opposes the error | 0 | 0 of 6 | 1 of 6 (miss) | no figure (0 of 6 in a failed run) | schematic, loop bench, ten-cycle run |
| Model against transistors (%) | at most 20 | 21.32 (miss) | 40.10 (miss) | no figure (21.37 in a failed run) | model and settling run, loop bench |
| Power, both supplies, 3.70 GHz, in lock (mW) | at most 90 | 80.93 | | | schematic, loop bench, ten-cycle run: analog blocks and dividers, logic not included; with the logic's 10.1 mW from the flow trial the IP comes to about 91 mW against 90, a miss in `signoff/pending` (`ip_power_mw`) |
| Failed checks of the logic bench | 0 | 0 of 764, 7 listed cases left out | | | RTL in Icarus around an event model of the loop at each corner's figures, logic bench |
| Logic outputs unknown after reset | 0 | 0 of 70 bits | | | RTL in Icarus, reset bench |

The synthesiser has the circuits its calibration uses: the pump's preset at 0.3, 0.6 and 0.9 V (settled within 20 to 61 ns at every corner), a 6-bit delay on the detector's early-flag sampler (0.81 to 1.40 ps a step at the codes run), the detector's hold through a restart, and the divider's restart on the first reference edge after it falls. The logic has a warm start, clock gates and no half-period path. The vco bench sweeps vctrl down from the top of the window, because the kit's non-quasi-static varactors carry no channel charge into the first step from an inverted start, and its KVCO ratio depends on the sweep's direction by about 5% (1.280 and 1.240 at tt and slow swept up). At fast the loop bench fails its ten-cycle run's charge check (341.3 uA of charge per error against the pump run's 308.2 uA, 10.7% where 10% is allowed), so its figures there do not count. The pump's static offset now reaches -11.5 fC at the window's low end at tt, which sets the loop's settled error and its zero (see `cp_offset` in `signoff/pending`).

### Bench notes

CPU minutes below were read on a machine loaded with other runs, so they read high. The budget is the architecture's, for each bench at one corner.

| Bench | What it runs | CPU a corner | Budget |
|---|---|---|---|
| vco | 64 bands with bias block and regulator in the deck, one transient each with vctrl stepped down through seven values, 50 steps a cycle with the tan() correction, KLU, over two processes | 13.1 at tt, 15.6 at slow, 16.9 at fast | 20 |
| divider | vco_buf and the divider from a tank-like source with the core's swing, stepped 3.2, 3.7 and 4.3 GHz in one 298 ns transient with the bias block and a restart at each frequency, nine periods at each that hold every modulus and change 28 to 31 and back | 9.0 at tt, 8.3 at slow, 12.3 at fast | 6 |
| dtc | codes 0 to 1023, memory and ratings in one transient | 3.0 to 3.1 | 4 with buffer |
| buffer | 262 cycles at 3.78 GHz | 0.5 to 0.8 | |
| model | block runs at the corner on two threads (pump, filter, divider, DTC, detector, preset, oscillator in eight bands), the fitted loop's bandwidth and margin, warm-started hops | 14.6 at tt, 12.9 at fast | 10 |
| loop | band pick and fits, open-loop placement, ten-cycle run on transistors, 100-cycle settling run and model runs | 79.3 at tt, 76.7 at slow (settling run 39.6 and 37.5, ten-cycle run 19.8 and 18.2) | 45 |
| logic, reset | Icarus, no corner, cases on a pool of three processes | 8.5 to 9.3 and under 0.1 | 25 with noise and bank |
| pump, startup | outside CI | 3.0 to 3.3, short | |

The last CI run did not finish within its 120 minutes: its spec check alone took 114 minutes, with the divider bench at 22 to 35 CPU minutes a corner, the model bench at about 20 and the planted faults rerunning both. The benches were shortened since (table above), and the `ci_cpu` row of `signoff/pending` keeps the budget's account. The planted pump fault drops the bandwidth out of its row at every corner.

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
