# Crossings

Before the corners count as closed, each block's shortest bench runs once at the crossings that the specification's ranges allow: slow MOS and bipolars at 1.14 V and -40 C (slow_cold), fast devices at 1.14 V and 125 C (fast_hot_low), and slow MOS and bipolars with fast passives at 1.2 V and 27 C (slow_mos_fast_passives). `make crossings` runs them through `design/crossings.toml`, outside CI. The table holds what has run so far, on the schematic.

| Bench | slow_cold | fast_hot_low | slow_mos_fast_passives |
|---|---|---|---|
| dtc: range, INL, memory | 687.9 ps, 1.33 ps, 0 ps | 315.4 ps, 0.38 ps, 0 ps | 428.0 ps, 0.81 ps, 0.001 ps |
| dtc: ratings (model cards' own check) | no excess | no excess | no excess |
| pump: current against code, up/down mismatch | -5.85% (miss), -4.52% (miss) | +4.87%, -4.34% (miss) | -3.14%, -3.86% (miss) |
| pump: in-window flag, lag/lead | 260/240 ps | 460/480 ps | 360/360 ps |
| startup: operating point of bias, regulator and core | found | found | found |
| buffer: output swing into 100 ohm at 3.78 GHz | 533.4 mV | 490.6 mV | 481.3 mV |
| divider: miscounts over 3.2, 3.7 and 4.3 GHz from vco_buf | 1 of 8 periods (miss) | 0 of 9 | 0 of 9 |
| divider: npn13G2 over its Vce rating, start-up and running | 10 and 2 (miss) | none | 3 and 2 (miss) |
| startup: ratings over a 100 us power-up and power-down | no excess | no excess | no excess |

The pump's figures at the crossings were taken before its last change (disabled-segment cascodes at the switch's density), which lowered the mismatch at the three locked corners from 3.75, 4.84 and 3.41% to 1.74, 2.80 and 1.40%, so they are to be run again. The divider miscounts once at slow and cold, where it also measured one period fewer than at the other crossings; that run's folder was overwritten by the next crossing before its periods were read, so the failing frequency is not yet known. The loop bench has not run at the crossings yet, and the vco bench's crossing figures stand in `signoff/pending`, and the list of what is open stands in `signoff/pending` (crossings, cp_mismatch).
