* Made-up mismatch coefficients, factuo of sg13g2_hv_nmos left out
.param sg13g2_hv_nmos_delvto_mm  = 0.010
.param sg13g2_hv_nmos_dw_mm      = 2e-8
.param sg13g2_hv_nmos_dl_mm      = 5e-9
