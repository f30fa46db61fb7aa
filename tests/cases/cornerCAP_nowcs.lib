* Own test input of tests/test_capread.py: a cornerCAP.lib in the kit's form whose cap_wcs
* section sets no cap_carea.
.LIB cap_typ
.param cap_carea = 1.5E-15
.param cap_cpara  = 1.0
.ENDL cap_typ
.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.param cap_cpara  = 0.9
.ENDL cap_bcs
.LIB cap_wcs
.param cap_cpara  = 1.1
.ENDL cap_wcs
