* made-up lv mismatch parameters in the kit's format
.param sg13g2_lv_nmos_delvto_mm  = 0.0041
.param sg13g2_lv_nmos_factuo_mm  = 0.0052
.param sg13g2_lv_nmos_dw_mm      = 5e-9
.param sg13g2_lv_nmos_dl_mm      = 3e-9

.param sg13g2_lv_pmos_delvto_mm  = 0.0024
.param sg13g2_lv_pmos_factuo_mm  = 0.00x31
.param sg13g2_lv_pmos_dw_mm      = 6e-9
.param sg13g2_lv_pmos_dl_mm      = 1e-9
.param SWSOA = 0
