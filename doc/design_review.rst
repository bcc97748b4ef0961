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
| V1  | A loss of VDDL while IN is high, at        | medium   | None in the circuit, because a faster      | pending ``witrail:miss:vddl_loss_release`` |
|     | ss_cold, VDDH 1.08 V. OUT can stay high    |          | release needs a pull-up that conducts      |                                            |
|     | for milliseconds before it is released. On |          | while VDDL is present. The release time is |                                            |
|     | the schematic the longest release was      |          | listed as a miss, and the project's own    |                                            |
|     | 1.80 ms (``make vddl-loss``, seed 38), and |          | check times it from the start of a 100 ns  |                                            |
|     | the extracted block releases later.        |          | fall only.                                 |                                            |
|     | Architecture section 3.4 gives no time     |          |                                            |                                            |
|     | allowance.                                 |          |                                            |                                            |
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
table. The figures of T1, T9 and T10 after the change are in the design
notes, sections 13.12 to 13.15.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| T1  | wake_drv width_mc at seeds other than the  | high     | The shifter was replaced by study variant  | the rows width_mc, conversion_mc,          |
|     | locked 40. A fresh draw of 40 seeds at     |          | q2 (design notes, section 13): OUT is      | width_mc_sf and conversion_mc_sf of        |
|     | ss_cold, VDDH 1.08 V, VDDL 0.7 V gave a    |          | taken from QB through an inverter, the QB  | ``signoff/wake_drv.toml``; ``make mc``     |
|     | mean of 185 ps, a sigma of 87 ps and a     |          | pull-down is sized so that the latch flips | (200 fresh seeds, design notes 13.13)      |
|     | worst of 472 ps; at fs_cold, VDDH 1.32 V,  |          | within about 0.45 ns, each input device    |                                            |
|     | 2 of 40 were over 300 ps (339 ps). The     |          | sits above its cut device, and MPS2 was    |                                            |
|     | latch flip raced the end of the pulse.     |          | re-centred on the extracted netlist.       |                                            |
|     |                                            |          | width_mc and conversion_mc are drawn at    |                                            |
|     |                                            |          | fs_cold by the lock, and at sf_cold, the   |                                            |
|     |                                            |          | worst corner of q2, by two own rows.       |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| T2  | Final stage at ff_cold, VDDH 1.32 V. Its   | high     | The compact layout (design notes, section  | the own row ir_drop of                     |
|     | 8 mA peak ran through the rings' 0.3 um    |          | 11) gives the final stage straps on Metal2 | ``signoff/wake_drv.toml`` (at most 20 mV,  |
|     | Metal1 and single vias, MN4's sources      |          | to Metal5 with via arrays, pins beside it, | 17.3 mV on the compact layout); the edge   |
|     | bounced 120 mV, and the layout added 40 ps |          | and the driver's ground apart from the     | stretch row and the 15 % comparison in     |
|     | to the edge. The own IR-drop bench found   |          | substrate ring.                            | the design notes, section 11.5             |
|     | 299.5 mV from OUT to the PMOS drains.      |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| T3  | wake_drv with VDDL off and IN floating or  | high     | MNBV, gated by LOSTB, sits in series with  | ``make ls-power`` (IN at 0, 0.3, 0.5 and   |
|     | weakly driven (0.4 V at ff_hot). The       |          | the QB pull-down, so with VDDL absent the  | 0.7 V and open, tt, ss_cold and ff_hot, 66 |
|     | VDDL-loss reset forced only QB, so the set |          | set half can no longer pull QB down,       | runs, OUT at most 0.0001 VDDH); ``make     |
|     | half drove OUT high.                       |          | whatever IN does. It draws no static       | vddl-loss``                                |
|     |                                            |          | current while VDDL is up.                  |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| T9  | wake_drv's first pulse after a long idle.  | high     | Every pulse figure of the pulse bench is   | ``benches/pulse.sp`` and                   |
|     | The pulse bench judged only the second of  |          | the worse of the first pulse from the      | ``benches/pulse_post.py`` with             |
|     | two pulses, but at cold corners with VDDL  |          | operating point and the second 10 ns       | ``tests/test_pulse_deck.py`` (the deck on  |
|     | 0.7 V the first pulse from the operating   |          | later; converted needs both, with OUT low  | stand-in outputs: a lost first pulse and   |
|     | point was the worst (276 ps against 145 ps |          | before each, one rising crossing per pulse | an OUT that rises again read converted =   |
|     | at ss_cold, VDDH 1.08 V), and a 1 ns pulse |          | and the MAX of OUT after each pulse below  | 0) and ``tests/test_waves.py``; every      |
|     | was lost.                                  |          | 0.1 VDDH.                                  | pulse row                                  |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| T10 | wake_drv width against input pulse length. | medium   | In q2 the latch has flipped long before    | ``make width-sweep`` (1 to 5 ns, 15        |
|     | At fs_cold, VDDL 0.7 V, the fall delay     |          | the pulse ends, so the falling edge no     | corners, VDDH 1.08 and 1.32 V, VDDL 0.7    |
|     | grew with the input width, so 300 ps was   |          | longer depends on the input width (design  | and 1.2 V, both pulses)                    |
|     | crossed near a 2.7 ns input (392 ps at 3.5 |          | notes 13.7 on the schematic, 13.14 on the  |                                            |
|     | ns).                                       |          | extracted block).                          |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

7 Review of the shifter change
==============================

Before the shifter of finding T1 replaced the kept cell, one fresh reviewer
examined study variant q2 against the statement of work, the architecture
and every earlier round, with simulations of the schematic only, and the
effect of wiring estimated by putting the kept block's extracted net
capacitance on q2's nets. The four faults it found are listed in the
following table. The cases that held include the 90 nominal points, glitches
and dropouts of 50 to 600 ps on IN, pulses 1 to 5 ns long, pulses 3 to 10 ns
apart, slow input edges, VDDH ramps with VDDL present and absent over 40
seeds at four corners, VDDL lost during a pulse and VDDL returning.

+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| No. | Failing case                               | Severity | Fix, or reason for none                    | Covered by                                 |
+=====+============================================+==========+============================================+============================================+
| Q1  | Q, the set latch node, lies only in the    | medium   | The layout keeps Q at 8.26 fF of wiring,   | the width rows; ``make mc``; design notes  |
|     | rising path, and every fF on it adds 13 to |          | above the 4 fF budget, because Q joins     | 13.12                                      |
|     | 14 ps of width error at ss_cold (schematic |          | four gates and four drains in both rows.   |                                            |
|     | with lumped wiring). With the kept block's |          | MPS2 was widened from 0.75 to 1.2 um on    |                                            |
|     | wiring on q2's nets, the fresh mean plus   |          | the extracted netlist, which moved the     |                                            |
|     | four sigma came to 330 ps.                 |          | nominal worst width from 165.1 to 94.0 ps. |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q2  | The halved pull-down fault (MNS and MNR at | medium   | The design is not weakened to catch it     | ``wake_drv:faults:halved_pulldown`` in     |
|     | half width) still converts at every point  |          | (finding R1). The fault entry stays with   | ``signoff/pending``                        |
|     | on the schematic of q2.                    |          | fails = spec:conversion and its miss is    |                                            |
|     |                                            |          | listed.                                    |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q3  | The locked mismatch rows draw tt, ss_cold  | low      | Two own rows draw 40 seeds at sf_cold,     | the rows width_mc_sf and conversion_mc_sf  |
|     | and fs_cold, but the worst nominal width   |          | VDDH 1.08 and 1.32 V, VDDL 0.7 V.          | of ``signoff/wake_drv.toml``               |
|     | corner of q2 is sf_cold.                   |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+
| Q4  | OUT rises above 0.1 VDDH while VDDH ramps  | low      | None in this issue; it is kept with the    | ``witrail:miss:power_up_vddl_off`` and     |
|     | up over 10 us with VDDL at 0 V (0.132 VDDH |          | power-up misses.                           | ``make power-states``                      |
|     | at sf_cold). The cause is the driver       |          |                                            |                                            |
|     | chain, not q2.                             |          |                                            |                                            |
+-----+--------------------------------------------+----------+--------------------------------------------+--------------------------------------------+

