..  ============================================================================
..  benches.rst   testbenches of the gated wake driver
..  ============================================================================

====================
wake_drv testbenches
====================

1 Pulse bench
=============

The pulse bench ``benches/pulse.sp`` drives two equal gating pulses into
``Xdut IN OUT VDDL VDDH VSS wake_drv`` and loads OUT with cload alone. Every
figure is the worse of the two pulses. Every source is ideal and sits in the
bench. Sign-off supplies the models, the temperature, the seed, the cells and
the parameters vdd, vddl, cload, tin and width, so the deck names no model
file. The transient runs to 6 ns after the second pulse ends (19 ns for the
2 ns pulse) with a 20 ps step on one thread (``set num_threads=1``) and saves
only v(in), v(out), v(vddh), v(vddl), i(vvddh) and i(vvddl).

1.1 First and second pulse
--------------------------

The first pulse starts from the settled operating point, which is what the
receiver sees after a long idle, and the second follows 10 ns later, the
shortest spacing that the receiver uses, with the shifter's inner nodes
where the first left them. The two differ in the kept shifter of the first
build by up to 276 against 145 ps of width error at ss_cold, VDDH 1.08 V and
VDDL 0.7 V ("Design review of the plan", third round, T9). The bench
therefore judges both, and prints each pulse's delay, width error and energy
besides the worse of the two (delay_first_ns, delay_second_ns and so on).
The pulse history of the single-pulse bench is compared in section 4.

1.2 Sources
-----------

The bench holds the sources in the following table.

======  =====  ==================================================================
Source  Node   Value
======  =====  ==================================================================
VVDDH   VDDH   {vdd}
VVDDL   VDDL   {vddl}
VVSS    VSS    0 V
VIN     IN     two trapezoids from 0 V to {vddl}, the first starting at 1 ns
               and the second 10 ns later ({spacing}), each with edges of
               {tin} and a flat top of {width - tin}, so 2 ns between the
               50 % points
CLOAD   OUT    {cload}
======  =====  ==================================================================

VIN is one ``PULSE`` source with a period of {spacing} and a pulse count of
2, so a longer run adds no third pulse.

1.3 Measures
------------

ngspice does not evaluate braced parameters inside a ``.control`` block, so
the block reads VDDH, VDDL, the start of the first pulse and the spacing back
from the sources (``@vvddh[dc]``, ``@vvddl[dc]``, ``@vin[pulse]``) and passes
thresholds and window bounds to ``meas`` as ``$&`` vectors. The IN crossings
are counted over the whole run. The first pulse's OUT crossings are the
first ones in their direction from 0 to in_rise (``from=`` and ``to=``), and
the second pulse's the first ones from in_rise on, so no edge of one pulse
is taken for the other's. The measures are listed in the following table.

=================  =========================================================  ========
Measure            Definition                                                 May fail
=================  =========================================================  ========
conditioning_rise  IN rises through VDDL/2 the first time                     no
conditioning_fall  IN falls through VDDL/2 the first time                     no
in_rise            IN rises through VDDL/2 the second time                    no
in_fall            IN falls through VDDL/2 the second time                    no
out_start          MAX of OUT from 0 to conditioning_rise                     no
out_first          MAX of OUT from conditioning_rise to conditioning_fall     no
                   + 3 ns
out_before         MAX of OUT from conditioning_fall + 3 ns to in_rise        no
out_during         MAX of OUT from in_rise to in_fall + 3 ns                  no
out_after          MAX of OUT from in_fall + 3 ns to the end of the run       no
first_again        OUT rises through VDDH/2 the second time from 0 to         yes
                   conditioning_fall + 3 ns
second_again       OUT rises through VDDH/2 the second time from in_rise to   yes
                   in_fall + 3 ns
first_rise         OUT rises through VDDH/2 from 0 to in_rise                 yes
first_fall         OUT falls through VDDH/2 from 0 to in_rise                 yes
first_rise_low     OUT rises through 0.1 VDDH from 0 to in_rise, and          yes
                   likewise first_rise_high, first_fall_high and
                   first_fall_low
out_rise           OUT rises through VDDH/2 after in_rise                     yes
out_fall           OUT falls through VDDH/2 after in_rise                     yes
out_rise_low       OUT rises through 0.1 VDDH after in_rise                   yes
out_rise_high      OUT rises through 0.9 VDDH after in_rise                   yes
out_fall_high      OUT falls through 0.9 VDDH after in_rise                   yes
out_fall_low       OUT falls through 0.1 VDDH after in_rise                   yes
charge_vddh1       INTEG of i(vvddh) from the start of the first pulse to     no
                   the start of the second
charge_vddl1       INTEG of i(vvddl) over the same window                     no
charge_vddh        INTEG of i(vvddh) from the start of the second pulse to    no
                   the end of the run
charge_vddl        INTEG of i(vvddl) over the same window                     no
idle_vddh          AVG of i(vvddh) from 0 to the start of the conditioning    no
                   pulse
idle_vddl          AVG of i(vvddl) over the same window                       no
=================  =========================================================  ========

With the nominal stimulus the windows lie as listed in the following table.

======  ===============  ========================================================
Window  Time             Content
======  ===============  ========================================================
idle    0 to 1 ns        operating point, ahead of the first pulse
first   1.1 to 6.1 ns    first pulse, with up to 3 ns of delay after IN falls
before  6.1 to 11.1 ns   quiet stretch between the two pulses
during  11.1 to 16.1 ns  second pulse, with up to 3 ns of delay after IN falls
after   16.1 to 19 ns    end of the run
energy  1 to 11 ns       first pulse and both its OUT edges
energy  11 to 19 ns      second pulse and both its OUT edges
======  ===============  ========================================================

Each pulse window stays open for 3 ns after IN falls, which is the delay
limit, so that a slow OUT that still meets the delay row counts as
converted. For the same reason the before window starts only 3 ns after the
conditioning pulse falls, so that a slow but legal OUT fall of that pulse is
not taken for a stuck OUT. A ``meas`` that finds nothing leaves its vector
untouched, so each OUT crossing is preset to -1 and counts only when it is
positive. first_again and second_again fail in every run that converts,
because each pulse window must hold exactly one rising crossing.

1.4 Figures
-----------

The bench prints the figures in the following table, each as
"name = number". The agreement figures come from the post script
(section 1.7) and are printed by it alone.

==============  ==========================================================  ========================
Figure          Definition                                                  Printed
==============  ==========================================================  ========================
converted       1 when out_start, out_before and out_after lie below        always
                0.1 VDDH, out_first and out_during exceed 0.9 VDDH, and
                neither first_again nor second_again is found, else 0
delay_ns        slower of OUT rise - IN rise and OUT fall - IN fall, over   both OUT edges of both
                both pulses (delay_first_ns and delay_second_ns each        pulses exist
                pulse's own)
width_error_ps  larger over both pulses of the magnitude of the OUT width   likewise
                less the IN width (width_first_ps, width_second_ps)
edge_ps         slowest 10 to 90 % rise or 90 to 10 % fall over both        likewise, with the eight
                pulses                                                      10 and 90 % crossings
energy_pj       larger over both pulses of VDDH times the VDDH charge plus  always
                VDDL times the VDDL charge, each less its idle current
                times its window (energy_first_pj, energy_second_pj)
delay_agree_ps  largest per-edge difference between the ``meas`` delay      both OUT edges of both
                and the numpy delay, over both pulses                       pulses exist
width_agree_ps  larger difference between the ``meas`` and the numpy        likewise
                signed width error, over both pulses
==============  ==========================================================  ========================

A run in which OUT never rises or never falls in either pulse still
completes. The OUT crossings are the bench's ``may_fail``, and the run
reports converted = 0 and energy_pj, with no delay, width, edge or agreement
figure.

OUT must stay low to the end of the run, not only fall once. A cut-off
mirror node of the shifter that recharges after the pulse could drive the
latch again and lift OUT after it has fallen, and a MIN over the after window
would pass such a run (design review, section 5, case S1). The deck on
stand-in outputs that rise again is tested in ``tests/test_pulse_deck.py``.

1.5 Failed first pulse
----------------------

The first pulse is a real pulse of the receiver, the first one after a long
idle, so converted also requires OUT to rise above 0.9 VDDH during it
(out_first). If the first pulse leaves OUT above 0.1 VDDH into the before
window, or never lifts OUT, the run reports converted = 0.

Between the specification's VDDL points the second pulse can convert where
the first did not. Variant b48 did so at ss, VDDH 1.08 V and VDDL
0.54 V, where OUT stayed low through the conditioning pulse and the measured
pulse converted with a delay of 2.52 ns and a width error of 1262 ps
(``signoff sim signoff/study.toml pulse -D variant=b48 --corner ss --at
vdd=1.08 --at vddl=0.54 --samples 0``, run with the bench of commit 7ef58f8,
which did not yet judge the conditioning pulse). That run now reports
converted = 0.

1.6 Configuration
-----------------

The pulse and idle benches are entered in ``signoff/wake_drv.toml`` and
``signoff/study.toml`` as listed in the following table.

=====  ===================  ===============================================  ================================
Bench  Deck                 Post                                             may_fail
=====  ===================  ===============================================  ================================
pulse  benches/pulse.sp     build/venv/bin/python benches/pulse_post.py      out_rise, out_fall, out_rise_low,
                                                                             out_rise_high, out_fall_high,
                                                                             out_fall_low, first_rise,
                                                                             first_fall, first_rise_low,
                                                                             first_rise_high,
                                                                             first_fall_high,
                                                                             first_fall_low, first_again,
                                                                             second_again
idle   benches/idle.sp
=====  ===================  ===============================================  ================================

1.7 Post script
---------------

``benches/pulse_post.py`` runs after each pulse run, in the project's root,
and reads two files from the run folder ``$SIGNOFF_DIR``. The deck writes
``pulse.raw`` (binary, with time, v(in), v(out), v(vddh) and v(vddl)), and
sign-off writes the deck's output to ``run.log``, from which the script takes
the ``meas`` lines conditioning_rise, conditioning_fall, in_rise, in_fall,
first_rise, first_fall, out_rise, out_fall and the printed converted. ``witrail/waves.py`` reads the raw file and finds the crossings
again by linear interpolation between samples, with the same thresholds,
directions, crossing counts and windows as the deck. For the second pulse's
OUT crossings it drops every sample before in_rise and counts again from
there, as ``meas`` does with ``from=``, and a first pulse's crossing after
in_rise is not found, as with ``to=``. A sample exactly on a threshold flips the side, as in
ngspice's measure. The supply levels are taken from v(vddh) and v(vddl) in
the raw file.

The script exits non-zero with a message on standard error, and prints no
figure, in the following cases.

* ``pulse.raw`` or ``run.log`` is missing or unreadable.
* The raw file has no data mark, is not one real plot, holds a count that
  disagrees with its data, a value that is not finite or a time that runs
  backwards, or lacks one of the five vectors.
* ``run.log`` lacks one of the four IN crossings or converted, or gives one
  name two different values.
* IN in the raw file does not cross VDDL/2 twice in each direction, so the
  first or the second pulse is missing.
* The deck's converted differs from the one that numpy computes over the same
  windows.
* ``meas`` and numpy disagree on whether an OUT crossing of either pulse
  exists.

When an OUT crossing is missing on both sides, the script prints nothing and
exits 0. The ``meas`` lines carry seven significant digits, and the second
pulse lies between 11 and 15 ns, so the agreement figures resolve about
0.01 ps.

2 Idle bench
============

The idle bench ``benches/idle.sp`` holds the same ideal supplies and a DC
source on IN, and solves two operating points. The first has IN at 0 V. The
control block then sets IN to the VDDL source's value with ``alter`` and
solves again. Each total is the magnitude of the VDDH source current plus the
magnitude of the VDDL source current, and the bench prints the larger total
as ``current_na``, in nA. The current drawn from the IN source is not
counted.

3 Run cost
==========

One pulse run of the conditioned bench was timed on one core on the
schematic netlist ``build/netlist/wake_drv.spice``, written by ``make
netlist`` from ``xschem/wake_drv.sch`` of commit 609e31e (candidate B
``wake_lsb`` and the 24/48 um final stage). The command ``taskset -c 0
signoff sim signoff/wake_drv.toml pulse --corner ss_cold --at vdd=1.32 --at
vddl=0.7 --schematic -j 1 --out build/bench_work/timing`` made 41 runs, the
nominal point and the 40 seeds of the mismatch rows, in 60.5 s of wall time.
That is 1.48 s a run, including the post script and sign-off's own work. In
the nominal run folder ngspice was then repeated five times and the post
script three times, each under ``taskset -c 0``, with the times listed in
the following table.

====================  ==============  ===========
Step                  Wall time       Time points
====================  ==============  ===========
ngspice, transient    1.00 to 1.47 s  1932
pulse_post.py         0.17 to 0.18 s
====================  ==============  ===========

The run holds 2.4 times the time points of the single-pulse bench (820 over
8 ns), because the 10 ps step then used also capped the time step across
the quiet stretch between the two pulses.

The step was then raised to 20 ps, because an extracted run of the block
cost 7.5 s of ngspice on one core at 10 ps and 4.1 s at 20 ps, which the CI
budget of design review R3 needs. The same extracted deck at ss_cold, VDDH
1.32 V and VDDL 0.7 V gave the figures in the following table (ngspice on
the deck that ``signoff sim signoff/wake_drv.toml pulse --corner
ss_cold --at vdd=1.32 --at vddl=0.7 --samples 0 -j 1`` wrote, with only the
step changed).

=================  ==========  ==========  ==========
Figure             10 ps step  20 ps step  Change
=================  ==========  ==========  ==========
delay_ns           1.21851     1.21885     +0.34 ps
width_error_ps     110.18      110.45      +0.27 ps
edge_ps            139.34      141.34      +2.0 ps
energy_pj          1.6533      1.6517      -0.1 %
ngspice time       7.5 s       4.1 s
=================  ==========  ==========  ==========

4 Conditioned and first pulse
=============================

The following table compares the single-pulse bench of commit 1671914 with
the conditioned bench on variant b48 (candidate B with the 24/48 um final
stage) at ss_cold, VDDH 1.32 V and VDDL 0.7 V, at the nominal point and over
40 seeds. Both columns come from ``signoff sim signoff/study.toml pulse -D
variant=b48 --corner ss_cold --at vdd=1.32 --at vddl=0.7 --samples 40 -j 4``,
run once with each version of ``benches/pulse.sp``.

=============================  ================  ==================
Figure                         First pulse       Conditioned pulse
=============================  ================  ==================
width_error_ps, nominal        84.93             104.02
width_error_ps, worst seed     175.66 (seed 37)  193.74 (seed 37)
delay_ns, nominal              0.7388            0.7383
delay_ns, worst seed           0.8036            0.8039
edge_ps, nominal               82.32             82.29
energy_pj, nominal             1.4459            1.4470
delay_agree_ps, worst seed     0.0005            0.0050
width_agree_ps, worst seed     0.0007            0.0089
=============================  ================  ==================

The conditioned pulse widens the worst width error by 18.1 ps at seed 37 and
the nominal one by 19.1 ps, and leaves delay, edge and energy almost
unchanged.

5 Results of the single-pulse bench
===================================

The figures below were taken with the single-pulse benches of commit
1671914, which measured the first pulse after the operating point, on the
schematic netlist ``build/netlist/wake_drv.spice`` written by ``make
netlist`` from ``xschem/wake_drv.sch`` of commit 43832bf (the first-cut
``wake_ls`` and the 3.5-taper ``wake_chain``). They are not renewed for the
conditioned bench. No extracted netlist existed then.

5.1 Figures by corner
---------------------

The following table gives the worst nominal figure at three corners from
``signoff sim signoff/wake_drv.toml pulse --corner NAME --schematic`` and the
same for the idle bench, over VDDH 1.08 and 1.32 V and the VDDL points of
each row. The point of the worst value is given as VDDH/VDDL in volts.

==============================  ==================  ==================  ==================
Figure (row's VDDL points)      tt                  ss_cold             ff_hot
==============================  ==================  ==================  ==================
converted (0.7, 0.95, 1.2 V)    1 at every point    1 at every point    1 at every point
converted (0.5 V, stretch)      0 at both           0 at both           1 at both
delay_ns (0.7 V)                0.798 at 1.08/0.7   1.083 at 1.32/0.7   0.662 at 1.08/0.7
width_error_ps (0.7 to 1.2 V)   360.5 at 1.08/1.2   375.2 at 1.08/1.2   330.0 at 1.08/1.2
edge_ps (0.7 V)                 116.3 at 1.08/0.7   136.3 at 1.08/0.7   95.9 at 1.08/0.7
energy_pj (0.7, 1.2 V)          1.305 at 1.32/1.2   1.298 at 1.32/0.7   1.330 at 1.32/1.2
delay_agree_ps (0.7, 1.2 V)     0.00047             0.00047             0.00047
width_agree_ps (0.7, 1.2 V)     0.00061             0.00089             0.00090
current_na (0.7, 1.2 V)         4.21 at 1.32/1.2    0.311 at 1.32/1.2   206.3 at 1.32/1.2
==============================  ==================  ==================  ==================

5.2 Specification run
---------------------

``signoff run signoff/wake_drv.toml --only spec`` judged every row on the
schematic in 448 runs (440 of the pulse bench, 8 of the idle bench). It took
51.5 s of wall time on eight cores and 306 core-seconds, about 0.7
core-seconds a run including sign-off's own work. Its worst figures, read
from ``build/signoff/wake_drv/report.json``, are listed in the following
table.

=================  =========  =========================================  ===========  ==============
Row                Worst      Where                                      Outside      On schematic
=================  =========  =========================================  ===========  ==============
conversion         1          every one of 90 points                     0 of 90      met
conversion_mc      1          every one of 320 samples                   0 of 320     met
idle               4.207 nA   tt, 1.32/1.2                               0 of 4       met
idle_hot           206.3 nA   ff_hot, 1.32/1.2                           0 of 4       met
delay              1.083 ns   ss_cold, 1.32/0.7                          0 of 30      met
width              453.2 ps   ss_hot, 1.08/1.2                           28 of 90     missed
width_mc           661.3 ps   ss_cold, 1.32/0.7, sample 26               95 of 320    missed
energy             1.305 pJ   tt, 1.32/1.2                               0 of 4       met
delay_agree        0.0005 ps  sf, 1.32/0.7                               0 of 60      met
width_agree        0.0009 ps  ff_hot, 1.08/0.7                           0 of 60      met
conversion_low     0          tt_cold, 1.08/0.5 (stretch)                18 of 30     missed
edge               146.6 ps   ss_hot, 1.08/0.7 (stretch)                 13 of 30     missed
area               none       no layout yet (stretch)                                 not measured
=================  =========  =========================================  ===========  ==============

The 18 runs that did not convert are all at VDDL 0.5 V, and each reported
converted = 0 without voiding the run.

6 Tests
=======

``tests/test_waves.py`` holds 60 tests of ``witrail/waves.py`` and the post
script, on waveforms that carry a conditioning and a measured pulse. Each
threshold (0.1 and 0.9 VDDH, VDDL/2 and VDDH/2) is tested with a waveform
just above and just below it, and so are the start of the before window and
the start point of a crossing search. Rising and falling edges are tested in
both orders, and the slower edge is picked with unequal delays in both
orders. A conditioning pulse whose delays differ from those of the measured
pulse must leave the measured delays unchanged. A measured pulse that never
rises (only the conditioning pulse converts), or never falls, gives
converted 0 and no delay, and so does a conditioning pulse that holds OUT
high into the before window. The numpy delay on a hand-made two-pulse ramp
(``tests/cases/waves/converted``) equals the hand calculation for the
measured pulse, 0.5 ns rising and 0.95 ns falling, to within 1e-18 s, where
the conditioning pulse would give 0.35 and 0.45 ns. The post script is run on
hand-made run folders, and a missing or garbled raw file, a raw file with
one IN pulse, a missing log or measure, a ``meas`` crossing taken from the
conditioning pulse, and each disagreement of section 1.7 must make it fail.

7 Other benches
===============

The benches below serve no locked row. Each is described with its results
in the design notes, and the following table lists where.

==================  ===============================  ==========================================
Deck                Configuration                    Description
==================  ===============================  ==========================================
benches/power.sp    signoff/power.toml               VDDH power-up in either supply order and
                                                     the first pulse after it (design notes,
                                                     section 9)
benches/pulse.sp    signoff/crossings.toml           the pulse bench at the crossings of the
                                                     ranges (design notes, section 10)
benches/ir.sp       signoff/wake_drv.toml            IR drop of the final stage at ff_cold,
                                                     VDDH 1.32 V, for the own row ir_drop
                                                     (design notes, section 12)
==================  ===============================  ==========================================
