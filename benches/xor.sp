xor bench: truth table of the XOR input gate, all eight (SW3, A, B) states, levels and delays of G
* The XOR input gate (cell xorsw_n0p5x0p6_p0p5x0p5), G = NOT (SW3 . (A XOR B)), fed from {vdd}.
* signoff supplies the models, temperature, parameters, corner and the cell (extracted by
* default); this deck holds no models and no copy of the cell.
*
* Sequence (transient, 300 ns): fifteen states of 20 ns each, state k from 20(k-1) ns to 20k ns.
* One input changes at the start of each state (1 ns edges, ideal PWL sources); V(G) is read at
* the end of each state, at 20k - 1 ns. The walk visits all eight (SW3, A, B) states and takes
* every transition of one input that switches G, in both directions (twelve of them):
*
*   k   SW3 A B   edge at       G      k   SW3 A B   edge at        G
*   1    0  0 0   -             high   9    1  1 0   160 ns, A up   low
*   2    0  0 1   20 ns, B up   high   10   0  1 0   180 ns, SW3 dn high
*   3    1  0 1   40 ns, SW3 up low    11   1  1 0   200 ns, SW3 up low
*   4    1  1 1   60 ns, A up   high   12   1  1 1   220 ns, B up   high
*   5    1  1 0   80 ns, B dn   low    13   1  0 1   240 ns, A dn   low
*   6    1  0 0   100 ns, A dn  high   14   0  0 1   260 ns, SW3 dn high
*   7    1  0 1   120 ns, B up  low    15   0  1 1   280 ns, A up   high
*   8    1  0 0   140 ns, B dn  high
*
* Figures:
*   g_s000 .. g_s111  V(G) at the end of each state (V); for a state visited more than once,
*                     the reading nearest the other rail (the lowest of a high G, the highest
*                     of a low G)
*   g_level_err_mv    the greatest |V(G) - rail| over the fifteen readings (mV); the rail is
*                     VDD for a high G, 0 V for a low G
*   t_pd_ns           the greatest propagation delay over the twelve transitions that switch
*                     G: 50 % of the input edge to 50 % of G (ns)
*   t_pd_FROM_TO_ns   the delay of each of those twelve transitions, FROM and TO as (SW3, A, B)
*   t_settle_ns       the greatest time over the same twelve, from 50 % of the input edge to
*                     the last instant that G is 1 mV from its reading at the end of the state

* Supplies.
VDD VDD 0 {vdd}
VSS VSS 0 0

* Bench capacitor: stands for what G drives in the detector, one 16 fF input capacitor of the
* array (architecture, section 2), G on its Metal5 bottom plate, plus an allowance of 2 fF for
* the wiring: 18 fF. An ideal capacitor: a bench element, not part of the cell.
CG G VSS 18f

* Inputs: ideal PWL sources, 1 ns edges; each DC value is the waveform's value at 0 s.
VSW3 SW3 VSS dc 0 pwl(0 0 40n 0 41n {vdd} 180n {vdd} 181n 0 200n 0 201n {vdd} 260n {vdd} 261n 0)
VA   A   VSS dc 0 pwl(0 0 60n 0 61n {vdd} 100n {vdd} 101n 0 160n 0 161n {vdd} 240n {vdd} 241n 0
+ 280n 0 281n {vdd})
VB   B   VSS dc 0 pwl(0 0 20n 0 21n {vdd} 80n {vdd} 81n 0 120n 0 121n {vdd} 140n {vdd} 141n 0
+ 220n 0 221n {vdd})

Xdut A B SW3 G VDD VSS xorsw_n0p5x0p6_p0p5x0p5

.control
* one thread per run (signoff runs one ngspice thread per run)
set num_threads=1
* largest step 10 ps: 100 points on each 1 ns edge
tran 10p 300n 0 10p
* the rail and the 50 % level, read from the supply (V)
let vsup = v(vdd)[0]
let vhalf = vsup / 2
* meas prints its own results too: g01 .. g15 (V), d03_s .. d14_s and s03_s .. s14_s (s) are
* steps towards the figures, in SI units. A failed measure leaves its vector undefined, the
* let that uses it is then an ngspice error and signoff voids the run: no figure is printed
* as zero in its place.
* V(G) at the end of each state, 1 ns before the next edge
meas tran g01 find v(g) at=19n
meas tran g02 find v(g) at=39n
meas tran g03 find v(g) at=59n
meas tran g04 find v(g) at=79n
meas tran g05 find v(g) at=99n
meas tran g06 find v(g) at=119n
meas tran g07 find v(g) at=139n
meas tran g08 find v(g) at=159n
meas tran g09 find v(g) at=179n
meas tran g10 find v(g) at=199n
meas tran g11 find v(g) at=219n
meas tran g12 find v(g) at=239n
meas tran g13 find v(g) at=259n
meas tran g14 find v(g) at=279n
meas tran g15 find v(g) at=299n
* distance of each reading from its rail (V): high in states 1, 2, 4, 6, 8, 10, 12, 14, 15
let err = vector(15)
let err[0] = abs(vsup - g01)
let err[1] = abs(vsup - g02)
let err[2] = abs(g03)
let err[3] = abs(vsup - g04)
let err[4] = abs(g05)
let err[5] = abs(vsup - g06)
let err[6] = abs(g07)
let err[7] = abs(vsup - g08)
let err[8] = abs(g09)
let err[9] = abs(vsup - g10)
let err[10] = abs(g11)
let err[11] = abs(vsup - g12)
let err[12] = abs(g13)
let err[13] = abs(vsup - g14)
let err[14] = abs(vsup - g15)
let g_level_err_mv = 1000 * vecmax(err)
* each state's level: the reading nearest the other rail (lowest of a high, highest of a low)
let g_s000 = g01
let g_s010 = g10
let g_s011 = g15
let h001 = vector(2)
let h001[0] = g02
let h001[1] = g14
let g_s001 = vecmin(h001)
let h111 = vector(2)
let h111[0] = g04
let h111[1] = g12
let g_s111 = vecmin(h111)
let h100 = vector(2)
let h100[0] = g06
let h100[1] = g08
let g_s100 = vecmin(h100)
let l101 = vector(3)
let l101[0] = g03
let l101[1] = g07
let l101[2] = g13
let g_s101 = vecmax(l101)
let l110 = vector(3)
let l110[0] = g05
let l110[1] = g09
let l110[2] = g11
let g_s110 = vecmax(l110)
* propagation delay of each transition that switches G: 50 % of the input edge to 50 % of G,
* both counted from 1 ns before the edge starts
meas tran d03_s trig v(sw3) val=$&vhalf rise=1 td=39n targ v(g) val=$&vhalf fall=1 td=39n
meas tran d04_s trig v(a) val=$&vhalf rise=1 td=59n targ v(g) val=$&vhalf rise=1 td=59n
meas tran d05_s trig v(b) val=$&vhalf fall=1 td=79n targ v(g) val=$&vhalf fall=1 td=79n
meas tran d06_s trig v(a) val=$&vhalf fall=1 td=99n targ v(g) val=$&vhalf rise=1 td=99n
meas tran d07_s trig v(b) val=$&vhalf rise=1 td=119n targ v(g) val=$&vhalf fall=1 td=119n
meas tran d08_s trig v(b) val=$&vhalf fall=1 td=139n targ v(g) val=$&vhalf rise=1 td=139n
meas tran d09_s trig v(a) val=$&vhalf rise=1 td=159n targ v(g) val=$&vhalf fall=1 td=159n
meas tran d10_s trig v(sw3) val=$&vhalf fall=1 td=179n targ v(g) val=$&vhalf rise=1 td=179n
meas tran d11_s trig v(sw3) val=$&vhalf rise=1 td=199n targ v(g) val=$&vhalf fall=1 td=199n
meas tran d12_s trig v(b) val=$&vhalf rise=1 td=219n targ v(g) val=$&vhalf rise=1 td=219n
meas tran d13_s trig v(a) val=$&vhalf fall=1 td=239n targ v(g) val=$&vhalf fall=1 td=239n
meas tran d14_s trig v(sw3) val=$&vhalf fall=1 td=259n targ v(g) val=$&vhalf rise=1 td=259n
let t_pd_001_101_ns = 1e9 * d03_s
let t_pd_101_111_ns = 1e9 * d04_s
let t_pd_111_110_ns = 1e9 * d05_s
let t_pd_110_100_ns = 1e9 * d06_s
let t_pd_100_101_ns = 1e9 * d07_s
let t_pd_101_100_ns = 1e9 * d08_s
let t_pd_100_110_ns = 1e9 * d09_s
let t_pd_110_010_ns = 1e9 * d10_s
let t_pd_010_110_ns = 1e9 * d11_s
let t_pd_110_111_ns = 1e9 * d12_s
let t_pd_111_101_ns = 1e9 * d13_s
let t_pd_101_001_ns = 1e9 * d14_s
let tpd = vector(12)
let tpd[0] = d03_s
let tpd[1] = d04_s
let tpd[2] = d05_s
let tpd[3] = d06_s
let tpd[4] = d07_s
let tpd[5] = d08_s
let tpd[6] = d09_s
let tpd[7] = d10_s
let tpd[8] = d11_s
let tpd[9] = d12_s
let tpd[10] = d13_s
let tpd[11] = d14_s
let t_pd_ns = 1e9 * vecmax(tpd)
* settling of each of the same twelve: the last instant, between the edge and the reading,
* at which |V(G) - reading| = 1 mV
let e03 = abs(v(g) - g03)
let e04 = abs(v(g) - g04)
let e05 = abs(v(g) - g05)
let e06 = abs(v(g) - g06)
let e07 = abs(v(g) - g07)
let e08 = abs(v(g) - g08)
let e09 = abs(v(g) - g09)
let e10 = abs(v(g) - g10)
let e11 = abs(v(g) - g11)
let e12 = abs(v(g) - g12)
let e13 = abs(v(g) - g13)
let e14 = abs(v(g) - g14)
meas tran s03_s when e03=1e-3 cross=last from=40n to=59n
meas tran s04_s when e04=1e-3 cross=last from=60n to=79n
meas tran s05_s when e05=1e-3 cross=last from=80n to=99n
meas tran s06_s when e06=1e-3 cross=last from=100n to=119n
meas tran s07_s when e07=1e-3 cross=last from=120n to=139n
meas tran s08_s when e08=1e-3 cross=last from=140n to=159n
meas tran s09_s when e09=1e-3 cross=last from=160n to=179n
meas tran s10_s when e10=1e-3 cross=last from=180n to=199n
meas tran s11_s when e11=1e-3 cross=last from=200n to=219n
meas tran s12_s when e12=1e-3 cross=last from=220n to=239n
meas tran s13_s when e13=1e-3 cross=last from=240n to=259n
meas tran s14_s when e14=1e-3 cross=last from=260n to=279n
* the input's 50 % point is 0.5 ns after its edge starts
let tst = vector(12)
let tst[0] = s03_s - 40.5e-9
let tst[1] = s04_s - 60.5e-9
let tst[2] = s05_s - 80.5e-9
let tst[3] = s06_s - 100.5e-9
let tst[4] = s07_s - 120.5e-9
let tst[5] = s08_s - 140.5e-9
let tst[6] = s09_s - 160.5e-9
let tst[7] = s10_s - 180.5e-9
let tst[8] = s11_s - 200.5e-9
let tst[9] = s12_s - 220.5e-9
let tst[10] = s13_s - 240.5e-9
let tst[11] = s14_s - 260.5e-9
let t_settle_ns = 1e9 * vecmax(tst)
print g_s000 g_s001 g_s010 g_s011 g_s100 g_s101 g_s110 g_s111
print g_level_err_mv
print t_pd_001_101_ns t_pd_101_111_ns t_pd_111_110_ns t_pd_110_100_ns t_pd_100_101_ns t_pd_101_100_ns
print t_pd_100_110_ns t_pd_110_010_ns t_pd_010_110_ns t_pd_110_111_ns t_pd_111_101_ns t_pd_101_001_ns
print t_pd_ns t_settle_ns
.endc

.end
