# Routing suite

This is the table that `make routing-suite` wrote in the clean-clone CI run of commit a7340f6 on 8 cores, with an empty HOME, on 2026-12-21. The rest of this file is the script's own output, unchanged.

Made by `scripts/routing_suite.py --pixgen build/cmake/pixgen --cases tests/cases/routing --jobs 8`. The least sites and the z3 rlimit come from `pixgen --minimum`, the other figures from the run that draws the cell. The verdicts are those of signoff's drc, lvs and abutment checks. signoff names an abutment fault at its first place only, so every other cell in the failing rows shows row fail and is not cleared.

16 of 18 cases routed, and 0 have no miss.

| cell | devices | least sites (z3) | drawn sites | nearest kit cell | kit sites | worst pin | access points | Metal2 shapes | z3 rlimit | pixgen s | DRC | LVS | abutment |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INV_X4 | 2 (8 fingers) | 6 | 6 | sg13g2_inv_4 | 6 | A 4 | 20 | 0 | 395,166 | 2.5 | pass | pass | row fail |
| BUF_X2 | 4 (6 fingers) | 5 | 6 | sg13g2_buf_2 | 5 | A 2 | 9 | 0 | 107,107 | 17.8 | pass | pass | fail |
| NOR2_X1 | 4 | 4 | 4 | sg13g2_nor2_1 | 4 | A 2 | 9 | 0 | 18,754 | 0.2 | pass | pass | row fail |
| AND2_X1 | 6 | 5 | 6 | sg13g2_and2_1 | 5 | B 3 | 12 | 0 | 84,484 | 16.2 | pass | pass | row fail |
| AOI21_X1 | 6 | 5 | 6 | sg13g2_a21oi_1 | 5 | A1 2 | 16 | 0 | 120,763 | 21.3 | pass | pass | row fail |
| NAND3_X1 | 6 | 5 | 5 | sg13g2_nand3_1 | 5 | A 2 | 12 | 0 | 188,316 | 0.8 | pass | pass | fail |
| NOR3_X1 | 6 | 5 | 5 | sg13g2_nor3_1 | 5 | A 2 | 13 | 0 | 136,664 | 0.5 | pass | pass | fail |
| OAI21_X1 | 6 | 5 | 6 | sg13g2_o21ai_1 | 5 | A1 2 | 13 | 0 | 116,728 | 27.8 | pass | pass | fail |
| OR2_X1 | 6 | 5 | 5 | sg13g2_or2_1 | 5 | B 2 | 11 | 0 | 107,918 | 0.3 | pass | pass | fail |
| AOI22_X1 | 8 | 6 | 7 | sg13g2_a22oi_1 | 6 | A1 2 | 13 | 1 | 472,454 | 36.7 | pass | pass | row fail |
| EBUFN_X2 | 8 (12 fingers) | 10 | - | sg13g2_ebufn_2 | 10 | - | - | - | 53,062,578 | 180.7 | not run | not run | not run |
| NAND4_X1 | 8 | 6 | 6 | sg13g2_nand4_1 | 6 | A 2 | 17 | 0 | 1,170,901 | 0.8 | pass | pass | row fail |
| OAI22_X1 | 8 | 6 | 8 | sg13g2_a22oi_1 | 6 | A2 2 | 21 | 1 | 478,489 | 85.3 | pass | pass | row fail |
| XNOR2_X1 | 10 | 8 | 10 | sg13g2_xnor2_1 | 8 | B 2 | 15 | 3 | 7,784,891 | 68.7 | pass | pass | row fail |
| XOR2_X1 | 10 | 8 | 10 | sg13g2_xor2_1 | 8 | A 2 | 11 | 3 | 5,453,837 | 64.4 | pass | pass | row fail |
| DLHQ_X1 | 12 | 10 | - | sg13g2_dlhq_1 | 17 | - | - | - | 60,263,145 | 146.6 | not run | not run | not run |
| HITLATCH_X1 | 12 | 9 | 9 | sg13g2_dlhrq_1 | 15 | HIT 3 | 11 | 4 | 45,367,064 | 62.6 | pass | pass | row fail |
| MUX2_X1 | 12 | 9 | 12 | sg13g2_mux2_1 | 10 | A0 2 | 10 | 6 | 97,739,071 | 247.1 | pass | pass | fail |

## Misses

- INV_X4: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- BUF_X2: drawn in 6 sites, its least width is 5
- BUF_X2: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- NOR2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- AND2_X1: drawn in 6 sites, its least width is 5
- AND2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- AOI21_X1: drawn in 6 sites, its least width is 5
- AOI21_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- NAND3_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- NOR3_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- OAI21_X1: drawn in 6 sites, its least width is 5
- OAI21_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- OR2_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- AOI22_X1: drawn in 7 sites, its least width is 6
- AOI22_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- EBUFN_X2: does not route: tests/cases/routing/EBUFN_X2/EBUFN_X2.cell.toml: no placement of 10 to 13 sites routes: placement 1 of 10 sites: EBUFN_X2: net n0 still crowds net enn after 40 rounds; placement 1 of 11 sites: EBUFN_X2: net enn still crowds net Z after 40 rounds; placement 1 of 12 sites: EBUFN_X2: net enn still crowds net A after 40 rounds; placement 1 of 13 sites: EBUFN_X2: net an still crowds net EN after 40 rounds
- NAND4_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- OAI22_X1: drawn in 8 sites, its least width is 6
- OAI22_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- XNOR2_X1: drawn in 10 sites, its least width is 8
- XNOR2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- XOR2_X1: drawn in 10 sites, its least width is 8
- XOR2_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- DLHQ_X1: does not route: tests/cases/routing/DLHQ_X1/DLHQ_X1.cell.toml: no placement of 10 to 13 sites routes: placement 1 of 10 sites: DLHQ_X1: net x still crowds net D after 40 rounds; placement 1 of 11 sites: DLHQ_X1: net f cannot be joined on the track grid; placement 1 of 12 sites: DLHQ_X1: net Q still crowds net f after 40 rounds; placement 1 of 13 sites: DLHQ_X1: net D still crowds net x after 40 rounds
- HITLATCH_X1: abutment not cleared, because rows that hold it fail (rows_2.94um/pSD.a)
- MUX2_X1: drawn in 12 sites, its least width is 9
- MUX2_X1: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- TAP: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)
- rows: abutment rows_2.94um/pSD.a fails: KLayout: 6 of 'Min. pSD width = 0.31', first in BUF_X2 (0, 2.94) with NAND3_X1 (2.4, 2.94) with TAP (0, 2.94); NOR3_X1 (2.4, 2.94) with OR2_X1 (2.4, 2.94) with TAP (0, 2.94); MUX2_X1 (0, 2.94) with OAI21_X1 (0, 2.94) with TAP (0, 2.94)

## Steps

- pixgen, 18 cases on 8 workers: 267.8 s
- signoff drc, lvs and abutment: 22.6 s
- total: 290.4 s
