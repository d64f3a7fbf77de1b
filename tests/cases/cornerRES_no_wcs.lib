* Typical
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.ENDL res_typ

* Best Case
.LIB res_bcs
  .param rsh_rhigh = 1020
  .param rsh_rppd  = 234.0
.ENDL res_bcs

* Worst Case with mismatch modeling
.LIB res_wcs_mismatch
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
.ENDL res_wcs_mismatch
