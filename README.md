# Fractional-N clock synthesiser on IHP SG13G2

This IP is the sampling clock of an RF-sampling data converter. A charge-pump PLL multiplies a 125 MHz reference to 3.60 to 3.78 GHz with a first-order accumulator, and a digital-to-time converter (DTC) delays the reference by the accumulator's residue so that the detector never sees the fractional phase ramp. The oscillator is a cross-coupled npn13G2 LC core whose tank keeps its fine-tuning gain and band step nearly constant across 64 bands (KVCO equalisation), so one loop filter serves every band. Supplies are vdd (1.2 V) and vdd33 (3.3 V). Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the logic is SystemVerilog.

```
 ref 125M --> [dtc] --refd--> [pfd] --up/dn--> [cp] --vctrl--+--[lpf]
                 ^ code          ^ div             ^ icp, preset |
                 |               |                               v
 [pll_sdm: accumulator, code] --band--> [vco_bank]--tank--[coil]
        | p1 p0 (modulus)        |        [vco_core] <-- vosc <-- [ldo] <-- vdd33
        v                        |              |
 [div23_cml]x2 --> [cml2cmos] --> [div23_cmos]x2 ---div--- [vco_buf] --> [outbuf] --> 100 ohm
 [bias]: npn13G2 bandgap feeding ldo, cp, dividers, buffers and varactor taps
```

## Results

Every figure is from ngspice on the schematic netlists with the kit's models (no layout is drawn yet), at the locked corners tt (1.2 V, 3.3 V, 27 C), slow (ss, 1.14 V, 3.135 V, 125 C, worst-case passives and npn) and fast (ff, 1.26 V, 3.465 V, -40 C, best-case). Rows that are not met, and rows whose benches are not built yet, stand in `signoff/pending`.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest frequency of any band (GHz) | at most 3.60 | 3.383 | 3.228 | 3.561 | schematic, vco bench |
| Highest frequency of any band (GHz) | at least 3.78 | 4.017 | 3.837 | 4.222 | schematic, vco bench |
| Least band overlap (%) | at least 30 | 43.3 | 33.8 | 51.1 | schematic, vco bench |
| KVCO max/min | at most 1.3 | 1.259 | 1.571 (miss) | 1.526 (miss) | schematic, vco bench |
| Mean KVCO (MHz/V) | | 33.9 | 27.7 | 41.3 | schematic, vco bench |
| DTC span (ps) | at least 278 | 477.4 | 736.3 | 295.5 | schematic, dtc bench |
| Divider miscounts, 4.2 GHz, 28 to 31 | 0 | 0 | 0 | 0 | schematic, divider bench |
| Output swing at 3.78 GHz (mVppd) | at least 400 | 521.7 | 527.6 | 509.4 | schematic, buffer bench |
| Largest detector error, last ten cycles (ps) | at most 20 | 6.85 | no figure | no figure | schematic, loop bench, settling run |
| Divider periods off the modulus sequence | 0 | 7 of 17 (miss) | no figure | no figure | schematic, loop bench, ten-cycle run |
| Cycles whose pump charge opposes the error | 0 | 0 of 10 | no figure | no figure | schematic, loop bench, ten-cycle run |
| Model against settling run on a 100 ps step (%) | at most 20 | 28.4 (miss) | no figure | no figure | model and schematic, loop bench |
| Power, both supplies, 3.70 GHz (mW) | at most 90 | 76.35 | | | schematic, loop bench, ten-cycle run |
| Behavioural model, last ten cycles (ps) | | 0.82 | | | model, loop bench |

At tt the loop settles from a 100 ps phase error to 6.85 ps in the settling run. In the ten-cycle run on transistors the pump's charge had the sign of the error in all ten judged cycles, but every one of those errors was negative, so only one sign was exercised. The first CML divider cell does not swallow a cycle for p0 in the whole synthesiser, so the loop is not in lock there (errors of -1.5 to -1.9 ns) and seven periods miscount. At fast the loop bench finds no operating point, and at slow the ten-cycle run stops at 14 ns with a time step too small in the first divider cell, so the bench gives no figure at either. These rows stand in `signoff/pending`.

The loop is judged by the specification's two runs, because the whole transistor loop settling from a 100 ps error would take far over 30 minutes of one core. The settling run has the DTC, detector, pump, filter and bias on transistors and the oscillator and divider as behavioural blocks fitted at that corner. The ten-cycle run is the whole synthesiser on transistors, with the kit's standard cells, started from the locked vctrl with its reference edge aligned to a div edge, and with the reference moved 40 ps late for five cycles and 40 ps early for five, so that the pump must correct both ways.

### Bench notes

| Bench | What it runs | CPU at tt |
|---|---|---|
| vco | 64 bands, one transient each with vctrl stepped 0.3 to 0.9 V, over four processes | 59 min (3513 s); 65 min at slow |
| divider | 44 periods at 4.2 GHz with the modulus changed every period | 19 min |
| dtc | one transient, codes 0 to 1023 on falling reference edges | 1.6 min |
| buffer | 262 cycles at 3.78 GHz | 0.5 min |
| loop | band search and fit on transistors, DTC fit, the model and settling runs, the ten-cycle run | 44 min at tt |


## Set-up and use

The project needs the tools of this machine kind: ngspice 45 with OSDI and d_cosim, Icarus Verilog, OpenVAF, Python 3 with NumPy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make test` | installs the Python packages and passes the tests of the measurement code, the logic and the model |
| `make signoff` | installs the Python packages and runs `signoff run signoff/pll.toml`, every bench at every corner |
| `make bench-NAME CORNER=tt` | one bench at one corner while designing (`signoff sim`) |
| `make tables` | regenerates the gm/ID and delay tables in `design/tables` |

`.ci/run` does both on a fresh machine and prints `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file for each block, plus `coil.spice` (the pi model), `divider.spice` and `pll_top.spice`, which decks include |
| `benches/` | ngspice decks and command benches named in `signoff/pll.toml` |
| `rtl/`, `logic/` | `pll_sdm` and its co-simulation build for ngspice |
| `model/`, `pll/model.py` | the behavioural loop with its Verilog-A oscillator |
| `pll/` | measurement code, with its tests in `tests/` |
| `design/` | gm/ID and delay tables and their generator |
| `doc/` | design review, failures and the datasheet |
| `signoff/` | the locked limits, the configuration and the pending list |
