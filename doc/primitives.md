# tagcells primitive library

## 1. Description

tagcells is a Magic Tcl package that draws analog layout primitives for the IHP SG13G2 PDK. A primitive is built by one call inside Magic started with the kit's magicrc.

    package require tagcells
    tagcells::cell pair pair_hvn_w2_l1_f4_cc {device sg13_hv_nmos W 2 L 1 fingers 4 multiplier 1 pattern common_centroid dummies 1 ring ptap}

The call writes build/mag/NAME.mag and build/spice/NAME.spice and returns the cell name. The subcircuit is written from the parameter dict alone, never from the layout, so LVS compares two independent views. `make` draws every cell of cells/primitives.tcl and writes build/gds/NAME.gds from each saved cell. A dict that breaks a rule raises an error that names the key, and leaves neither file behind.

This release contains the MOS pair, the current mirror, the stacked switch and the guard ring. The npn13G2 pair, rppd string, cap_cmim array and via strap are not built yet and stand in signoff/pending.

## 2. Parameters

The MOS primitives take the keys below. Every key of a kind is required, an unknown key is refused, and lengths are snapped to the 5 nm grid.

| key        | kinds                | values                                   | meaning                                              |
| ---------- | -------------------- | ---------------------------------------- | ---------------------------------------------------- |
| device     | pair, mirror, stack  | sg13_lv_nmos, sg13_hv_nmos, sg13_hv_pmos | kit device drawn                                     |
| W          | pair, mirror, stack  | 0.40 um to 100 um                        | width of one finger                                  |
| L          | pair, mirror, stack  | kit minimum to 100 um                    | gate length                                          |
| fingers    | pair, stack          | 1 or more                                | gate fingers of one device (SPICE ng)                |
| fingers    | mirror               | {reference output}, each 1 or more       | fingers of the diode-connected reference and output  |
| multiplier | pair, mirror, stack  | 1 or more                                | parallel units of one device (SPICE m)               |
| pattern    | pair, mirror         | interdigitated, common_centroid          | order of the two devices along the row               |
| series     | stack                | 1 to 4                                   | series gates of the stack                            |
| dummies    | pair, mirror, stack  | 1 or more                                | dummy gates at each end of the row                   |
| ring       | pair, mirror, stack  | ptap, ntap, none                         | guard ring, or tap rows above and below when none    |

The kit minimum L is 0.13 um for sg13_lv_nmos, 0.45 um for sg13_hv_nmos and 0.40 um for sg13_hv_pmos. The kit allows W down to 0.15 um, but the library needs 0.40 um, because a finger must hold a contact column, a Via1 and a Metal1 strap of 0.09 um2 (M1.d) inside its diffusion.

Interdigitation works in two-finger units, so a pair of two fingers per device is drawn as two units side by side (AB), and common centroid is the pattern for matching at that size. Common centroid in one row needs fingers x multiplier to be a multiple of 4 for a pair. A mirror is drawn in the same two-finger units, so each of its counts times the multiplier must be even. Its common-centroid row is a palindrome of units, which allows one device with an odd unit count (it takes the middle unit, as in the 1:4 mirror BBABB) but not two, so {2 6} is refused as common centroid and accepted as interdigitated.

An NMOS cell must carry a ptap tie, because the kit's latch-up rule LU.b flags N+ active with no ptap within 20 um, so ring ntap is refused for NMOS and ring none draws ptap rows. A PMOS cell likewise needs an ntap tie for its N-well, so ring ptap is refused for PMOS and ring none draws ntap rows.

The guard ring cell takes device (which sets thin or thick oxide), ring (ptap or ntap) and W and L, the inner width and height of the ring (1.0 um or more).

## 3. MOS row

Every MOS primitive is one horizontal diffusion row with vertical gates, drawn from Magic layers, so no kit generator is used. Source and drain strips between gates are shared. In a pair or a mirror a device's drain strip always lies between two of its own gates, or at a row end when a pair's fingers x multiplier is odd. The pattern gives the order of the two-finger units, ABAB for interdigitated and ABBA repeated for common centroid. A stack repeats one unit of all its series gates (S Gn ... G1 D), each unit the mirror image of the one before, and starts at the source.

The dummies at each end have their gates on the body. The dummy beside an end strip joins that strip to S, and every further dummy is shorted on S, so a drain at a row end keeps a single strip of diffusion. The subcircuit lists the dummies as devices of their own (XD1, XD2 and so on), so LVS matches them like any other device.

The wiring is placed so that the two devices of a pair see the same wiring:

- Every gate has a poly head at both ends, so device B's heads are a translated copy of device A's, and a vertical shift of the poly moves both devices alike. A's heads are contacted above the row to the GA bus and B's below it to the GB bus. Both gate buses span every real gate, so they are of equal length and each passes over the other device's bare heads.
- The DA bus lies above the row and the DB bus below it, at the same distance, each with the S bus outside it. Each drain riser runs from the middle of its strip to the far edge of its own bus, so all drain risers are of equal length, and no drain riser crosses the other device's gate bus. S risers run the full height between the two S buses.
- A tap row or ring side lies at the same distance above and below, so ring none draws two tap rows.

An interdigitated or odd pair is then the same under a half turn with A and B exchanged, and a common-centroid pair differs only in which unit sits beside the dummies. The mirror uses the same wiring with all gates contacted on the bus above the row (DIN) and a Via1 from each DIN riser to that bus, which makes the reference diode-connected. A stack puts G1 and G3 above the row and G2 and G4 below it, G3 and G4 on a second bus whose poly passes under the first. Its D bus lies above the row and its S bus below, and the inner nodes take the next buses on alternate sides.

The dimensions below are those of the library, each chosen from the kit rule named with it.

| item                                  | value (um)   | rule                                   |
| ------------------------------------- | ------------ | -------------------------------------- |
| strip between gates                   | 0.38         | Cnt.a 0.16 and Cnt.f 0.11 on each side |
| contact inset from diffusion edge     | 0.07         | Cnt.c                                  |
| Metal1 strap width                    | 0.29         | V1.c1 around a 0.19 um Via1            |
| Metal1 strap inset from diffusion     | 0.04         | M1.b 0.18 to the gate bus              |
| gate poly past the diffusion          | 0.18         | Gat.c                                  |
| poly contact head                     | 0.30 x 0.30  | Cnt.d 0.07 around the contact          |
| poly contact to diffusion             | 0.14         | Cnt.e                                  |
| gate bus height, shortest length      | 0.26, 0.35   | M1.d 0.09 um2 with one gate            |
| space between two gate bus levels     | 0.18         | M1.b                                   |
| Metal2 riser width                    | 0.21         | M2.c1 around Via1 and Via2             |
| gate bus to the first Metal3 bus      | 0.60         | none, to keep the buses off the heads  |
| Metal3 bus width, spacing             | 0.30, 0.21   | M3.a, M3.b                             |
| ring or tap row to the content        | 0.70         | pSD.j1 0.43 from an HV gate to a tap   |
| tap width, Metal1 on the tap          | 0.40, 0.26   | Cnt.c, M1.c1                           |
| N-well past an ntap                   | 0.62         | NW.e1                                  |

Thick-oxide cells use the hv tap types, so that Magic grows ThickGateOx over the row and the ring alike.

## 4. Ports

The ports of each primitive are listed below in subcircuit order. Every port is labelled on metal in the top cell.

| primitive | port              | layer   | meaning                                         |
| --------- | ----------------- | ------- | ----------------------------------------------- |
| pair      | DA                | Metal3  | drain of device A, bus above the row            |
| pair      | DB                | Metal3  | drain of device B, bus below the row            |
| pair      | GA                | Metal1  | gate of device A                                |
| pair      | GB                | Metal1  | gate of device B                                |
| pair      | S                 | Metal3  | shared source, on the bus above the row         |
| pair      | B                 | Metal1  | body, on the ring or the lower tap row          |
| mirror    | DIN               | Metal3  | drain and gate of the reference, gate of output |
| mirror    | DOUT              | Metal3  | drain of the output                             |
| mirror    | S                 | Metal3  | shared source                                   |
| mirror    | B                 | Metal1  | body                                            |
| stack     | D                 | Metal3  | drain of the first series device                |
| stack     | X1 .. Xn-1        | Metal3  | inner nodes between series devices              |
| stack     | G1 .. Gn          | Metal1  | gates, G1 nearest D                             |
| stack     | S                 | Metal3  | source of the last series device                |
| stack     | B                 | Metal1  | body                                            |
| ring      | SUB               | Metal1  | ptap ring                                       |
| ring      | WELL              | Metal1  | ntap ring and its N-well                        |

## 5. Signed-off parameter sets

The parameter sets of cells/primitives.tcl are listed below. signoff/primitives.toml is generated from that list by cells/signoff_config.tcl, and a test fails when the committed file differs from the generated one.

| cell                        | device       | W (um) | L (um) | fingers | multiplier | series | pattern         | dummies | ring |
| --------------------------- | ------------ | ------ | ------ | ------- | ---------- | ------ | --------------- | ------- | ---- |
| pair_hvn_w2_l1_f4_cc        | sg13_hv_nmos | 2      | 1      | 4       | 1          |        | common_centroid | 1       | ptap |
| pair_hvp_w2_l0p4_f2_id      | sg13_hv_pmos | 2      | 0.4    | 2       | 1          |        | interdigitated  | 1       | ntap |
| pair_lvn_w1_l0p13_f8_cc     | sg13_lv_nmos | 1      | 0.13   | 8       | 1          |        | common_centroid | 2       | ptap |
| pair_hvn_w1_l0p45_m2_id     | sg13_hv_nmos | 1      | 0.45   | 1       | 2          |        | interdigitated  | 1       | none |
| pair_lvn_w0p4_l0p13_f1_id   | sg13_lv_nmos | 0.4    | 0.13   | 1       | 1          |        | interdigitated  | 1       | ptap |
| pair_hvn_w0p8_l0p5_f5_id    | sg13_hv_nmos | 0.8    | 0.5    | 5       | 1          |        | interdigitated  | 2       | ptap |
| pair_hvp_w0p5_l0p4_m2_cc    | sg13_hv_pmos | 0.5    | 0.4    | 2       | 2          |        | common_centroid | 2       | none |
| pair_hvp_w4_l2_f12_cc       | sg13_hv_pmos | 4      | 2      | 12      | 1          |        | common_centroid | 1       | ntap |
| mirror_hvn_w2_l1_f4x4_cc    | sg13_hv_nmos | 2      | 1      | {4 4}   | 1          |        | common_centroid | 1       | ptap |
| mirror_hvp_w1_l1_f2x8_cc    | sg13_hv_pmos | 1      | 1      | {2 8}   | 1          |        | common_centroid | 1       | ntap |
| mirror_lvn_w1_l0p13_f2x4_cc | sg13_lv_nmos | 1      | 0.13   | {2 4}   | 1          |        | common_centroid | 1       | none |
| mirror_hvn_w1_l0p45_f2x6_id | sg13_hv_nmos | 1      | 0.45   | {2 6}   | 1          |        | interdigitated  | 1       | ptap |
| stack_hvn_w2_l0p45_s2       | sg13_hv_nmos | 2      | 0.45   | 1       | 1          | 2      |                 | 1       | ptap |
| stack_hvp_w0p4_l4_s2        | sg13_hv_pmos | 0.4    | 4      | 1       | 1          | 2      |                 | 1       | ntap |
| stack_hvn_w2_l0p45_f16      | sg13_hv_nmos | 2      | 0.45   | 16      | 1          | 1      |                 | 1       | ptap |
| stack_lvn_w1_l0p13_f2       | sg13_lv_nmos | 1      | 0.13   | 2       | 1          | 1      |                 | 1       | none |
| stack_hvn_w1_l0p45_s4_f2    | sg13_hv_nmos | 1      | 0.45   | 2       | 1          | 4      |                 | 1       | ptap |
| ring_hvptap_10x6            | sg13_hv_nmos | 10     | 6      |         |            |        |                 |         | ptap |
| ring_ptap_4x4               | sg13_lv_nmos | 4      | 4      |         |            |        |                 |         | ptap |
| ring_hvntap_8x5             | sg13_hv_pmos | 8      | 5      |         |            |        |                 |         | ntap |

For the rings, W and L are the inner width and height. The mirror sets are the hv NMOS 1:1 common centroid, the hv PMOS 1:4, the lv NMOS 1:2 at the kit's minimum L and an hv NMOS 1:3 that two odd unit counts make interdigitated. The stack sets are the shape of the Schmitt trigger's NMOS stack (series 2), a long weak PMOS stack, a 16-finger switch of the load modulator's kind, a thin-oxide switch and a four-high stack.

## 6. Pair offset

The input offset of each pair is measured by cells/benches/offset.tcl, which signoff runs on the extracted netlist for each corner and each of 40 mismatch samples. Source and body sit on the rail, both drains at the gate voltage, and the gates at the threshold of a mismatch-free copy of the device plus 0.25 V, so every size and corner runs at the same overdrive. The bench prints V(GB) - V(GA) at equal drain currents.

The hand value of sizing/pelgrom.tcl reads the kit's mismatch coefficients (delvto, factuo, dw and dl) from the kit's model files at run time. Each finger is one draw, because the extracted netlist holds one instance per finger. With n = fingers x multiplier and A = n W L, the offset sigma is

    sigma(Vos)^2 = 2 [ delvto^2 / A + (Vov / 2)^2 ( factuo^2 / A + ((dw / W)^2 + (dl / L)^2) / n ) ]

The spec row's limit is 1.4 times this value, rounded up to 0.01 mV. The factor covers the up to 7 % that the formula leaves out and about 2.5 standard errors of a 40-sample sigma (11 % each). After the run, sizing/offset_check.tcl requires every simulated sigma of a pair or a mirror to lie within 0.70 to 1.43 times its hand value, so a factor of 2 either way fails. It also pools all ratios: their geometric mean must lie within 0.88 to 1.12, which fails an error common to every cell, and their rms log distance from 1, in standard errors of a 40-sample sigma, must stay below the 99.9 % point of its chi-square distribution, which fails a set split between 1.41 and 0.71. The sample count of each row in the report must equal the one in signoff/primitives.toml.

The figures below are from `signoff run signoff/primitives.toml` followed by `tclsh sizing/offset_check.tcl` on a clean clone at commit d59946c, tt corner, 40 samples each. The layout area is the same run's CELL.area_um2. The offsets equal those of commit ca25894, because the redraw of section 7 changes no DC figure, and the areas grew by 6 % to 43 % with the second tap row and the buses below the row.

| cell                       | hand sigma (mV) | limit (mV) | simulated sigma (mV) | ratio | area (um2) |
| -------------------------- | --------------- | ---------- | -------------------- | ----- | ---------- |
| pair_hvn_w2_l1_f4_cc       | 3.526           | 4.94       | 4.042                | 1.146 | 141.45     |
| pair_hvp_w2_l0p4_f2_id     | 5.152           | 7.22       | 5.327                | 1.034 | 77.01      |
| pair_lvn_w1_l0p13_f8_cc    | 5.567           | 7.80       | 4.831                | 0.868 | 88.34      |
| pair_hvn_w1_l0p45_m2_id    | 10.516          | 14.73      | 10.855               | 1.032 | 59.62      |
| pair_lvn_w0p4_l0p13_f1_id  | 24.709          | 34.60      | 24.760               | 1.002 | 29.39      |
| pair_hvn_w0p8_l0p5_f5_id   | 7.050           | 9.88       | 7.203                | 1.022 | 110.55     |
| pair_hvp_w0p5_l0p4_m2_cc   | 7.209           | 10.10      | 6.141                | 0.852 | 99.64      |
| pair_hvp_w4_l2_f12_cc      | 0.659           | 0.93       | 0.709                | 1.076 | 726.64     |

Note that sigma is taken about the sample mean, so a systematic offset of the layout is not part of this figure. The wiring symmetry of section 7 covers that part.

## 7. Pair wiring symmetry

cells/benches/symmetry.tcl reads the capacitors of each pair's extracted netlist and prints three figures, each held by an own row of signoff/primitives.toml for every pair: cdrain_ratio, the larger over the smaller total capacitance of DA and DB (at most 1.05), cgate_ratio, the same for GA and GB (at most 1.05), and ccross_ff, the difference of the DB-to-GA and DA-to-GB coupling (at most 0.02 fF). A net's total is the sum of every capacitor with one terminal on it. No corner changes these capacitors, so the bench gives the same figures at every corner.

The figures before the redraw are from the bench run on `signoff extract signoff/primitives.toml` at commit 0a4a36b. Those after it are from the spec check of the run of section 6 at d59946c. DA is the drain's total in fF, summed from `signoff extract signoff/primitives.toml` at each commit.

| cell                       | cdrain before | cdrain after | cgate before | cgate after | ccross before (fF) | ccross after (fF) | DA before | DA after |
| -------------------------- | ------------- | ------------ | ------------ | ----------- | ------------------ | ----------------- | --------- | -------- |
| pair_hvn_w2_l1_f4_cc       | 1.487         | 1.0002       | 1.311        | 1.017       | 0.195              | 0.0014            | 7.77      | 5.09     |
| pair_hvp_w2_l0p4_f2_id     | 1.407         | 1.0000       | 1.030        | 1.000       | 0.002              | 0.0000            | 3.24      | 2.32     |
| pair_lvn_w1_l0p13_f8_cc    | 1.244         | 1.0001       | 1.304        | 1.028       | 0.201              | 0.0000            | 9.44      | 7.41     |
| pair_hvn_w1_l0p45_m2_id    | 1.485         | 1.0000       | 1.040        | 1.000       | 0.002              | 0.0000            | 3.08      | 2.11     |
| pair_lvn_w0p4_l0p13_f1_id  | 1.296         | 1.0000       | 1.110        | 1.000       | 0.002              | 0.0000            | 1.81      | 1.41     |
| pair_hvn_w0p8_l0p5_f5_id   | 1.417         | 1.0000       | 1.045        | 1.000       | 0.047              | 0.0000            | 7.84      | 4.99     |
| pair_hvp_w0p5_l0p4_m2_cc   | 1.458         | 1.0003       | 1.652        | 1.028       | 0.178              | 0.0001            | 5.51      | 3.75     |
| pair_hvp_w4_l2_f12_cc      | 1.522         | 1.0000       | 1.056        | 1.003       | 0.363              | 0.0029            | 33.62     | 21.48    |

The interdigitated and odd pairs come out exactly equal, because their rows map onto themselves under a half turn with A and B exchanged. The common-centroid pairs keep up to 2.8 % between the gates, because device A's outer units sit beside the dummies. The odd pair pair_hvn_w0p8_l0p5_f5_id lost 36 % of its drain capacitance, most of it the two dummy strips that used to sit on each drain.

The figures were compared with a second simulation. cells/benches/balance.tcl runs the extracted pair_hvn_w2_l1_f4_cc as an integrating comparator at tt: a 60 uA tail, both drains precharged to 3.3 V and released, the gates at 1.5 V plus and minus half a difference, which a 20-pass bisection sets so that both drains cross 1.65 V at the same instant. The balance offset V(GB) - V(GA) is given below for `tclsh cells/benches/balance.tcl NETLIST pair_hvn_w2_l1_f4_cc FOLDER` on the netlists kept in tests/fixtures/pair. It must lie below a tenth of the pair's random sigma of 4.04 mV after the redraw.

| netlist                                   | balance (mV) |
| ----------------------------------------- | ------------ |
| extracted at 0a4a36b, before the redraw   | -62.02       |
| schematic netlist                         | 0.0002       |
| extracted at 624f37f, after the redraw    | 0.025        |

Before the redraw DA carried 4.55 fF of wiring and DB 2.01 fF besides the 3.21 fF between them, which both drains share, so the hand estimate (dC / C) / (gm / I_D) gives about 53 mV, and the 3.8 fF from DA to S adds to it by pulling the source down. The layout review that found the fault quoted 29.5 mV for the same cell, which is about half of this figure. A one-off run of the bench with 10 pF added from S to ground, not kept in the project, gave -58.1 mV, so the review's figure may have been the shift of each gate rather than their difference. This has not been settled. With 2 fF added to one drain of the schematic netlist the bench gives 65.70 mV against 64.46 mV from the hand formula, and tests/balance.test holds that case, its mirror image and the 4 fF case.

## 8. Mirror ratio

cells/benches/mirror.tcl feeds DIN from a current that a mismatch-free copy of the reference draws at its threshold plus 0.25 V, holds DOUT at the DIN voltage, and prints the signed ratio error 100 ((I_DOUT / I_DIN) / N - 1) in %, with N the output over the reference fingers. Two own rows judge it at tt over 40 mismatch samples: the sigma, at most 1.4 times the hand value, and the mean, within three standard errors of a 40-sample mean at that limit. With DOUT held at the DIN voltage a matched mirror has no systematic error. Without mismatch (`signoff sim signoff/primitives.toml ratio_NAME --samples 0` on the clean clone of section 6) the error on the extracted netlists was at most 7e-6 % at tt, ss_slow and ff_fast, the largest for the lv mirror.

The hand value of sizing/pelgrom.tcl takes the reference of n_a = fingers x multiplier units and the output of n_b, with A = n W L and gm / I_D = 2 / Vov:

    sigma^2 = ( (2 / Vov)^2 delvto^2 + factuo^2 ) (1/A_a + 1/A_b) + ((dw / W)^2 + (dl / L)^2) (1/n_a + 1/n_b)

The bench measured gm / I_D of 6.5 to 7.3 per volt rather than 8, so the hand value reads 9 % to 24 % high. The figures below are from the run of section 6.

| cell                         | ratio | hand sigma (%) | limit (%) | simulated sigma (%) | ratio to hand | mean (%) | mean bound (%) | area (um2) |
| ---------------------------- | ----- | -------------- | --------- | ------------------- | ------------- | -------- | -------------- | ---------- |
| mirror_hvn_w2_l1_f4x4_cc     | 1:1   | 2.821          | 3.95      | 2.926               | 1.037         | 0.062    | 1.88           | 141.45     |
| mirror_hvp_w1_l1_f2x8_cc     | 1:4   | 2.883          | 4.04      | 2.246               | 0.779         | -0.205   | 1.92           | 164.26     |
| mirror_lvn_w1_l0p13_f2x4_cc  | 1:2   | 7.713          | 10.80     | 8.622               | 1.118         | -0.303   | 5.13           | 46.23      |
| mirror_hvn_w1_l0p45_f2x6_id  | 1:3   | 6.869          | 9.62      | 6.510               | 0.948         | -1.447   | 4.57           | 84.05      |

## 9. Stacked switch on-resistance

cells/benches/ron.tcl drives every gate of a stack on, holds D 50 mV from S and prints ron_ohm = 0.05 V / |I_D| at every corner. The gate drive of an hv device is the corner's VDD, held at 3.3 V at the 3.6 V corners, because the kit's process specification rates the hv gate at 3.3 V and the bench refuses any voltage above a device's rating. An lv device is driven at the kit's 1.2 V scaled by VDD / 3.3 (1.09 V to 1.31 V), because VDD is the hv rail.

The hand value of sizing/ron.tcl is

    R_on = series L / ( k' W fingers multiplier (V_GS - V_TH) )

with V_TH and k' from the kit fit of sizing/kit_fit.tcl. The fit sweeps one device of each kind (hv at W 10 um, L 1 um; lv at W 10 um, L 0.13 um, where the library's lv cells sit) at every corner of both limits files. V_TH is extrapolated at the largest gm with |V_DS| = 50 mV. The triode k' is chosen so that the formula gives the reference device's simulated on-resistance at the bench's gate drive, so the comparison below tests the scaling with W, L, series count and fingers rather than the fit itself. A saturation V_TH and k' for the hand sizing of the demodulator are fitted at |V_DS| equal to the gate drive. The table is sizing/kit_fit.txt, written by the script, and tests/kit_fit.test checks it against a fresh fit.

Each row's limit is 1.5 times the hand value at its largest corner, which is ss_slow for every set, rounded up to three significant digits. The simulated figures below are from `signoff sim signoff/primitives.toml ron_NAME` on the clean clone of section 6 at d59946c, and the hand values from `tclsh sizing/ron.tcl`.

| cell                       | corner  | hand (Ohm) | simulated (Ohm) | simulated / hand | limit (Ohm) |
| -------------------------- | ------- | ---------- | --------------- | ---------------- | ----------- |
| stack_hvn_w2_l0p45_s2      | tt      | 1397       | 1458            | 1.04             |             |
| stack_hvn_w2_l0p45_s2      | ss_slow | 2009       | 1999            | 0.99             | 3020        |
| stack_hvn_w2_l0p45_s2      | ff_fast | 945        | 1071            | 1.13             |             |
| stack_hvp_w0p4_l4_s2       | tt      | 240150     | 199820          | 0.83             |             |
| stack_hvp_w0p4_l4_s2       | ss_slow | 337400     | 278640          | 0.83             | 507000      |
| stack_hvp_w0p4_l4_s2       | ff_fast | 184960     | 151980          | 0.82             |             |
| stack_hvn_w2_l0p45_f16     | tt      | 43.7       | 45.6            | 1.04             |             |
| stack_hvn_w2_l0p45_f16     | ss_slow | 62.8       | 62.5            | 1.00             | 94.2        |
| stack_hvn_w2_l0p45_f16     | ff_fast | 29.5       | 33.5            | 1.13             |             |
| stack_lvn_w1_l0p13_f2      | tt      | 310.4      | 366.4           | 1.18             |             |
| stack_lvn_w1_l0p13_f2      | ss_slow | 424.5      | 519.5           | 1.22             | 637         |
| stack_lvn_w1_l0p13_f2      | ff_fast | 250.9      | 286.7           | 1.14             |             |
| stack_hvn_w1_l0p45_s4_f2   | tt      | 2795       | 2999            | 1.07             |             |
| stack_hvn_w1_l0p45_s4_f2   | ss_slow | 4018       | 4120            | 1.03             | 6030        |
| stack_hvn_w1_l0p45_s4_f2   | ff_fast | 1889       | 2196            | 1.16             |             |

The narrow PMOS reads 17 % below its hand value and the short devices up to 22 % above it, from width and length effects that the fit at one size does not carry. The areas of the same run are 50.55, 148.31, 132.56, 27.42 and 99.93 um2 in the order of the table.

## 10. Sign-off state

The run of section 6 ended SIGNOFF OPEN. DRC in the kit's KLayout deck and extraction passed on all 20 cells, LVS passed on the 17 cells with devices, and the spec check passed all 46 rows. The three rings have no device, and signoff's LVS refuses an analog cell whose schematic holds no device, so each ring's LVS item stays open as a 'tool:' row of signoff/pending. tests/ring_extract.test stands in for it. The test extracts each ring in Magic and requires no device and one node carrying the port label. It cannot see a ring with one side removed, which is still one node, so ring closure is left to the layout check, which is not built yet (tagcells:part:layout_check). None of the primitives has been run at the crossing corners yet (tagcells:part:crossings).
