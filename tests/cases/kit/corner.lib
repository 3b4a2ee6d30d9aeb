* corner sections in the kit's form, with made-up values
.LIB res_typ
  .param rsh_rppd  = 260.0
  .param rsh_rhigh = 1.36k
.include resistors_mod.lib
.ENDL res_typ

.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15
.param cap_cpara  = 1.1
.ENDL cap_wcs

.LIB mos_tt
  .param sg13g2_lv_nmos_vfbo = 1.0 sg13g2_lv_nmos_ctl = 1.2080
+ sg13g2_lv_nmos_rsw1 = 0.7200
.ENDL mos_tt
