* Made-up mismatch coefficients for the pelgrom and offset_check tests
.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_nmos_factuo_mm  = 0
.param sg13g2_lv_nmos_dw_mm      = 0
.param sg13g2_lv_nmos_dl_mm      = 0
