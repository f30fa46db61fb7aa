* gfcap_hier: own test input of tests/test_gfcap.py, a hierarchical netlist in the form of
* Detector().spice(); not a cell of the project. The top cell gftop holds a 3-input array
* (arr3: I0, I1, I2 and two dummy units on VSS), one NMOS whose gate is on GF (gate1, m = 2),
* one PMOS whose drain is on GF, and wiring capacitors GF-I0 (0.5 fF), GF-VSS (1.5 fF) and
* I0-I1 (2 fF, not on GF). gate1 has an inner net named GF with 1 fF to its source: it is
* XG/GF, not the top's GF, and must not count. unused holds a capacitor on a net GF and is not
* instantiated. The hand calculation is in tests/test_gfcap.py.
.include models_not_followed.lib
.subckt arr3 TOP I0 I1 I2 DUM
XC0 TOP I0 cap_cmim w=3.215u l=3.215u
XC1 TOP I1 cap_cmim w=3.215u l=3.215u
XC2 TOP I2 cap_cmim w=3.215u l=3.215u
XCD TOP DUM cap_cmim w=3.215u l=3.215u m=2
.ends arr3
.subckt gate1 D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.6u ng=1 m=2
CGF GF S 1f
.ends gate1
.subckt unused GF A
XC0 GF A cap_cmim w=3.215u l=3.215u
.ends unused
.subckt gftop VSS VDD I0 I1 I2 EN OUT
XARR GF I0 I1 I2 VSS arr3
XG NX GF VSS VSS gate1
XSW GF EN OUT VDD sg13_hv_pmos w=1u l=0.5u ng=1 m=1
CW1 GF I0 0.5f
CW2 GF VSS 1.5f
CW3 I0 I1 2f
.ends gftop
.end
