# Routing suite

This is the table that `make routing-suite` wrote in the clean-clone CI run of commit 0332490 on 8 cores, with an empty HOME, on 2026-12-21. The rest of this file is the script's own output, unchanged.

Made by `scripts/routing_suite.py --pixgen build/cmake/pixgen --cases tests/cases/routing --jobs 8`. The least sites and the z3 rlimit come from `pixgen --minimum`, the other figures from the run that draws the cell. The verdicts are those of signoff's drc, lvs and abutment checks. signoff names an abutment fault at its first place only, so every other cell in the failing rows shows row fail and is not cleared.

12 of 18 cases routed, and 0 have no miss.

| cell | devices | least sites (z3) | drawn sites | nearest kit cell | kit sites | worst pin | access points | Metal2 shapes | z3 rlimit | pixgen s | DRC | LVS | abutment |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INV_X4 | 2 (8 fingers) | 6 | 6 | sg13g2_inv_4 | 6 | A 4 | 20 | 0 | 395,166 | 2.4 | pass | pass | row fail |
| BUF_X2 | 4 (6 fingers) | 5 | 6 | sg13g2_buf_2 | 5 | A 2 | 8 | 0 | 107,107 | 21.7 | pass | pass | fail |
| NOR2_X1 | 4 | 4 | 4 | sg13g2_nor2_1 | 4 | A 2 | 9 | 0 | 18,754 | 0.2 | pass | pass | fail |
| AND2_X1 | 6 | 5 | 6 | sg13g2_and2_1 | 5 | B 4 | 13 | 1 | 84,484 | 19.7 | pass | pass | row fail |
| AOI21_X1 | 6 | 5 | 6 | sg13g2_a21oi_1 | 5 | A1 2 | 9 | 1 | 120,763 | 20.0 | pass | pass | row fail |
| NAND3_X1 | 6 | 5 | 5 | sg13g2_nand3_1 | 5 | A 2 | 12 | 0 | 188,316 | 0.9 | pass | pass | fail |
| NOR3_X1 | 6 | 5 | 5 | sg13g2_nor3_1 | 5 | A 2 | 13 | 0 | 136,664 | 0.5 | pass | pass | row fail |
| OAI21_X1 | 6 | 5 | 6 | sg13g2_o21ai_1 | 5 | A1 2 | 12 | 0 | 116,728 | 24.7 | pass | pass | fail |
| OR2_X1 | 6 | 5 | 5 | sg13g2_or2_1 | 5 | B 2 | 11 | 0 | 107,918 | 0.3 | pass | pass | row fail |
| AOI22_X1 | 8 | 6 | 8 | sg13g2_a22oi_1 | 6 | A1 2 | 13 | 1 | 472,454 | 62.0 | pass | pass | row fail |
| EBUFN_X2 | 8 (12 fingers) | 10 | - | sg13g2_ebufn_2 | 10 | - | - | - | 53,062,578 | 163.1 | not run | not run | not run |
| NAND4_X1 | 8 | 6 | 6 | sg13g2_nand4_1 | 6 | A 2 | 17 | 0 | 1,170,901 | 0.9 | pass | pass | row fail |
| OAI22_X1 | 8 | 6 | - | sg13g2_a22oi_1 | 6 | - | - | - | 478,489 | 61.2 | not run | not run | not run |
| XNOR2_X1 | 10 | 8 | - | sg13g2_xnor2_1 | 8 | - | - | - | 7,784,891 | 62.5 | not run | not run | not run |
| XOR2_X1 | 10 | 8 | - | sg13g2_xor2_1 | 8 | - | - | - | 5,453,837 | 67.9 | not run | not run | not run |
| DLHQ_X1 | 12 | 10 | - | sg13g2_dlhq_1 | 17 | - | - | - | 60,263,145 | 115.1 | not run | not run | not run |
| HITLATCH_X1 | 12 | 9 | 9 | sg13g2_dlhrq_1 | 15 | HIT 3 | 11 | 4 | 45,367,064 | 61.9 | pass | pass | fail |
| MUX2_X1 | 12 | 9 | - | sg13g2_mux2_1 | 10 | - | - | - | 97,739,071 | 144.5 | not run | not run | not run |

## Misses

- INV_X4: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- BUF_X2: drawn in 6 sites, its least width is 5
- BUF_X2: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- NOR2_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- AND2_X1: drawn in 6 sites, its least width is 5
- AND2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- AOI21_X1: drawn in 6 sites, its least width is 5
- AOI21_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- NAND3_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- NOR3_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- OAI21_X1: drawn in 6 sites, its least width is 5
- OAI21_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- OR2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- AOI22_X1: drawn in 8 sites, its least width is 6
- AOI22_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- EBUFN_X2: does not route: tests/cases/routing/EBUFN_X2/EBUFN_X2.cell.toml: no placement of 10 to 12 sites routes: placement 1 of 10 sites: EBUFN_X2: net n0 still crowds net enn after 40 rounds; placement 1 of 11 sites: EBUFN_X2: net enn still crowds net Z after 40 rounds; placement 1 of 12 sites: EBUFN_X2: net enn still crowds net A after 40 rounds
- NAND4_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- OAI22_X1: does not route: tests/cases/routing/OAI22_X1/OAI22_X1.cell.toml: no placement of 6 to 8 sites routes: placement 1 of 6 sites: OAI22_X1: pin A1 has 1 access points, fewer than 2; placement 1 of 7 sites: OAI22_X1: net n0 still crowds net Y after 40 rounds; placement 1 of 8 sites: OAI22_X1: net n0 still crowds net Y after 40 rounds
- XNOR2_X1: does not route: tests/cases/routing/XNOR2_X1/XNOR2_X1.cell.toml: no placement of 8 to 10 sites routes: placement 1 of 8 sites: XNOR2_X1: net y still crowds net Y after 40 rounds; placement 1 of 9 sites: XNOR2_X1: net n1 still crowds net n0 after 40 rounds; placement 1 of 10 sites: XNOR2_X1: net n1 still crowds net Y after 40 rounds
- XOR2_X1: does not route: tests/cases/routing/XOR2_X1/XOR2_X1.cell.toml: no placement of 8 to 10 sites routes: placement 1 of 8 sites: XOR2_X1: net y still crowds net n0 after 40 rounds; placement 1 of 9 sites: XOR2_X1: net y cannot be joined on the track grid; placement 1 of 10 sites: XOR2_X1: net X still crowds net y after 40 rounds
- DLHQ_X1: does not route: tests/cases/routing/DLHQ_X1/DLHQ_X1.cell.toml: no placement of 10 to 12 sites routes: placement 1 of 10 sites: DLHQ_X1: net x still crowds net D after 40 rounds; placement 1 of 11 sites: DLHQ_X1: net f still crowds net gn after 40 rounds; placement 1 of 12 sites: DLHQ_X1: net Q still crowds net f after 40 rounds
- HITLATCH_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- MUX2_X1: does not route: tests/cases/routing/MUX2_X1/MUX2_X1.cell.toml: no placement of 9 to 11 sites routes: placement 1 of 9 sites: MUX2_X1: net m still crowds net S after 40 rounds; placement 1 of 10 sites: MUX2_X1: net SN still crowds net X after 40 rounds; placement 1 of 11 sites: MUX2_X1: net n0 still crowds net SN after 40 rounds
- TAP: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)
- rows: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in HITLATCH_X1 (4.32, 2.94) with NOR2_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94); BUF_X2 (2.88, 2.94) with NAND3_X1 (0, 2.94) with TAP (0, 2.94)

## Steps

- pixgen, 18 cases on 8 workers: 174.5 s
- signoff drc, lvs and abutment: 18.0 s
- total: 192.5 s
