* caparray_small: own test input of tests/test_capread.py, in the format Magic writes for
* signoff (build/extracted/CELL.spice); not extracted from a layout. Hand calculation at typical
* (cap_carea 1.5 fF/um2, CJSW 40 aF/um):
*   A:   3.215 x 3.215 um: 1.5 x 10.336225 + 0.04 x 2 x 6.43 = 16.0187375 fF; wiring to GF 0.35 fF
*   B:   w 2 um, l 4 um:   1.5 x 8 + 0.04 x 2 x 6 = 12.48 fF; wiring to GF 0.04 fF
*   DUM: m = 2 units of A: 32.037475 fF; wiring to GF 1.5 fF
*   GF to the substrate: 0.75 fF; A to B (not on GF): 2 fF
.subckt caparray_small GF A B DUM
X0 GF__label0xt0 A__label1xt0 cap_cmim l=3.215u w=3.215u
X1 GF__label0xt1 B cap_cmim
+ l=4u w=2u
X2 GF__label0xt0 DUM__label2xt0 cap_cmim l=3.215u w=3.215u m=2
Rw0 GF GF__label0xt0 0.001
Rw1 GF__label0xt0 GF__label0xt1 0.002
Rw2 A A__label1xt0 12.5
Rw3 DUM DUM__label2xt0 0.09
Cw0 A__label1xt0 GF__label0xt0 1.0e-16
Cw1 A__label1xt0 GF__label0xt1 2.5e-16
Cw2 B GF__label0xt1 4e-17
Cw3 A__label1xt0 B 2e-15
Cw4 GF__label0xt0 untied_substrate 7.5e-16
Cw5 DUM__label2xt0 GF__label0xt1 1.5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends caparray_small
