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

The spec row's limit is 1.4 times this value, rounded up to 0.01 mV. The factor covers the up to 7 % that the formula leaves out and about 2.5 standard errors of a 40-sample sigma (11 % each). After the run, sizing/offset_check.tcl requires every simulated sigma to lie within 0.70 to 1.43 times its hand value, so a factor of 2 either way fails.

The figures below are from `signoff run signoff/primitives.toml` followed by `tclsh sizing/offset_check.tcl` at commit ca25894, tt corner, 40 samples each. The layout area is the same run's CELL.area_um2.

| cell                       | hand sigma (mV) | limit (mV) | simulated sigma (mV) | ratio | area (um2) |
| -------------------------- | --------------- | ---------- | -------------------- | ----- | ---------- |
| pair_hvn_w2_l1_f4_cc       | 3.526           | 4.94       | 4.042                | 1.146 | 127.41     |
| pair_hvp_w2_l0p4_f2_id     | 5.152           | 7.22       | 5.327                | 1.034 | 69.955     |
| pair_lvn_w1_l0p13_f8_cc    | 5.567           | 7.80       | 4.831                | 0.868 | 77.682     |
| pair_hvn_w1_l0p45_m2_id    | 10.516          | 14.73      | 10.855               | 1.032 | 41.796     |
| pair_lvn_w0p4_l0p13_f1_id  | 24.709          | 34.60      | 24.760               | 1.002 | 25.506     |
| pair_hvn_w0p8_l0p5_f5_id   | 7.050           | 9.88       | 7.203                | 1.022 | 97.735     |
| pair_hvp_w0p5_l0p4_m2_cc   | 7.209           | 10.10      | 6.141                | 0.852 | 88.701     |
| pair_hvp_w4_l2_f12_cc      | 0.659           | 0.93       | 0.709                | 1.076 | 672.11     |

Note that sigma is taken about the sample mean, so a systematic offset of the layout is not part of this figure.

## 7. Sign-off state

The same run ended SIGNOFF OPEN. DRC in the kit's KLayout deck passed on all 11 cells, and LVS and extraction passed on all 8 pairs. The three rings have no device, and signoff's LVS refuses an analog cell whose schematic holds no device, so each ring's LVS item stays open as a 'tool:' row of signoff/pending. tests/ring_extract.test stands in for it. The test extracts each ring in Magic and requires no device and one node carrying the port label. It cannot see a ring with one side removed, which is still one node, so ring closure is left to the layout check, which is not built yet (tagcells:part:layout_check).
