Second review of the plan: cases and rules
==========================================

Source: issue 6, "Cases from a second review of the plan". The cases there were found by
reading the plan and the specification; nothing was simulated for them. Each case is entered
below in this project's words, with whether it holds for the plan as written in
*cotmatchgen — architecture*, the rule that the part will follow when it is built, and its
state.

All four cases concern parts that do not exist in this landing (issue 2: foundation and the
CNCI core): the output stage of ``cotmatch8``, the offset reading and the distance patterns of
the search bench, and the Verilog model. Nothing was simulated for any of them in this landing,
because there is no netlist of those parts to run. Each is listed in ``signoff/pending`` under
its own ``miss:own:`` row until its part is built and the case is run.

Figures marked "case estimate" are the planning figures of issue 6, not runs of this project.
Figures marked "hand calculation" were computed for this note.

.. list-table:: Summary
   :header-rows: 1
   :widths: 6 34 14 20 26

   * - case
     - weakness
     - holds for the plan
     - state
     - pending row
   * - 1
     - OUT is not latched; a fall of OUT in the ramp is not counted
     - yes
     - built on the schematic (step 4(a)): latch, fall counted
     - none (``miss:own:review2_1`` dropped)
   * - 2
     - the offset is read after the clock-off edge of the DH = 0 search
     - yes
     - built on the schematic (step 4(a)): DH = 1 reading
     - none (``miss:own:review2_2`` dropped)
   * - 3
     - the distance patterns leave two input states of each XOR gate unused
     - yes
     - built on the schematic (step 4(a)): two stored words
     - none (``miss:own:review2_3`` dropped)
   * - 4
     - the Verilog model has no delay for DH = 0 in compare
     - yes
     - built (issue 18): ``views/verilog/cotmatch8.v``
     - none (``miss:own:review2_4`` dropped)


Case 1: the decision is not latched
-----------------------------------

**Case.** At DH = 4 the ramp charges GF at about 1 uA into about 298 fF, 3.36 mV/ns (hand
calculation from the case estimate). NOUT falls slowly through the output stage's 1.0 V trip
point and OUT rises. OUT then turns off MNCK, MPCKb and the ramp current, and NOUT floats just
below the trip point. MPneu still conducts and its source node, near VDD, shares its charge
into NOUT. NOUT can rise back through 1.0 V: OUT falls, the clock and the ramp restart, and OUT
can chatter.

**Holds for the plan: yes.** In *cotmatchgen — architecture*, Section 2 (clocked neuron
inverter, current mirror, output), OUT is NOT(NOUT), buffered and gated by SW3 and "the cell's
clock", and OUT itself turns off the clock devices and the ramp current. No element stores the
decision. If "the cell's clock" is the gated clock, OUT removes its own enable, and the loop
has no stable state by construction. If it is CK, the loop closes through the floating NOUT as
above. The same happens in compare at DH = 0, where OUT also rises and gates the clock off.
The readings of Section 1 do not see it: t(DH) takes the first rise of OUT, and
``false_flags`` counts OUT too high outside the ramp, never a fall of OUT after the decision.

**Rule (output stage of cotmatch8).** A latch is set at the decision (NOUT below the
output trip point while SW3 and CK are high) and cleared while SW1 is high. The latch drives
OUT, the clock gate (MNCK and MPCKb off while it is set) and the ramp stop (MPSW4b and the
reference off while it is set); NOUT drives none of them directly. In phase 6, SW3 falls only
after SW1 has cleared the latch and the inverter holds GF = NOUT. ``false_flags`` also counts
any fall of OUT through 50 % VDD after its rise and before SW4B rises, in compare (DH = 0) and
in the ramp (DH >= 1). The search bench states from which instant after SW1's rise it counts
OUT in phase 6; the plan's output without a latch needs the same statement, since OUT stays
high after SW4B rises until the re-enabled inverter lifts NOUT.

**State.** Built on the schematic in step 4(a) (``docs/cotmatch8.md``, Sections 2 and 4): a latch
(AOI31 and NOR2, reset wins) is set by DEC . SW3 . CKD and cleared by SW1; it drives OUT, and
through QD, two inverter delays later, the clock gate and the ramp stop. The case was seen in a
run of this landing: at the decision the clock-off edge lifted NOUT from about 0.66 V to
1.7 V within 0.5 ns (ff, 85 C), and with the clock gate on Q itself the latch had not finished
setting. ``false_flags`` counts a fall of OUT after its rise and before SW4B rises, and counts
OUT in phase 6 from 10 ns after SW1 starts rising (``tests/test_search_post.py`` plants both).
The layout comes in step 5. ``miss:own:review2_1`` is dropped from ``signoff/pending``.


Case 2: the offset is read with the clock devices off
-----------------------------------------------------

**Case.** The offset row takes V(GF) settled in compare of the DH = 0 search, meant to be
read with the clock devices on. At DH = 0, OUT rises in compare and the cell then turns MNCK
and MPCKb off, so the settled V(GF) includes a clock-off edge that a ramp decision does not
see. Case estimate with the feasibility sizes: MPneu (2/0.5 um) loses its channel as its
source node discharges, about 3 fC on 298 fF, about -10 mV (10.07 mV, hand calculation). A
true offset of +55 mV would then read about +45 mV and pass the 50 mV limit.

**Holds for the plan: yes.** *cotmatchgen — architecture*, Section 1 (Residual offset)
reads the DH = 0 search in compare "with the clock devices on"; Section 1 (t(DH)) says that
OUT rises in compare at DH = 0, and Section 2 (clocked neuron inverter) gates the clock devices
off once OUT has risen, in compare as well. The two statements conflict, and the same section
calls a reading with the clock off wrong.

**Rule (search bench, offset figure).** The offset is read from the settled compare phase of
the DH = 1 search of a stated bit i, in which OUT stays low and the clock devices stay on:
offset = V(GF) + C_i/C_TOT x VDD - V_trip - C0/C_TOT x dV(G0). C_i, C0 and C_TOT come from the
extracted netlist as for ``fg_step``; V_trip and dV(G0) are taken as the plan defines them. No
offset reading follows an edge of MNCK or MPCKb that a ramp decision does not see. In the
DH = 1 reading NOUT sits near VDD; the bench prints the NOUT level at the reading and at
V_trip, since NOUT couples into GF through the inverter's gate-to-drain capacitance (not
estimated here).

**State.** Built on the schematic in step 4(a): ``offset_mv`` is read in the DH = 1 search of
each order (bit 1 of the up order, bit 8 of the down order), settled in compare with the clock
on, and the figure is the one of greater magnitude (``cotmatchgen/benches/search.py``). The
bench prints the NOUT level at the reading (``nout_settled_up1``, ``nout_settled_down1``) and at
V_trip (the set level, ``v_set_up1``, ``v_set_down1``). Two second readings came in issue 9: the
trip bench ``cnci_trip`` (a DC sweep of GF on the extracted ``cnci`` with the DEC inverter on
NOUT, ``offset_dc_mv``; run by ``signoff sim``, since no row uses it) and the intercept of the line
fitted to t(DH) (``offset_fit_up_mv``, ``offset_fit_down_mv``, printed by every run of the search
bench); ``docs/cotmatch8.md``, Section 6a. The
offset study comes in step 5. ``miss:own:review2_2`` is dropped from
``signoff/pending``.

**Note on the CNCI.** The case also bears on the CNCI of this landing. Its ``cnci`` bench
prints ``dv_ck_mv``, the shift of a held GF when the clock devices turn off, at the seven
locked corners (``docs/cnci.md``). That is the same edge that the DH = 0 reading carries, but
with NOUT at V_INV rather than low after a decision, and with a bench capacitance on GF in
place of the array. It gives the sign and the order of size of the edge, not the error of the
DH = 0 reading; no run of this landing measured that error.


Case 3: the distance patterns do not drive every XOR input state
----------------------------------------------------------------

**Case.** The distance patterns are defined only by which bits differ. A bench that holds
B = 00000000 and toggles A drives each XOR gate with (a, b) = (0, 0) and (1, 0) only. A gate
whose pull-down branch is wrong for (a, b) = (0, 1), so that G_i stays at VDD, is wrong in the
schematic and in the layout alike: LVS passes, and every step, offset, delay and false-match
row passes. In use, a stored 1 searched with a 0 counts as a match.

**Holds for the plan: yes.** *cotmatchgen — architecture*, Section 1 (Distance patterns)
names DH = 0, the eight bits toggled alone and the two cumulative orders, and fixes no B.
Section 5 lists no bench or test of the XOR gate's truth table, and LVS compares the layout
with the schematic, not the schematic with the function.

**Rule (search bench, distance patterns).** The cumulative order 1..8 runs with
B = 01010101 and the order 8..1 with B = 10101010, each from its own DH = 0 search (A = B),
toggling A. A gate with b = 0 in one order has b = 1 in the other, so every gate sees (0, 0)
and (1, 0) in one order and (1, 1) and (0, 1) in the other. A wrong branch then removes one
step of one order, and ``step_lo`` fails. The second DH = 0 search adds one search per corner
and sample; ``docs/budget.md`` takes it when the search bench is timed.

**State.** Built in step 4(a): the search list of ``cotmatchgen/model/phases.py`` runs the order
1..8 on B = 01010101 and the order 8..1 on B = 10101010, each from its own DH = 0 search;
``tests/test_phases.py`` checks that every XOR gate sees all four (a, b) states, and
``tests/test_detector.py`` checks the XOR gate's transistor networks against its truth table
at switch level. ``miss:own:review2_3`` is dropped from ``signoff/pending``.


Case 4: the Verilog model and an exact match
--------------------------------------------

**Case.** The model raises OUT at t0 + DH x step after SW4B falls, with the line fitted to
the ramp delays, which exist only for DH = 1 to 8. With V_INV = VDD/2, C = 16 fF, VDD = 3.3 V
and I = 1 uA, the plan's delay equation gives t(1) = C VDD / (2 I) = 26.4 ns and a step of
C VDD / I = 52.8 ns (hand calculation), so t0 is about -26.4 ns. For DH = 0 the model then
schedules a negative delay, which Verilog reads as a large unsigned one: OUT never rises.
Clamped to zero, OUT rises at the start of the ramp, not in compare as the cell does.

**Holds for the plan: yes.** *cotmatchgen — architecture*, Section 4 defines the model only
by the fitted line from SW4B, and its Icarus test only against the fitted table and one
ngspice point. Section 1 (t(DH)) says that t(0) is not a ramp delay. No planned test sets
DH = 0 in the model.

**Rule (views/verilog/cotmatch8.v and its Icarus test).** For DH = 0 the model
raises OUT in compare, once SW3 and CK are both high, after its own delay measured in the
search bench's DH = 0 search, per corner, printed beside the fit. For DH = 1 to 8 it uses the
fitted line from the fall of SW4B. OUT stays high until SW1 rises, as the latch of case 1
does. The model's generator refuses a table in which any delay is not positive. The Icarus
test has a DH = 0 search and checks that OUT rises in compare, before SW4B falls, at the
measured delay.

**State.** Built in issue 18 (step 6): the search bench prints ``t_ck_up0_ns`` and
``t_ck_down0_ns``, OUT's rise after CK's rise in compare in the DH = 0 search of each order
(``search.dh0_delay``, which fails for OUT rising before CK); the generator
``cotmatchgen/views/verilog.py`` writes their mean per corner beside the fitted line and refuses
a delay or step that is not positive (``tests/test_verilog.py``); the model raises OUT that
delay after CK rises while SW3 is high, and the Icarus test checks that OUT rises after CK's
rise and before SW4B's fall, at the tabled delay, at every corner of the model.
``miss:own:review2_4`` dropped.
