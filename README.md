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

RESULTS_TABLE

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
