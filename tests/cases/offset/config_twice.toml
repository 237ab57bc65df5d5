# ==============================================================================
# config_twice.toml   One sigma row configured twice
# ==============================================================================

include = "signoff/primitives.limits.toml"

[library]
cells = [
    "pair_hvn_w2_l0p5_f2_cc",
    "pair_lvn_w1_l1_m4_id",
    "mirror_hvn_w2_l0p5_f1x2_id",
    "mirror_lvn_w1_l1_f2x2_cc",
]

[[spec]]
name      = "offset_hvn_w2_l0p5_f2_cc"
figure    = "offset_hvn_w2_l0p5_f2_cc.vos_mv"
samples   = 40
statistic = "sigma"
max       = 14.65
cell      = "pair_hvn_w2_l0p5_f2_cc"

[[spec]]
name      = "offset_lvn_w1_l1_m4_id"
figure    = "offset_lvn_w1_l1_m4_id.vos_mv"
samples   = 40
statistic = "sigma"
max       = 3.96
cell      = "pair_lvn_w1_l1_m4_id"

[[spec]]
name      = "ratio_hvn_w2_l0p5_f1x2_id"
figure    = "ratio_hvn_w2_l0p5_f1x2_id.ratio_error_pct"
samples   = 40
statistic = "sigma"
max       = 14.35
cell      = "mirror_hvn_w2_l0p5_f1x2_id"

[[spec]]
name      = "ratio_mean_hvn_w2_l0p5_f1x2_id"
figure    = "ratio_hvn_w2_l0p5_f1x2_id.ratio_error_pct"
samples   = 40   # shares the runs
statistic = "mean"
min       = -1.00
max       = 1.00
cell      = "mirror_hvn_w2_l0p5_f1x2_id"

[[spec]]
name      = "ratio_lvn_w1_l1_f2x2_cc"
figure    = "ratio_lvn_w1_l1_f2x2_cc.ratio_error_pct"
samples   = 40
statistic = "sigma"
max       = 4.48
cell      = "mirror_lvn_w1_l1_f2x2_cc"

[[spec]]
name      = "ratio_mean_lvn_w1_l1_f2x2_cc"
figure    = "ratio_lvn_w1_l1_f2x2_cc.ratio_error_pct"
samples   = 40   # shares the runs
statistic = "mean"
min       = -1.00
max       = 1.00
cell      = "mirror_lvn_w1_l1_f2x2_cc"

[[spec]]
name      = "offset_lvn_w1_l1_m4_id"
figure    = "offset_lvn_w1_l1_m4_id.vos_mv"
samples   = 40
statistic = "sigma"
max       = 3.96
cell      = "pair_lvn_w1_l1_m4_id"
