* Typical
.LIB cap_typ
.param cap_carea = 1.5E-15
.ENDL cap_typ

* Best Case
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.ENDL cap_bcs

* Worst Case
.LIB cap_wcs
.param cap_carea = 0.1E-15+1.5E-15
.ENDL cap_wcs
