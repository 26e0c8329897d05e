* mismatch parameters with the pmos lines cut
.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_factuo_mm  = 0.005
