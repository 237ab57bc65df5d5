# Attempt on the delta-V_BE rows of npn_1x8_nx1_cc: Nx 4 per unit

## 1. Change

Every unit was drawn with four emitters, a quarter of the emitter current density of npn_1x8_nx1_cc. The cell was drawn by the library from the dict below and added to cells/primitives.tcl for one run only.

    tagcells::cell npn_pair npn_1x8_nx4_cc {device npn13G2 fingers 4 multiplier 8 pattern common_centroid dummies 1}

## 2. Run

`signoff run signoff/primitives.toml --only drc,lvs,spec` on the working tree that became commit 26b7762, before its configuration marked the two rows as stretch rows, with the line above added to cells/primitives.tcl and signoff/primitives.toml regenerated. The library and the bench were those of that commit. The cell passed drc and lvs, and the figures below are those of its own rows on the extracted netlist.

## 3. Result

The errors against V_T ln 8 and (k/q) ln 8 are given in the table below, in percent, against a limit of 3 % on every row.

| corner  | -40 C | 27 C | 85 C | slope |
| ------- | ----- | ---- | ---- | ----- |
| tt      | 1.19  | 2.33 | 3.32 | 7.30  |
| ss_slow | 1.19  | 2.33 | 3.32 | 7.30  |
| ff_fast | 1.18  | 2.32 | 3.32 | 7.30  |

The 85 C row and the slope row stay unmet, by about the same margin as with npn_1x8_nx1_cc (3.37 % and 7.31 % at their worst corners). Neither the emitter current density nor the ratio moves the error, because it comes from the kit model's emission coefficient (1.018 at 27 C, rising by 1.5e-4 per K) and reverse Early voltage (5.3 V), which scale delta-V_BE itself.
