* gfcap_flat: own test input of tests/test_gfcap.py in the form Magic writes for signoff (one
* flat .subckt, devices renumbered, net pieces NET__N joined by Rw, wiring Cw); not extracted
* from a layout. Nine one-unit inputs G0..G8 and a ring of 16 units on VSS; X0 (PMOS 2/0.5)
* and X1 (NMOS 1/0.6) have their gates on GF pieces, X2 (NMOS 0.5/0.6) its source; wiring:
* GF-G3 0.2 fF, GF-substrate 0.8 fF; G0-G1 1 fF and GF-GF 0.3 fF do not count.
* The hand calculation is in tests/test_gfcap.py.
.subckt gfflat9 VDD VSS G0 G1 G2 G3 G4 G5 G6 G7 G8 SW OUT
X0 px GF__label6xt1 NOUT__label7xt1 VDD__label0xt0 sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 nx GF__label6xt2 NOUT__label7xt0 VSS__label1xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.6u pre_layout=0
X2 NOUT__label7xt2 SW__label3xt0 GF__label6xt0 VSS__label1xt3 sg13_hv_nmos ad=0.17p pd=1.68u
+ as=0.17p ps=1.68u w=0.5u l=0.6u pre_layout=0
X3 GF__label6xt0 G0__label8xt0 cap_cmim l=3.215u w=3.215u
X4 GF__label6xt0 G1 cap_cmim l=3.215u w=3.215u
X5 GF__label6xt0 G2 cap_cmim l=3.215u w=3.215u
X6 GF__label6xt1 G3__label9xt0 cap_cmim l=3.215u w=3.215u
X7 GF__label6xt1 G4 cap_cmim l=3.215u w=3.215u
X8 GF__label6xt1 G5 cap_cmim l=3.215u w=3.215u
X9 GF__label6xt2 G6 cap_cmim l=3.215u w=3.215u
X10 GF__label6xt2 G7 cap_cmim l=3.215u w=3.215u
X11 GF__label6xt2 G8 cap_cmim l=3.215u w=3.215u
X12 GF__label6xt0 VSS__label1xt0 cap_cmim l=3.215u w=3.215u m=16
Rw0 GF GF__label6xt0 26.9621
Rw1 GF GF__label6xt1 0.5461
Rw2 GF__label6xt1 GF__label6xt2 24.0005
Rw3 G0 G0__label8xt0 12.5
Rw4 G3 G3__label9xt0 12.5
Rw5 VSS VSS__label1xt0 7.16
Rw6 VSS VSS__label1xt2 104.9
Rw7 VSS VSS__label1xt3 104.9
Rw8 NOUT NOUT__label7xt0 6.03
Rw9 NOUT NOUT__label7xt1 13.7
Rw10 NOUT NOUT__label7xt2 17.3
Cw0 GF__label6xt1 G3__label9xt0 2e-16
Cw1 GF__label6xt2 untied_substrate 8e-16
Cw2 G0__label8xt0 G1 1e-15
Cw3 GF__label6xt0 GF__label6xt2 3e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends gfflat9
