# S/D orientation and shared-diffusion study

Written by scripts/sd_study.py from the run: make sd-study inside the clean-clone CI run of commit 6d11e8d (`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, 2 cores, 2026-12-20, CI exit 0). The study took 10 s, with the KLayout processes run side by side.

| case | variants | kit deck match | mismatch | error | pixcmp agrees | misses (listed) | KLayout process |
|---|---|---|---|---|---|---|---|
| INV_X1 | 6 | 4 | 1 | 1 | 6 | 0 (0) | 4.3 s |
| NAND2_X1 | 17 | 16 | 1 | 0 | 17 | 0 (0) | 5.5 s |
| TAP | 1 | 0 | 0 | 1 | 1 | 1 (1) | 3.7 s |
| SERIES2 | 2 | 2 | 0 | 0 | 2 | 0 (0) | 4.3 s |

| case | variant | expected | kit deck | nets named by the kit's report | pixcmp | nets named by pixcmp |
|---|---|---|---|---|---|---|
| INV_X1 | INV_X1_sd0 (reference) | match | match |  | match |  |
| INV_X1 | INV_X1_sd1 (flipped MN0) | match | match |  | match |  |
| INV_X1 | INV_X1_sd2 (flipped MP0) | match | match |  | match |  |
| INV_X1 | INV_X1_sd3 (flipped MN0, MP0) | match | match |  | match |  |
| INV_X1 | INV_X1_pmos_source_on_vss (MP0 source on VSS) | mismatch | mismatch | A, VDD, VSS, Y | mismatch | VDD, VSS |
| INV_X1 | INV_X1_garbled (garbled) | error | error |  | error |  |
| NAND2_X1 | NAND2_X1_sd00 (reference) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd01 (flipped MN0) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd02 (flipped MN1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd03 (flipped MN0, MN1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd04 (flipped MP0) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd05 (flipped MN0, MP0) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd06 (flipped MN1, MP0) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd07 (flipped MN0, MN1, MP0) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd08 (flipped MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd09 (flipped MN0, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd10 (flipped MN1, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd11 (flipped MN0, MN1, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd12 (flipped MP0, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd13 (flipped MN0, MP0, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd14 (flipped MN1, MP0, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_sd15 (flipped MN0, MN1, MP0, MP1) | match | match |  | match |  |
| NAND2_X1 | NAND2_X1_pmos_source_on_vss (MP0 source on VSS) | mismatch | mismatch | A, VDD, VSS, Y | mismatch | VDD, VSS |
| TAP | TAP_sd0 (reference) | match | error |  | error |  |
| SERIES2 | SERIES2 (device lines in order) | match | match |  | match |  |
| SERIES2 | SERIES2_reversed (device lines reversed) | match | match |  | match |  |

Uncontacted shared diffusions between two channels in the SERIES2 layout: 1 NMOS, 1 PMOS.

Misses:

- TAP TAP_sd0: the kit's deck gave error, expected match (listed: the kit's deck extracts an empty netlist from a layout without devices, so its report holds no compared circuit and its log says that the netlists don't match)
