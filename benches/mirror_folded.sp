mirror bench, folded: ramp current out of OUT against V(OUT), 0 V to V_INV, reference branch on
* The detector's PMOS current mirror, 10:1, in two rows with its folded rppd reference resistor
* (cell mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring: CurrentMirror(ratio=10, ring=True,
* rows=2, rref=folded_rref(), reset=True)), fed from {vdd}. The same deck as benches/mirror.sp
* but for the cell it instances and its reset input RST, held at VDD (the reset switch off, as
* in the detector's ramp).
* signoff supplies the models, temperature, parameters, corner and the cell (extracted by
* default); this deck holds no models and no copy of the cell.
*
* Reference branch. RB is tied to VSS through the 0 V source VRB, so the reference branch is
* on. In the detector a switch at the level above, in series with RB, turns it off with SW4B
* between searches (architecture, section 2); that switch is not in this cell nor in this
* bench.
*
* Output. OUT is forced by the swept source VOUT, from 0 V to V_INV = 1.50 V in 1 mV steps:
* the range that GF takes in the ramp, from below V_INV up to the inverter's trip point. 1.50 V
* is the CNCI's V_INV at tt, 27 C, 3.3 V (docs/cnci.md, Results: 1.50959 V); the same range
* is used at every corner and supply.
*
* Figures (DC sweep of VOUT; i(vout) > 0 is current out of the cell's OUT pin into VOUT):
*   i_ramp_ua  output current at V(OUT) = 0.75 V (mid-range), uA, positive
*   i_lin_pct  100 x (largest - least output current over 0 V to 1.50 V) / i_ramp_ua, %
*   i_ref_ua   reference current out of RB into VRB at V(OUT) = 0.75 V, uA
*   i_ratio    i_ref_ua / i_ramp_ua (the drawn ratio is 10)

* Supplies. VSS is the rppd's substrate ring; VRB is the ammeter of the reference branch.
VDD  VDD  0    {vdd}
VSS  VSS  0    0
VRB  RB   VSS  0
* RST at VDD: the reset switch MDR off, as in the ramp (in the detector RST is the ramp enable)
VRST RST  0    {vdd}

* The output, forced; its DC value is the start of the sweep.
VOUT OUT  VSS  dc 0

Xdut VDD OUT REF RB VSS RST mirrorp_w1_l1_r10_rows2_rst_rppd_w0p5_l6p75_b29_ring

.control
* one thread per run (signoff runs one ngspice thread per run)
set num_threads=1
dc vout 0 1.5 1m
* meas prints its own results too, in A: steps towards the figures.
* A failed measure leaves its vector undefined; the let that uses it is then an ngspice error
* and signoff voids the run, so no figure is printed as zero in its place.
meas dc iout_mid_a find i(vout) at=0.75
meas dc iout_max_a max i(vout) from=0 to=1.5
meas dc iout_min_a min i(vout) from=0 to=1.5
meas dc iref_mid_a find i(vrb) at=0.75
let i_ramp_ua = 1e6 * iout_mid_a
let i_lin_pct = 100 * (iout_max_a - iout_min_a) / iout_mid_a
let i_ref_ua = 1e6 * iref_mid_a
let i_ratio = iref_mid_a / iout_mid_a
print i_ramp_ua i_lin_pct i_ref_ua i_ratio
.endc

.end
