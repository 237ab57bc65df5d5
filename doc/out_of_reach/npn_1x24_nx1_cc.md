# Attempt on the delta-V_BE rows of npn_1x8_nx1_cc: ratio 24

## 1. Change

The ratio was raised to 1:24 in a 5 x 5 array with A in the centre, so that the wanted term V_T ln 24 grows against any fixed offset. Its rows compare with V_T ln 24 and (k/q) ln 24. The cell was drawn by the library from the dict below and added to cells/primitives.tcl for one run only.

    tagcells::cell npn_pair npn_1x24_nx1_cc {device npn13G2 fingers 1 multiplier 24 pattern common_centroid dummies 1}

## 2. Run

`signoff run signoff/primitives.toml --only drc,lvs,spec` on the working tree that became commit 26b7762, before its configuration marked the two rows as stretch rows, with the line above added to cells/primitives.tcl and signoff/primitives.toml regenerated. The library and the bench were those of that commit. The cell passed drc and lvs, and the figures below are those of its own rows on the extracted netlist.

## 3. Result

The errors against V_T ln 24 and (k/q) ln 24 are given in the table below, in percent, against a limit of 3 % on every row.

| corner  | -40 C | 27 C | 85 C | slope |
| ------- | ----- | ---- | ---- | ----- |
| tt      | 1.22  | 2.35 | 3.34 | 7.30  |
| ss_slow | 1.23  | 2.36 | 3.35 | 7.30  |
| ff_fast | 1.20  | 2.34 | 3.33 | 7.31  |

The 85 C row and the slope row stay unmet, by about the same margin as with npn_1x8_nx1_cc (3.37 % and 7.31 % at their worst corners). Neither the emitter current density nor the ratio moves the error, because it comes from the kit model's emission coefficient (1.018 at 27 C, rising by 1.5e-4 per K) and reverse Early voltage (5.3 V), which scale delta-V_BE itself.
