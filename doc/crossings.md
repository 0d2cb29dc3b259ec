# Crossings

Before the corners count as closed, each block's shortest bench runs once at the crossings that the specification's ranges allow: slow MOS and bipolars at 1.14 V and -40 C (slow_cold), fast devices at 1.14 V and 125 C (fast_hot_low), and slow MOS and bipolars with fast passives at 1.2 V and 27 C (slow_mos_fast_passives). `make crossings` runs them through `design/crossings.toml`, outside CI. The table holds what has run so far, on the schematic.

| Bench | slow_cold | fast_hot_low | slow_mos_fast_passives |
|---|---|---|---|
| dtc: range, INL, memory | 687.9 ps, 1.33 ps, 0 ps | 315.4 ps, 0.38 ps, 0 ps | 428.0 ps, 0.81 ps, 0.001 ps |
| dtc: ratings (model cards' own check) | no excess | no excess | no excess |
| pump: current against code, up/down mismatch | -5.85% (miss), -4.52% (miss) | +4.87%, -4.34% (miss) | -3.14%, -3.86% (miss) |
| pump: in-window flag, lag/lead | 260/240 ps | 460/480 ps | 360/360 ps |
| startup: operating point of bias, regulator and core | found | found | found |
| startup: ratings over a 100 us power-up and power-down | no excess | no excess | no excess |

The pump's figures at the crossings were taken before its last change (disabled-segment cascodes at the switch's density), which lowered the mismatch at the three locked corners from 3.75, 4.84 and 3.41% to 1.74, 2.80 and 1.40%, so they are to be run again. The vco, divider, buffer and loop benches have not run at the crossings yet, and the list of what is open stands in `signoff/pending` (crossings, cp_mismatch).
