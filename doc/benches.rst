..  ============================================================================
..  benches.rst   testbenches of the gated wake driver
..  ============================================================================

====================
wake_drv testbenches
====================

1 Pulse bench
=============

The pulse bench ``benches/pulse.sp`` drives one gating pulse into
``Xdut IN OUT VDDL VDDH VSS wake_drv`` and loads OUT with cload alone. Every
source is ideal and sits in the bench. Sign-off supplies the models, the
temperature, the seed, the cells and the parameters vdd, vddl, cload, tin and
width, so the deck names no model file. The transient runs to 8 ns with a
10 ps step and saves only v(in), v(out), v(vddh), v(vddl), i(vvddh) and
i(vvddl).

1.1 Sources
-----------

The bench holds the sources in the following table.

======  =====  ==================================================================
Source  Node   Value
======  =====  ==================================================================
VVDDH   VDDH   {vdd}
VVDDL   VDDL   {vddl}
VVSS    VSS    0 V
VIN     IN     trapezoid from 0 V to {vddl}, starting at 1 ns, edges of {tin},
               flat top of {width - tin}, so 2 ns between the 50 % points
CLOAD   OUT    {cload}
======  =====  ==================================================================

1.2 Measures
------------

ngspice does not evaluate braced parameters inside a ``.control`` block, so
the block reads VDDH, VDDL and the start of the pulse back from the sources
(``@vvddh[dc]``, ``@vvddl[dc]``, ``@vin[pulse]``) and passes thresholds and
window bounds to ``meas`` as ``$&`` vectors. Each crossing is the first one
in its direction over the whole run. The measures are listed in the
following table.

=============  ====================================================  ========
Measure        Definition                                            May fail
=============  ====================================================  ========
in_rise        IN rises through VDDL/2                               no
in_fall        IN falls through VDDL/2                               no
out_before     MAX of OUT from 0 to in_rise                          no
out_during     MAX of OUT from in_rise to in_fall + 3 ns             no
out_after      MIN of OUT from in_fall + 3 ns to the end of the run  no
out_rise       OUT rises through VDDH/2                              yes
out_fall       OUT falls through VDDH/2                              yes
out_rise_low   OUT rises through 0.1 VDDH                            yes
out_rise_high  OUT rises through 0.9 VDDH                            yes
out_fall_high  OUT falls through 0.9 VDDH                            yes
out_fall_low   OUT falls through 0.1 VDDH                            yes
charge_vddh    INTEG of i(vvddh) from the pulse start to 8 ns        no
charge_vddl    INTEG of i(vvddl) over the same window                no
idle_vddh      AVG of i(vvddh) from 0 to the pulse start             no
idle_vddl      AVG of i(vvddl) over the same window                  no
=============  ====================================================  ========

The pulse window stays open for 3 ns after IN falls, which is the delay
limit, so that a slow OUT that still meets the delay row counts as
converted. A ``meas`` that finds nothing leaves its vector untouched, so each
OUT crossing is preset to -1 and counts only when it is positive.

1.3 Figures
-----------

The bench prints the figures in the following table, each as
"name = number". The agreement figures come from the post script
(section 1.5) and are printed by it alone.

==============  ==========================================================  ==========================
Figure          Definition                                                  Printed
==============  ==========================================================  ==========================
converted       1 when out_before and out_after lie below 0.1 VDDH and      always
                out_during above 0.9 VDDH, else 0
delay_ns        slower of out_rise - in_rise and out_fall - in_fall         both OUT edges exist
width_error_ps  magnitude of (out_fall - out_rise) - (in_fall - in_rise)    both OUT edges exist
edge_ps         slower of the 10 to 90 % rise and the 90 to 10 % fall       both OUT edges and their
                                                                            four 10 and 90 % crossings
                                                                            exist
energy_pj       VDDH times the VDDH charge plus VDDL times the VDDL         always
                charge, each less its idle current times the 7 ns window
delay_agree_ps  larger of the two per-edge differences between the          both OUT edges exist
                ``meas`` delay and the numpy delay
width_agree_ps  difference between the ``meas`` and the numpy signed        both OUT edges exist
                width error
==============  ==========================================================  ==========================

A run in which OUT never rises or never falls still completes. The OUT
crossings are the bench's ``may_fail``, and the run reports converted = 0
and energy_pj, with no delay, width, edge or agreement figure.

1.4 Configuration
-----------------

The pulse and idle benches are entered in ``signoff/wake_drv.toml`` as listed
in the following table.

=====  ===================  ===============================================  ================================
Bench  Deck                 Post                                             may_fail
=====  ===================  ===============================================  ================================
pulse  benches/pulse.sp     build/venv/bin/python benches/pulse_post.py      out_rise, out_fall, out_rise_low,
                                                                             out_rise_high, out_fall_high,
                                                                             out_fall_low
idle   benches/idle.sp
=====  ===================  ===============================================  ================================

1.5 Post script
---------------

``benches/pulse_post.py`` runs after each pulse run, in the project's root,
and reads two files from the run folder ``$SIGNOFF_DIR``. The deck writes
``pulse.raw`` (binary, with time, v(in), v(out), v(vddh) and v(vddl)), and
sign-off writes the deck's output to ``run.log``, from which the script takes
the ``meas`` lines in_rise, in_fall, out_rise, out_fall and the printed
converted. ``witrail/waves.py`` reads the raw file and finds the crossings
again by linear interpolation between samples, with the same thresholds,
directions and first-crossing rule as the deck. A sample exactly on a
threshold flips the side, as in ngspice's measure. The supply levels are
taken from v(vddh) and v(vddl) in the raw file.

The script exits non-zero with a message on standard error, and prints no
figure, in the following cases.

* ``pulse.raw`` or ``run.log`` is missing or unreadable.
* The raw file has no data mark, is not one real plot, holds a count that
  disagrees with its data, a value that is not finite or a time that runs
  backwards, or lacks one of the five vectors.
* ``run.log`` lacks in_rise, in_fall or converted, or gives one name two
  different values.
* numpy misses one of the two IN crossings.
* The deck's converted differs from the one that numpy computes over the same
  windows.
* ``meas`` and numpy disagree on whether an OUT crossing exists.

When both OUT crossings are missing on both sides, the script prints nothing
and exits 0. The ``meas`` lines carry seven significant digits, so the
agreement figures resolve about 0.001 ps.

2 Idle bench
============

The idle bench ``benches/idle.sp`` holds the same ideal supplies and a DC
source on IN, and solves two operating points. The first has IN at 0 V. The
control block then sets IN to the VDDL source's value with ``alter`` and
solves again. Each total is the magnitude of the VDDH source current plus the
magnitude of the VDDL source current, and the bench prints the larger total
as ``current_na``, in nA. The current drawn from the IN source is not
counted.

3 Results on the schematic
==========================

The figures below come from the schematic netlist
``build/netlist/wake_drv.spice``, written by ``make netlist`` from
``xschem/wake_drv.sch`` of commit 43832bf (the first-cut ``wake_ls`` and the
3.5-taper ``wake_chain``), with the benches of commit 1671914. No extracted
netlist exists yet.

3.1 Run cost
------------

One pulse run was timed on one core (``taskset``) from its run folder of
``signoff sim signoff/wake_drv.toml pulse --corner ff_hot --schematic``, at
VDDH 1.08 V and VDDL 0.7 V, with five repeats of ngspice and three of the
post script. The times are listed in the following table.

====================  ==============  ===========
Step                  Wall time       Time points
====================  ==============  ===========
ngspice, transient    0.35 to 0.53 s  820
pulse_post.py         0.13 s
====================  ==============  ===========

3.2 Figures by corner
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

3.3 Specification run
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

4 Tests
=======

``tests/test_waves.py`` holds 45 tests of ``witrail/waves.py`` and the post
script. Each threshold (0.1 and 0.9 VDDH, VDDL/2 and VDDH/2) is tested with a
waveform just above and just below it. Rising and falling edges are tested in
both orders, the slower edge is picked with unequal delays in both orders,
and an OUT that never falls gives converted 0 and no delay. The numpy delay
on a hand-made ramp (``tests/cases/waves/converted``) equals the hand
calculation, 0.5 ns rising and 0.95 ns falling, to within 1e-18 s. The post
script is run on hand-made run folders, and a missing or garbled raw file, a
missing log or measure, and each disagreement of section 1.5 must make it
fail.
