# Routing suite

This is the table that `make routing-suite` wrote in the clean-clone CI run of commit a1b1808, with an empty HOME, on 2026-12-21, under `taskset -c 0,1` on the 8-core machine, so that the suite ran on two workers. It is the first run with the pSD top overhang of 0.135 um, and every routed case now passes abutment. The rest of this file is the script's own output, unchanged.

Made by `scripts/routing_suite.py --pixgen build/cmake/pixgen --cases tests/cases/routing --jobs 2`. The least sites and the z3 rlimit come from `pixgen --minimum`, the other figures from the run that draws the cell. The verdicts are those of signoff's drc, lvs and abutment checks. signoff names an abutment fault at its first place only, so every other cell in the failing rows shows row fail and is not cleared.

16 of 18 cases routed, and 7 have no miss.

| cell | devices | least sites (z3) | drawn sites | nearest kit cell | kit sites | worst pin | access points | Metal2 shapes | z3 rlimit | pixgen s | DRC | LVS | abutment |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INV_X4 | 2 (8 fingers) | 6 | 6 | sg13g2_inv_4 | 6 | A 4 | 20 | 0 | 395,166 | 1.5 | pass | pass | pass |
| BUF_X2 | 4 (6 fingers) | 5 | 6 | sg13g2_buf_2 | 5 | A 2 | 9 | 0 | 107,107 | 13.0 | pass | pass | pass |
| NOR2_X1 | 4 | 4 | 4 | sg13g2_nor2_1 | 4 | A 2 | 9 | 0 | 18,754 | 0.2 | pass | pass | pass |
| AND2_X1 | 6 | 5 | 6 | sg13g2_and2_1 | 5 | B 3 | 12 | 0 | 84,484 | 14.0 | pass | pass | pass |
| AOI21_X1 | 6 | 5 | 6 | sg13g2_a21oi_1 | 5 | A1 2 | 16 | 0 | 120,763 | 17.5 | pass | pass | pass |
| NAND3_X1 | 6 | 5 | 5 | sg13g2_nand3_1 | 5 | A 2 | 12 | 0 | 188,316 | 0.5 | pass | pass | pass |
| NOR3_X1 | 6 | 5 | 5 | sg13g2_nor3_1 | 5 | A 2 | 13 | 0 | 136,664 | 0.3 | pass | pass | pass |
| OAI21_X1 | 6 | 5 | 6 | sg13g2_o21ai_1 | 5 | A1 2 | 13 | 0 | 116,728 | 20.2 | pass | pass | pass |
| OR2_X1 | 6 | 5 | 5 | sg13g2_or2_1 | 5 | B 2 | 11 | 0 | 107,918 | 0.3 | pass | pass | pass |
| AOI22_X1 | 8 | 6 | 7 | sg13g2_a22oi_1 | 6 | A1 2 | 13 | 1 | 472,454 | 25.5 | pass | pass | pass |
| EBUFN_X2 | 8 (12 fingers) | 10 | - | sg13g2_ebufn_2 | 10 | - | - | - | 53,062,578 | 149.9 | not run | not run | not run |
| NAND4_X1 | 8 | 6 | 6 | sg13g2_nand4_1 | 6 | A 2 | 17 | 0 | 1,170,901 | 0.5 | pass | pass | pass |
| OAI22_X1 | 8 | 6 | 8 | sg13g2_a22oi_1 | 6 | A2 2 | 21 | 1 | 478,489 | 77.0 | pass | pass | pass |
| XNOR2_X1 | 10 | 8 | 10 | sg13g2_xnor2_1 | 8 | B 2 | 15 | 3 | 7,784,891 | 52.3 | pass | pass | pass |
| XOR2_X1 | 10 | 8 | 10 | sg13g2_xor2_1 | 8 | A 2 | 11 | 3 | 5,453,837 | 41.2 | pass | pass | pass |
| DLHQ_X1 | 12 | 10 | - | sg13g2_dlhq_1 | 17 | - | - | - | 60,263,145 | 120.3 | not run | not run | not run |
| HITLATCH_X1 | 12 | 9 | 9 | sg13g2_dlhrq_1 | 15 | HIT 3 | 11 | 4 | 45,367,064 | 42.7 | pass | pass | pass |
| MUX2_X1 | 12 | 9 | 12 | sg13g2_mux2_1 | 10 | A0 2 | 10 | 6 | 97,739,071 | 235.9 | pass | pass | pass |

## Misses

- BUF_X2: drawn in 6 sites, its least width is 5
- AND2_X1: drawn in 6 sites, its least width is 5
- AOI21_X1: drawn in 6 sites, its least width is 5
- OAI21_X1: drawn in 6 sites, its least width is 5
- AOI22_X1: drawn in 7 sites, its least width is 6
- EBUFN_X2: does not route: tests/cases/routing/EBUFN_X2/EBUFN_X2.cell.toml: no placement of 10 to 13 sites routes: placement 1 of 10 sites: EBUFN_X2: net n0 still crowds net enn after 40 rounds; placement 1 of 11 sites: EBUFN_X2: net enn still crowds net Z after 40 rounds; placement 1 of 12 sites: EBUFN_X2: net enn still crowds net A after 40 rounds; placement 1 of 13 sites: EBUFN_X2: net an still crowds net EN after 40 rounds
- OAI22_X1: drawn in 8 sites, its least width is 6
- XNOR2_X1: drawn in 10 sites, its least width is 8
- XOR2_X1: drawn in 10 sites, its least width is 8
- DLHQ_X1: does not route: tests/cases/routing/DLHQ_X1/DLHQ_X1.cell.toml: no placement of 10 to 13 sites routes: placement 1 of 10 sites: DLHQ_X1: net x still crowds net D after 40 rounds; placement 1 of 11 sites: DLHQ_X1: net f cannot be joined on the track grid; placement 1 of 12 sites: DLHQ_X1: net Q still crowds net f after 40 rounds; placement 1 of 13 sites: DLHQ_X1: net D still crowds net x after 40 rounds
- MUX2_X1: drawn in 12 sites, its least width is 9

## Steps

- pixgen, 18 cases on 2 workers: 446.2 s
- signoff drc, lvs and abutment: 31.2 s
- total: 477.4 s
