cnci bench: auto-zero, SW1 off, clock off, hold; V_INV by a DC sweep
* The clocked neuron CMOS inverter with its reset switch (cell cnci), fed from {vdd}.
* signoff supplies the models, temperature, parameters, corner and the cell (extracted by
* default); this deck holds no models and no copy of the cell.
*
* Sequence (transient, 225 ns; every stimulus edge 1 ns, from ideal PWL sources):
*   0 to 4 ns     start: GF driven to 0 V through the source switch BINI (SW1 high, clock off),
*                 so that auto-zero settles from a known start away from V_INV.
*   4 ns          BINI opens (its conductance falls to 0 S from 3 to 4 ns).
*   5 ns          auto-zero starts: CK rises and CKB falls (5 to 6 ns); SW1 high, GF = NOUT.
*   105 ns        end of auto-zero (100 ns): v_inv and i_scc_ua read here.
*   105 ns        SW1 falls (105 to 106 ns); the clock devices stay on.
*   125 ns        GF read after SW1 (19 ns after SW1 is low).
*   126 ns        the clock devices turn off: CK falls and CKB rises (126 to 127 ns),
*                 a gap of 20 ns after SW1 is low.
*   225 ns        end of hold (98 ns after the clock edge): GF read again.
* Second analysis, after the transient: a DC sweep of GF from 0 V to VDD in 1 mV steps, SW1 off,
* clock on (the control block alters the sources' DC values); v_inv_dc is V(GF) where
* V(NOUT) = V(GF).

* Supplies. VDDI, the inverter's own supply, is tied to VDD through VDDI_M (0 V) so that its
* current can be read: i(vddi_m) > 0 is current out of the supply into the cell's VDDI pin.
VDD    VDD    0    {vdd}
VSS    VSS    0    0
VDDI_M VDD    VDDI 0

* Bench capacitor: stands for the capacitor array on GF, 288 fF = nine 16 fF inputs (144 fF)
* plus C_P = 144 fF (architecture, section 2). An ideal capacitor: a bench element, not part of
* the cell.
CGF GF VSS 288f

* Controls: ideal PWL sources, 1 ns edges; each DC value is the waveform's value at 0 s.
VSW1 SW1 VSS dc {vdd} pwl(0 {vdd} 105n {vdd} 106n 0)
VCK  CK  VSS dc 0     pwl(0 0 5n 0 6n {vdd} 126n {vdd} 127n 0)
VCKB CKB VSS dc {vdd} pwl(0 {vdd} 5n {vdd} 6n 0 126n 0 127n {vdd})

* Source switch on GF: a conductance of V(INI) siemens between GF and GFS. In the transient
* it is 1 S and holds GF at 0 V until 3 ns, and is exactly 0 S from 4 ns; in the DC sweep it
* is 1 S and GFS is the swept GF voltage.
VINI INI VSS dc 1 pwl(0 1 3n 1 4n 0)
VGFS GFS VSS dc 0
BINI GF GFS i = v(INI) * v(GF, GFS)

Xdut VDD VSS VDDI GF NOUT SW1 CK CKB cnci

.control
* one thread per run (signoff runs one ngspice thread per run)
set num_threads=1
tran 0.1n 225n 0 0.1n
set tran_plot = $curplot
* meas prints its own results too: iscc_amp (A), t_settle_s (s), gf_sw1 and gf_hold (V) are
* steps towards the figures, in SI units.
* auto-zero: settled V(GF) = V(NOUT) and the supply current at its end
meas tran v_inv find v(gf) at=105n
meas tran iscc_amp find i(vddi_m) at=105n
let i_scc_ua = 1e6 * iscc_amp
* settling: the last instant after the start of auto-zero at which |V(GF) - v_inv| = 1 mV
let gf_err = abs(v(gf) - v_inv)
meas tran t_settle_s when gf_err=1e-3 cross=last from=5n to=105n
let t_az_ns = 1e9 * (t_settle_s - 5e-9)
* held GF after SW1 falls, and after the clock devices turn off
meas tran gf_sw1 find v(gf) at=125n
meas tran gf_hold find v(gf) at=225n
let dv_sw1_mv = 1000 * (gf_sw1 - v_inv)
let dv_ck_mv = 1000 * (gf_hold - gf_sw1)
print v_inv i_scc_ua t_az_ns dv_sw1_mv dv_ck_mv
* second analysis: DC sweep of GF, SW1 off, clock on, GF driven through the source switch
let vsup = v(vdd)[0]
alter vsw1 dc = 0
alter vck dc = $&vsup
alter vckb dc = 0
alter vini dc = 1
dc vgfs 0 $&vsup 1m
meas dc v_inv_dc find v(gf) when v(nout)=v(gf)
let v_inv_err_mv = 1000 * ({$tran_plot}.v_inv - v_inv_dc)
print v_inv_dc v_inv_err_mv
.endc

.end
