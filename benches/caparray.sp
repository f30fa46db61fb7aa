caparray bench: charge into GF for a VDD step on each input alone, C0 to C8 and DUM
* The nine-unit capacitor array (cell caparray9), fed from {vdd}. signoff supplies the models,
* temperature, corner and the cell (extracted by default); this deck holds no models and no
* copy of the cell.
*
* GF is held at 0 V by the source VGF, so that no charge is shared and the wiring of GF to the
* substrate and to other nets does not count. Each input has its own source at 0 V; in turn
* each one rises by VDD (1 ns edge) and stays there:
*   C0 at 5 ns, C1 at 15 ns, ... C8 at 85 ns, DUM at 95 ns; the run ends at 105 ns.
* The charge that flows from GF through VGF in the 10 ns window of a step, Q, is the
* capacitance between that input and GF times VDD: the MIM unit plus the wiring capacitance
* between the two nets. The other inputs are held by their sources, so coupling between inputs
* and to the substrate does not reach GF.
* Figures: c0_ff .. c8_ff and cdum_ff = 1e15 Q / VDD (fF); cunit_mean_ff, the mean of c0_ff to
* c8_ff (fF); cunit_spread_pct = 100 (max - min) / mean over c0_ff to c8_ff (%).

VGF GF  0 0
VC0 C0  0 dc 0 pwl(0 0  5n 0  6n {vdd})
VC1 C1  0 dc 0 pwl(0 0 15n 0 16n {vdd})
VC2 C2  0 dc 0 pwl(0 0 25n 0 26n {vdd})
VC3 C3  0 dc 0 pwl(0 0 35n 0 36n {vdd})
VC4 C4  0 dc 0 pwl(0 0 45n 0 46n {vdd})
VC5 C5  0 dc 0 pwl(0 0 55n 0 56n {vdd})
VC6 C6  0 dc 0 pwl(0 0 65n 0 66n {vdd})
VC7 C7  0 dc 0 pwl(0 0 75n 0 76n {vdd})
VC8 C8  0 dc 0 pwl(0 0 85n 0 86n {vdd})
VDM DUM 0 dc 0 pwl(0 0 95n 0 96n {vdd})

Xdut GF C0 C1 C2 C3 C4 C5 C6 C7 C8 DUM caparray9

.control
* one thread per run
set num_threads=1
* tight tolerances: with ngspice's default chgtol (1e-14 C) the 263 fF dummy step read 0.005 %
* low; with these, every figure agrees with the netlist's own capacitors to 1e-5 relative
option reltol=1e-6 chgtol=1e-18
* largest step 10 ps: 100 points on each 1 ns edge
tran 10p 105n 0 10p
* the step height, read from the source (V)
meas tran vstep find v(c0) at=10n
* charge out of GF through VGF in each step's window (C); positive for a capacitor to GF
meas tran q0 integ i(vgf) from=3n  to=13n
meas tran q1 integ i(vgf) from=13n to=23n
meas tran q2 integ i(vgf) from=23n to=33n
meas tran q3 integ i(vgf) from=33n to=43n
meas tran q4 integ i(vgf) from=43n to=53n
meas tran q5 integ i(vgf) from=53n to=63n
meas tran q6 integ i(vgf) from=63n to=73n
meas tran q7 integ i(vgf) from=73n to=83n
meas tran q8 integ i(vgf) from=83n to=93n
meas tran qd integ i(vgf) from=93n to=103n
let c0_ff = 1e15 * q0 / vstep
let c1_ff = 1e15 * q1 / vstep
let c2_ff = 1e15 * q2 / vstep
let c3_ff = 1e15 * q3 / vstep
let c4_ff = 1e15 * q4 / vstep
let c5_ff = 1e15 * q5 / vstep
let c6_ff = 1e15 * q6 / vstep
let c7_ff = 1e15 * q7 / vstep
let c8_ff = 1e15 * q8 / vstep
let cdum_ff = 1e15 * qd / vstep
let cu = vector(9)
let cu[0] = c0_ff
let cu[1] = c1_ff
let cu[2] = c2_ff
let cu[3] = c3_ff
let cu[4] = c4_ff
let cu[5] = c5_ff
let cu[6] = c6_ff
let cu[7] = c7_ff
let cu[8] = c8_ff
let cunit_mean_ff = mean(cu)
let cunit_spread_pct = 100 * (vecmax(cu) - vecmin(cu)) / cunit_mean_ff
print c0_ff c1_ff c2_ff c3_ff c4_ff c5_ff c6_ff c7_ff c8_ff cdum_ff
print cunit_mean_ff cunit_spread_pct
.endc

.end
