* Made-up mismatch coefficients, delvto of sg13g2_hv_nmos unreadable
.param sg13g2_hv_nmos_delvto_mm  = {0.010*agauss}
.param sg13g2_hv_nmos_factuo_mm  = 0.02
.param sg13g2_hv_nmos_dw_mm      = 2e-8
.param sg13g2_hv_nmos_dl_mm      = 5e-9
