..  ============================================================================
..  design_review.rst   findings of the plan's design review
..  ============================================================================

=============================
wake_drv design review record
=============================

1 Findings
==========

The plan was reviewed before any design work, against the statement of work
and the locked limits only. Each finding below was shown with a failing case,
and the plan carries its fix. The last column names the test or run that
covers the finding. Where that test does not exist yet, it names the row of
``signoff/pending`` that stands for it.

The findings are listed in the following table.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| R1  | Shifter pull-down halved at ss, VDDL 0.7 V,| high     | One fault entry with fails =               | pending ``witrail:fault:halved_pulldown``; |
|     | VDDH 1.32 V. The delay row has about 2 ns  |          | "spec:conversion". The current ratio r is  | r in the candidate comparison, pending     |
|     | of slack, and halving moves the delay past |          | recorded at sf_cold and ss for the nominal | ``witrail:design:level_shifter``           |
|     | 3 ns only for r within a few percent above |          | and halved pull-down. If r stays at 2 or   |                                            |
|     | 2. Below 2 only conversion fails.          |          | more, the miss is listed with r and the    |                                            |
|     |                                            |          | design is not weakened.                    |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R2  | A run in which OUT never falls. The        | high     | converted comes from .meas MAX and MIN     | pending ``wake_drv:spec:conversion`` and   |
|     | falling-edge measure fails and voids the   |          | over fixed windows, the crossings are in   | ``wake_drv:spec:delay_agree`` (pulse bench |
|     | run, so a real non-conversion reads as a   |          | may_fail, and delay, width and agreement   | and the post script's own tests)           |
|     | crash.                                     |          | are printed only when both edges exist.    |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R3  | CI on two cores. At 6 core-seconds per     | high     | CI is budgeted at 48 minutes. One          | CI wall time printed by ``.ci/run``;       |
|     | extracted run, the 448 bench runs push CI  |          | extracted run is timed on one core when it | pending ``wake_drv:pex`` for the timed     |
|     | past 60 minutes.                           |          | exists. The pulse transient is short and   | extracted run                              |
|     |                                            |          | saves only the vectors it needs.           |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R4  | idle_hot at ff, 85 C, 1.32 V, IN low, with | high     | The 4.5 taper is dropped. The final stage  | pending ``wake_drv:spec:idle_hot`` and     |
|     | the 4.5 taper: about 402 nA with the       |          | is sized against a budget of 290 nA for    | ``witrail:design:driver``                  |
|     | shifter's (1 + k) leakage.                 |          | the chain, 25 nA for the shifter and 5 nA  |                                            |
|     |                                            |          | for the VDDL inverter.                     |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R5  | energy at tt and VDDH 1.32 V. Scaled from  | medium   | Energy is judged at 1.32 V, the driver's   | pending ``wake_drv:spec:energy`` and       |
|     | 1.2 V with wiring, a 70 um final PMOS      |          | own share is held at 0.57 pJ and the final | ``witrail:design:driver``                  |
|     | leaves under 20 % margin.                  |          | PMOS is capped near 64 um.                 |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R6  | width_mc at ss_cold. The mismatch models   | medium   | The shifter is sized on at least five      | pending ``wake_drv:spec:width_mc``,        |
|     | shift the mean delay by about 25 %, so a   |          | fixed seeds at ss_cold, and the nominal    | ``wake_drv:spec:conversion_mc`` and        |
|     | design at 250 ps nominal misses on every   |          | width error is budgeted at 230 ps.         | ``witrail:design:level_shifter``           |
|     | seed.                                      |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R7  | VDDH up with VDDL at 0 V. IN and INB are   | medium   | OUT must stay below 0.1 VDDH there. In     | the ratio check of ``make ls-sizing``;     |
|     | both low, so the shifter's output node is  |          | candidate A the INB pull-down is at least  | pending ``witrail:characterise:power``     |
|     | set by leakage and OUT can come up high.   |          | 2k times the IN device.                    | for the 40-seed power-state run            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R8  | ``make check`` on a clean clone. The       | medium   | ``make wake_drv`` writes the static        | ``.ci/run`` on a clean clone; pending      |
|     | datasheet's figures come from report.json, |          | sections only, and ``make signoff``        | ``witrail:handover:datasheet``             |
|     | which exists only after sign-off.          |          | renders the figures after the run.         |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| R9  | Candidate A with the INB inverter delay    | low      | Compensation is considered for candidate B | pending ``witrail:design:level_shifter``   |
|     | compensated in the rising path. The delay  |          | only, with and without.                    |                                            |
|     | already lies in both edges.                |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

2 Claims found not to be faults
===============================

Gate current in the driver was suspected of exceeding the 20 nA idle limit
at tt, 27 C. The planning probe measured 3.1 nA for the 3.5 taper and 6.1 nA
for the 4.5 taper at 1.2 V, so that row keeps its margin. The project's own
figure will come from the idle bench (pending ``wake_drv:spec:idle``).

3 Review of the kept shifter
============================

Candidate B (``wake_lsb``) departs from architecture section 3.1 in its
details. Its power-up skew comes from latch enables gated from the VDDL side
(MNQD on INB, MNBD on IN) and a weak pull-down MNLW on its output, and each
half has a diode-restore device besides its cut device. Before it was kept,
the change was reviewed against the statement of work and the plan only, by a
reviewer with no part in it, who worked concrete cases through the schematic
in ngspice (study variant b48, candidate B ahead of the 24/48 um final stage).
The findings are listed in the following table.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| B1  | VDDL lost during a pulse. With IN and INB  | high     | A reset from the VDDH side that acts while | ``make vddl-loss``; section 4 below        |
|     | both low, QB loses its pull-down and stops |          | VDDL is absent (section 4 below).          |                                            |
|     | near 0.6 V at ss_cold, and MPLQ holds OUT  |          |                                            |                                            |
|     | high. 10 of 40 seeds at ss_cold and 1.32 V |          |                                            |                                            |
|     | still hold OUT high after 20 ms.           |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| B2  | VDDH ramping with VDDL off. On a 10 ns     | medium   | None in the circuit yet. A VDDH ramp of    | ``make ls-ramp``; pending                  |
|     | ramp OUT gives a full-swing pulse at tt,   |          | 10 us or slower kept OUT below 0.1 VDDH in | ``witrail:miss:power_up_fast_ramp``        |
|     | ss_cold, sf_cold and fs_cold, and on 100   |          | the review runs, and faster ramps stay a   |                                            |
|     | ns and 1 us ramps at ss_cold OUT exceeds   |          | listed miss.                               |                                            |
|     | 0.1 VDDH on every seed.                    |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| B3  | Pull-down halved (design review R1). With  | medium   | None. The design is not weakened. On the   | the [[fault]] entry halved_pulldown        |
|     | MNS and MNR at 1 um every ss and sf_cold   |          | extracted netlist the entry is caught      |                                            |
|     | point of the schematic converts, the delay |          | after all, at ss_cold, VDDH 1.08 V and     |                                            |
|     | stays at most 1.21 ns, and only width_mc   |          | VDDL 0.7 V; r on the schematic is at least |                                            |
|     | fails (32 of 80 seeds above 300 ps).       |          | 1.83 over the seeds, 2.51 nominal.         |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| B4  | The pulse bench measured the first pulse   | low      | One conditioning pulse 10 ns ahead of the  | the pulse bench and its own tests          |
|     | after the operating point. A later pulse   |          | measured one.                              |                                            |
|     | is slower (194 against 176 ps width error  |          |                                            |                                            |
|     | at ss_cold, seed 37).                      |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| B5  | The stretch row conversion_low (VDDL       | low      | None for the binding rows. The figures go  | the stretch row conversion_low in every    |
|     | 0.5 V) misses in 12 of 30 runs and the     |          | into the design notes.                     | sign-off run                               |
|     | notes did not say so.                      |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

The reviewer checked the following cases and found no fault: the binding
rows over all corners and supplies and over 40 seeds, idle at ff_hot over 40
seeds (at most 285 nA), VDDL at 1.2 V above VDDH at 1.08 V, input pulses and
glitches of 50 to 600 ps, a race between set and reset, IN held high for
100 us, VDDL ramping up after VDDH with IN low, and static current in either
input state.

4 Review of the VDDL-loss reset
===============================

Finding B1 was answered by a VDDL-presence reset in ``wake_lsb``: MNVS holds
a node LOST low while VDDL is up, leakage of MPVP and the gate current of
MNVG pull it up without VDDL, and through the inverter MPVI and MNVI the
device MPQV then holds QB high, so the latch's weak pull-down takes OUT low.
The reset was reviewed in the same way, by a second reviewer with no part in
it, on the schematic of study variant b48. The findings are listed in the
following table.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| V1  | VDDL falling over 1 ms at ss_cold, VDDH    | medium   | None in the circuit, because a faster      | pending ``witrail:miss:vddl_loss_release`` |
|     | 1.08 V. OUT stays above 0.1 VDDH for up to |          | release needs a pull-up that conducts      |                                            |
|     | 1.36 ms after VDDL is below 1 mV (seeds 27,|          | while VDDL is present. The release time is |                                            |
|     | 29 and 36). Architecture section 3.4 gives |          | listed as a miss, and the project's own    |                                            |
|     | no time allowance.                         |          | check times it from the start of a 100 ns  |                                            |
|     |                                            |          | fall only.                                 |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| V2  | The pending rows idle and idle_hot quoted  | low      | The rows were renewed from the extracted   | ``signoff/pending``                        |
|     | figures from before the reset (5.9 and     |          | sign-off run.                              |                                            |
|     | 248 nA against 6.56 and 259.7 nA).         |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| V3  | The shifter alone draws 40.5 nA (IN low)   | low      | None. The block limit of 400 nA holds with | the idle_hot row                           |
|     | and 53.1 nA (IN high) at ff_hot and 1.32 V |          | the 24/48 um final stage (259.7 nA         |                                            |
|     | against its share of 30 nA in architecture |          | nominal, at most 299.9 nA over 40 seeds),  |                                            |
|     | section 3.2.                               |          | so the chain's unused share covers it.     |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

The reviewer checked the following cases and found no fault: LOST and
LOSTB at VDDL 0.7 V over five corners and ten seeds, the reset device MPQV
during normal pulses, VDDL lost during a pulse at four more corners over 40
seeds, VDDL left at 0.15 to 0.6 V, slow VDDL sags of 1 and 10 ms, the trip
level under mismatch (0.16 to 0.33 V), VDDL returning just ahead of a pulse,
VDDH ramps of 10 us and slower with VDDL off, the added static current, and
the halved pull-down of finding R1 with the reset in.

5 Second review of the plan
===========================

Two cases were found by reading the plan and the specification after the
first block had landed, without simulation. Each was run on the block as it
stands, and both held for the plan. The cases are listed in the following
table.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| S1  | converted took the MIN of OUT after the    | high     | The pulse bench takes the MAX of OUT from  | ``tests/test_pulse_deck.py`` (the deck on  |
|     | measured pulse. An OUT that falls and then |          | 3 ns after IN falls to the end of the run, | stand-in outputs that rise again);         |
|     | rises again, when a cut-off mirror node of |          | requires OUT low before each pulse, and    | ``tests/test_waves.py``; the rows          |
|     | candidate B recharges, still read as       |          | fails a pulse window with a second rising  | conversion, conversion_mc and the own row  |
|     | converted.                                 |          | crossing of VDDH/2. The numpy measurement  | after_pulse of ``signoff/wake_drv.toml``   |
|     |                                            |          | follows the same rule. On the extracted    |                                            |
|     |                                            |          | block no point rises again.                |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| S2  | The bench ran one pulse from the operating | medium   | Already answered by finding B4: a          | the pulse bench, which now judges both     |
|     | point, so no row saw a pulse whose inner   |          | conditioning pulse 10 ns ahead of the      | pulses (finding T9)                        |
|     | nodes start where an earlier pulse left    |          | measured one, at every corner and seed,    |                                            |
|     | them.                                      |          | and it must convert too.                   |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

6 Third round
=============

The landed block was examined again with short simulations, and the next
release's plan by reading ("Design review of the plan", third round). The
findings that the project has answered so far are listed in the following
table.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| T2  | Final stage at ff_cold, VDDH 1.32 V. Its   | high     | The compact layout (design notes, section  | the own row ir_drop of                     |
|     | 8 mA peak ran through the rings' 0.3 um    |          | 11) gives the final stage straps on Metal2 | ``signoff/wake_drv.toml`` (at most 20 mV,  |
|     | Metal1 and single vias, MN4's sources      |          | to Metal5 with via arrays, pins beside it, | 17.3 mV on the compact layout); the edge   |
|     | bounced 120 mV, and the layout added 40 ps |          | and the driver's ground apart from the     | stretch row and the 15 % comparison in     |
|     | to the edge. The own IR-drop bench found   |          | substrate ring.                            | the design notes, section 11.5             |
|     | 299.5 mV from OUT to the PMOS drains.      |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
