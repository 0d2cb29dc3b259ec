# Datasheet: fractional-N clock synthesiser, 3.60 to 3.78 GHz

The synthesiser multiplies a 125 MHz reference by N = 28.8 to 30.24. A first-order 24-bit accumulator sets the divider's modulus (28 to 31) every reference cycle, and the DTC delays the reference by the accumulator's residue, so the detector compares edges that are aligned apart from the DTC's error. The oscillator is an npn13G2 LC core on its own 2.4 V regulator. Its tank holds 64 bands of about 10 MHz. The varactor is split into three groups on taps 0.35 V apart, so the fine-tuning gain stays nearly the same over the control window and across the bands (the KVCO ratio in the README's results table).

Every figure below is from a schematic simulation (no layout is drawn yet) in ngspice with the kit's models. Figures named "model" come from the behavioural loop. ngspice devices are noiseless in transient, so no random jitter is given here.

## Operating conditions

| Quantity | Value |
|---|---|
| vdd | 1.14 to 1.26 V |
| vdd33 | 3.135 to 3.465 V |
| Temperature | -40 to 125 C |
| Reference | 125 MHz, 1.2 V CMOS |
| Output | CML, 50 ohm back-terminated, into 100 ohm differential |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vdd33, vss | supply | 1.2 V logic and pump, 3.3 V bias, regulator, CML and output |
| ref | in | 125 MHz reference |
| code[9:0] | in | DTC code from `pll_sdm` |
| p1, p0 | in | divider modulus, N = 28 + 2 p1 + p0, launched on the rising edge of div |
| band[5:0] | in | oscillator band, code 0 the highest frequency |
| icp[4:0] | in | pump current, 25 uA a step, 400 uA at code 16 |
| preset | in | drives vctrl and C1 to the level vpre[1:0] chooses |
| vpre[1:0] | in | preset level: 0 for 0.6 V, 1 for 0.3 V, 2 (and 3) for 0.9 V |
| restart | in | high stops the divider and holds the detector; the divider starts on the first rising reference edge after it falls |
| fd[5:0] | in | delay code of the detector's early-flag sampler, 32 at mid-range |
| div | out | divided clock, one rising edge a period |
| early | out | refd led div at the last edge pair |
| inwin | out | refd and div of the last edge pair fell within the detector's window of each other |
| outp, outn | out | clock to the converter |

## Blocks

| Block | Supply | Current | Notes |
|---|---|---|---|
| bias | vdd33 | 0.06 mA plus its outputs | Brokaw bandgap, taps filtered at 16 kHz |
| ldo | vdd33 | 0.46 mA plus the core | 2.41 V, PSRR 44.6 dB at 1 MHz or better |
| vco_core | vosc | 4.44 mA | npn13G2 pair, Nx=4 each |
| vco_bank | vdd | none | three-group varactor, switched units, cap bank with equalisers |
| vco_buf | vdd33 | 1.98 mA | one CML pair and two followers |
| divider | vdd33, vdd | 4.20 mA, 0.33 mA | two CML 2/3 cells, cml2cmos, two CMOS 2/3 cells |
| dtc | vdd | 0.15 to 0.76 mA over the code pattern | 10-bit binary MIM load on a 2.4 pF pedestal, code latched after the load's reset, refd through a buf_4 like div |
| pfd, cp | vdd | 0.65 mA before the last pump change, which raised its level replicas from 235 to 400 uA (not measured since) | kit flip-flops, current steering with replica amplifier and replica-switch levels |
| outbuf | vdd33 | 10.95 mA | 10 mA pair and 1 mA predriver |

## Performance

The rows of the specification, with the run behind each figure, are in the README's results table. The power of the analog blocks and dividers from both supplies at tt and 3.70 GHz, logic not included, comes from the loop bench's ten-cycle run on transistors, in lock, and stands in the README's results table with the run that made it. With the logic's 10.1 mW from the flow trial the IP comes to about 91 mW against 90, a miss listed in `signoff/pending`.
