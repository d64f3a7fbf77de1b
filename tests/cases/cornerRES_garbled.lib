* Typical
.LIB res_typ
  .param rsh_rhigh = 1360
  .param rsh_rppd  = 260.0
.ENDL res_typ

* Best Case
.LIB res_bcs
  .param rsh_rhigh = 10z0
  .param rsh_rppd  = 234.0
.ENDL res_bcs

* Worst Case
.LIB res_wcs
  .param rsh_rhigh = 1700
  .param rsh_rppd  = 286.0
.ENDL res_wcs
