* Made-up mismatch coefficients for the pelgrom and offset_check tests
.param sg13g2_hv_nmos_delvto_mm  = 0.010
.param sg13g2_hv_nmos_factuo_mm  = 0.02
.param sg13g2_hv_nmos_dw_mm      = 2e-8
.param sg13g2_hv_nmos_dl_mm      = 5e-9

.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.0
.param sg13g2_hv_pmos_dw_mm      = 0.0
.param sg13g2_hv_pmos_dl_mm      = 0.0
