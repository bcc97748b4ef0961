..  ============================================================================
..  design_notes.rst   design notes of the gated wake driver
..  ============================================================================

=======================
wake_drv design notes
=======================

1 Level shifter, first cut
==========================

The level shifter ``wake_ls`` is candidate A of the architecture ("witrail
and the gated wake driver: architecture", section 3.1), a Wilson-type
current-mirror shifter. An inverter in the VDDL domain (MPI, MNI) makes INB
from IN. In the VDDH domain, IN turns on MN1, which pulls the diode node DIO
of the PMOS mirror MP1 and MP2 low, and MP2 pulls OUT up. MPC sits between
VDDH and the diode MP1 with its gate on OUT, so it cuts the diode branch once
OUT is high, and MN1 then holds DIO at ground without static current. INB
pulls OUT down through MN2 directly, fighting MP2 until OUT falls far enough
for MPC to reopen and recharge DIO. OUT is high when IN is high. Every device
is a single multi-finger instance of the kit's thin-oxide devices, and the
cell holds no ideal element.

1.1 Ports
---------

The netlist written by ``make netlist`` opens with
``.subckt wake_ls IN OUT VDDL VDDH VSS``. The ports follow the symbol in the
order of the following table.

=====  ===========  ======  =============================================
Port   Direction    Domain  Description
=====  ===========  ======  =============================================
IN     input        VDDL    gating pulse, active high
OUT    output       VDDH    shifter output node, high when IN is high
VDDL   supply               input inverter supply, bulk of MPI
VDDH   supply               shifter supply, bulk of every other PMOS
VSS    ground               ground, bulk of every NMOS
=====  ===========  ======  =============================================

1.2 Device sizes
----------------

The device sizes of the first cut are listed in the following table. The
mirror gain k (MP2 over MP1 at equal length) is 0.5, so rule R7 of the design
review ("Design review of the plan", finding R7) asks for a pull-down of at
least 2k times the IN device, which is 1.0 um. MN2 is 2.0 um wide.

======  ====  ===================  ======  ======  ==  ==================
Device  Kind  Function             w (um)  l (um)  ng  Drain, gate, source
======  ====  ===================  ======  ======  ==  ==================
MPI     pmos  input inverter       1.0     0.13    1   INB, IN, VDDL
MNI     nmos  input inverter       0.5     0.13    1   INB, IN, VSS
MN1     nmos  IN device            1.0     0.13    1   DIO, IN, VSS
MPC     pmos  diode branch cut     0.3     0.13    1   CUT, OUT, VDDH
MP1     pmos  mirror diode         0.6     0.5     1   DIO, DIO, CUT
MP2     pmos  mirror output        0.3     0.5     1   OUT, DIO, VDDH
MN2     nmos  INB pull-down        2.0     0.13    2   OUT, INB, VSS
======  ====  ===================  ======  ======  ==  ==================

The pull-down follows the sizing rule of architecture section 3.1: a ratio
r of at least 1.25 at the worst point, and no wider than the delay and width
rows need. At 2.0 um the nominal r at ss, -40 C is 1.74, which leaves 0.49
above the floor for the mismatch seeds, which are still to be run.
MP1 is twice as wide as MP2 to halve the copied leakage of MN1 in
the IN-low state and to give rule R7 a factor of two in hand.

1.3 Testbench
-------------

The sizing runs simulate the schematic netlist in ngspice with the kit's
corner models (``cornerMOSlv.lib``, sections mos_tt, mos_ss, mos_sf and
mos_ff), one thread and one run folder per run. OUT is loaded by an inverter
of 0.5 um NMOS and 1.0 um PMOS at l = 0.13 um, standing for the first driver
stage, on its own VDDH source. IN is a pulse from 0 V to VDDL with 200 ps
edges and 2 ns between its 50 % points, starting at 1 ns. The transient ends
at 8 ns. A run converts when the maximum of OUT stays below 0.1 VDDH from 0
to 1 ns, exceeds 0.9 VDDH from 1 to 3.2 ns, and its minimum falls below
0.1 VDDH from 3.2 to 8 ns. Delays run from IN crossing VDDL/2 to OUT crossing
VDDH/2. Idle currents are DC operating points with IN at 0 V and at VDDL.

1.4 Conversion and delay
------------------------

The following table was produced by ``make ls-sizing``. Every point
converts. The difference between the falling and rising delays spans
-224 to +171 ps, and it moves with VDDL and VDDH as the architecture
expects of candidate A.

=======  =======  =======  =========  =========  =========  ==========
Corner   VDDH     VDDL     Converted  Rise (ps)  Fall (ps)  Fall-rise
                                                            (ps)
=======  =======  =======  =========  =========  =========  ==========
ss_cold  1.08     0.70     yes        506        504        -2
ss_cold  1.08     0.95     yes        334        142        -192
ss_cold  1.08     1.20     yes        304        90         -214
ss_cold  1.32     0.70     yes        496        667        171
ss_cold  1.32     0.95     yes        262        147        -115
ss_cold  1.32     1.20     yes        228        92         -136
sf_cold  1.08     0.70     yes        430        281        -149
sf_cold  1.08     0.95     yes        289        113        -176
sf_cold  1.08     1.20     yes        258        70         -188
sf_cold  1.32     0.70     yes        422        348        -74
sf_cold  1.32     0.95     yes        239        116        -123
sf_cold  1.32     1.20     yes        206        72         -134
tt       1.08     0.70     yes        396        238        -159
tt       1.08     0.95     yes        321        112        -209
tt       1.08     1.20     yes        296        72         -224
tt       1.32     0.70     yes        348        255        -93
tt       1.32     0.95     yes        258        115        -143
tt       1.32     1.20     yes        230        74         -157
ff_hot   1.08     0.70     yes        338        150        -187
ff_hot   1.08     0.95     yes        293        85         -208
ff_hot   1.08     1.20     yes        275        55         -220
ff_hot   1.32     0.70     yes        294        157        -137
ff_hot   1.32     0.95     yes        244        88         -156
ff_hot   1.32     1.20     yes        223        57         -166
=======  =======  =======  =========  =========  =========  ==========

1.5 Trip-point ratio
--------------------

The ratio r is the current of MN2 with its gate at VDDL over the current of
MP2 with its gate at ground, both with OUT held at VDDH/2, at VDDH 1.32 V and
VDDL 0.7 V. The following table was produced by ``make ls-sizing`` for the
nominal pull-down and for the pull-down halved (1.0 um, two fingers).

=======  ============  ========  ======  ============  ======
Corner   MN2, nominal  MP2       r       MN2, halved   r,
         (uA)          (uA)              (uA)          halved
=======  ============  ========  ======  ============  ======
ss_cold  42.44         24.35     1.74    18.10         0.74
ss       56.50         20.27     2.79    24.38         1.20
ss_hot   69.00         17.98     3.84    30.19         1.68
sf_cold  55.60         27.98     1.99    24.52         0.88
=======  ============  ========  ======  ============  ======

The same command runs the pulse testbench with the pull-down halved at VDDH
1.32 V and VDDL 0.7 V, as listed in the following table. The halved cell
fails conversion at ss_cold, which is the failing point that the fault of
finding R1 needs. At sf_cold it still converts although r is below 1, with a
falling delay of 2866 ps.

=======  =========  =========  =========
Corner   Converted  Rise (ps)  Fall (ps)
=======  =========  =========  =========
ss_cold  no         456        none
ss       yes        407        1324
ss_hot   yes        383        444
sf_cold  yes        387        2866
=======  =========  =========  =========

1.6 Idle current
----------------

The idle currents at VDDH 1.32 V are listed in the following table, produced
by ``make ls-sizing``. The VDDH current is the shifter's and includes the
gate leakage of the load inverter. The VDDL current is the input inverter's.
The worse input state stays within the budget of the architecture
(section 3.2), which is 25 nA for the shifter and 5 nA for the inverter at
ff, 85 C, and 2 nA and 1 nA at tt, 27 C. The values at VDDH 1.08 V are lower.

=======  =======  ==========  ==========  ==========  ==========
Corner   VDDL     VDDH, IN    VDDH, IN    VDDL, IN    VDDL, IN
         (V)      low (nA)    high (nA)   low (nA)    high (nA)
=======  =======  ==========  ==========  ==========  ==========
tt       0.70     0.049       0.112       0.012       0.029
tt       1.20     0.049       0.112       0.087       0.045
ff_hot   0.70     3.082       5.299       0.597       2.654
ff_hot   1.20     3.082       5.299       1.202       3.882
=======  =======  ==========  ==========  ==========  ==========

1.7 VDDL off
------------

With VDDL at 0 V and IN low, OUT must stay below 0.1 VDDH for VDDH from 0 to
1.32 V (architecture, section 3.4). ``make ls-power-a`` sweeps VDDH from 1.32 V
down to 0.12 V twice, once starting from OUT low and once from OUT high, and
reports the largest OUT/VDDH in the following table. The target exits with
an error, because the first cut misses this requirement at every corner
run.

=======  ================  ================
Corner   From OUT low      From OUT high
=======  ================  ================
tt       0.301             1.000
ss_cold  0.742             1.000
ff_hot   0.180             1.000
=======  ================  ================

With IN and INB both low, the cell has a second stable state. OUT high turns
MPC off, nothing but leakage then holds DIO up against MN1, and MP2 keeps OUT
high. Rule R7 compares leakage currents with the diode branch conducting, so
it does not address that state. From OUT low, OUT still settles above
0.1 VDDH. The power-up requirement
therefore needs a change to the circuit rather than to its sizes, which is
left to the candidate comparison.

1.8 Limitations
---------------

The figures above are nominal and on the schematic. The mismatch seeds
(finding R6), the driver chain as the load and candidate B have not been run
yet.

2 Sizing model
==============

The driver is a chain of inverters from the shifter output to the 500 fF
switch gate. Its stages are sized with the slow-input inverter model of the
reference thesis ("CMOS Integrated Circuit Design for Ultra-Wideband
Transmitters and Receivers", chapter V, section 5.1.1), whose parameters are
fitted to short ngspice runs of a unit inverter for each device kind and
corner. The model and the stage picker are ``witrail/sizing.py``. The command
``make sizing`` runs the fits, picks the stages, simulates the chosen chain
and prints the model next to ngspice. It exits with an error when a run
fails, an output is missing or garbled, a measurement fails or a fit does not
converge.

The chosen chain has four stages, listed in the following table (produced by
``make sizing``). Each stage is one multi-finger NMOS and one multi-finger
PMOS at l = 0.13 um.

=====  =======  =========  =======  =========  ========
Stage  Wn (um)  NMOS       Wp (um)  PMOS       Ratio to
                fingers             fingers    previous
=====  =======  =========  =======  =========  ========
1      0.5      1 x 0.50   1        1 x 1.00
2      2        1 x 2.00   4        2 x 2.00   4.00
3      8        4 x 2.00   16       8 x 2.00   4.00
4      32       16 x 2.00  64       32 x 2.00  4.00
=====  =======  =========  =======  =========  ========

2.1 Equations
-------------

The equations are garbled in the text copy of the thesis. The architecture
("witrail and the gated wake driver: architecture", section 3.3) reads them
as follows, where vTN = VTN/VDD, tHLS is the delay for a step input, tau_in
is the duration of the input ramp and CGDP/CL is the gate-drain coupling of
the PMOS over the load::

    tHL     = (vTN tau_in + (1 + 2 CGDP/CL) tHLS) / 2             (5-2)
    tau_out = tHLS (1 - vTN) / (0.5 - vTN + tHL/tau_in)           (5-1)
    1/tau_out - 1/tf = k (1/tau_in - 1/tf)                        (5-3)
    1/tau_out - 1/tf = k^N (1/tau_in - 1/tf), N stages            (5-4)

The derivation takes the pull-down current as linear in the gate overdrive,
I = Imax (Vin - VTN)/(VDD - VTN), neglects the opposing PMOS, and keeps the
copy's definition of tHLS as the mid-swing delay for a step input, so that
tHLS = CL VDD/(2 Imax). A linear input ramp turns the NMOS on at vTN tau_in,
and the output crosses VDD/2 a time s = (0.5 - vTN) tau_in + tHL later.

* While the input still ramps at that moment, the current there is
  Imax s/((1 - vTN) tau_in). Extending the slope over the full swing gives
  tau_out = CL VDD/I = 2 tHLS (1 - vTN)/(0.5 - vTN + tHL/tau_in).
* When the input ends first, charge balance at the output, with the
  coupling CGD carrying the input swing onto the output (CL includes CGD),
  gives CL VDD/2 + CGD VDD = Imax (s - (1 - vTN) tau_in/2), which is
  tHL = vTN tau_in/2 + (1 + 2 CGD/CL) tHLS.
* Eliminating tHL gives 1/tau_out = 1/(4 tHLS) + k/tau_in with
  k = (1 + 2 CGD/CL)/(2 (1 - vTN)). This is equation 5-3 with
  tf = 4 tHLS (1 - k), and N equal stages raise k to the power N.
* The ramp form holds for tau_in above 4 k tHLS. Below that limit the input
  ends before the output's mid-swing and the output ramp is 2 tHLS, which
  is also the value of the ramp form at the limit.

The derivation confirms the structure of the reading. It agrees with the
reading exactly when the reading's tHLS is twice the step delay, that is the
full-swing discharge time CL VDD/Imax. With tHLS as the copy defines it, the
derivation puts a factor 2 in front of equation 5-1 and leaves the tHLS term
of equation 5-2 unhalved. The copy shows a lone "2" beside the numerator of
equation 5-1, which the reading drops, and a "2" under the bracket of
equation 5-2 whose extent cannot be read. witrail uses the derived form. In
the step-input runs of section 2.2 the simulated delay is 0.83 to 0.99 times
the fitted (1 + 2 CGD/CL) tHLS. Written in the reading's form, the same fit
carries a tHLS twice as large, about twice the simulated step delay, which
contradicts the copy's definition.

The model departs from the copy in three further points.

* The fast-input branch (tau_out = 2 tHLS below the limit) is not in the
  copy. Nearly every stage of the chosen chain runs in it at a 100 ps input
  (section 2.4), so the chain is sized mostly by equation 5-2.
* The copy states that k is below 1 for slow inputs. At ss_cold the fitted
  vTN is 0.54 to 0.57 and k is 1.10 to 1.22, so equation 5-3 has no positive
  tf there. The ramp still sharpens from stage to stage, because 1/tau_out
  exceeds 1/tau_in by at least 1/(4 tHLS), until the input is fast.
* The copy names the PMOS's gate-drain capacitance. The fit lumps the
  coupling of both devices into one figure CGD per kind, and it comes out
  small (CGD/CL of 0.028 or less at a fan-out of 4, and zero for the rising
  output at tt), so it is not well separated from the self-loading.

2.2 Fit
-------

Each fit uses 30 runs of a unit inverter (0.5 um NMOS and 1.0 um PMOS, one
finger each) with input ramps of 25, 50, 100, 200 and 400 ps, under six
loads: capacitors of 3, 10 and 30 fF, and the gates of inverters of 1, 3 and
9 unit widths. Each load inverter drives a capacitor of four times its own
gate, so that its input carries the Miller charge of a stage inside a chain.
A falling output (through the NMOS) is taken from the rising input edge and
a rising output (through the PMOS) from the falling edge. The corners are tt
(mos_tt, 27 C, 1.2 V), ss_cold (mos_ss, -40 C, 1.08 V) and ff_hot (mos_ff,
85 C, 1.32 V). Every run has its own folder under ``build/sizing/`` and one
ngspice thread. The delay runs from the input's to the output's mid-swing,
the ramp is the 20 to 80 % time over 0.6, and the edge is the 10 to 90 %
time.

A stage of s unit widths (s counts NMOS widths of 0.5 um for a falling
output and PMOS widths of 1.0 um for a rising one) with a load CL has
tHLS = R (CL + s Cself)/s and CGD/CL = s CGD/(CL + s Cself). A gate load of s
unit widths counts as s Cgate. The shape factor turns a ramp into a 10 to
90 % edge (edge = 0.8 shape tau_out). The parameters are fitted by least
squares on the logarithms of delay and ramp. A fit fails when it has not
converged within 200 iterations or its rms error exceeds 0.25 in the
logarithm. The fitted parameters are listed in the following table, produced
by ``make sizing``. The largest errors belong to the lightest loads (a
fan-out of 1 and 3 fF) at the slowest ramp, and at ff_hot also at the
fastest.

=======  ====  =====  =======  =====  =====  =====  =====  =====  =========  =========
Corner   Kind  vTN    R        Cself  CGD    Cgate  Shape  Rms    Max delay  Max ramp
                      (ps/fF)  (fF)   (fF)   (fF)          (log)  error (%)  error (%)
=======  ====  =====  =======  =====  =====  =====  =====  =====  =========  =========
tt       fall  0.408  3.707    2.35   0.089  2.29   1.157  0.128  22         38
tt       rise  0.341  3.584    2.54   0.000  2.44   1.195  0.136  27         37
ss_cold  fall  0.568  5.758    1.79   0.281  2.05   1.120  0.073  9          28
ss_cold  rise  0.537  5.187    2.02   0.084  2.16   1.200  0.083  8          28
ff_hot   fall  0.279  2.928    2.71   0.032  2.61   1.172  0.150  25         43
ff_hot   rise  0.202  2.594    3.09   0.015  2.67   1.188  0.171  38         46
=======  ====  =====  =======  =====  =====  =====  =====  =====  =========  =========

The figures that follow from them for a unit inverter at a fan-out of 4 are
listed in the following table (``make sizing``).

=======  ====  ====  ======  =====  =====  ========
Corner   Kind  tHLS  CGD/CL  k      tf     Limit
               (ps)                 (ps)   4 k tHLS
                                           (ps)
=======  ====  ====  ======  =====  =====  ========
tt       fall  42.6  0.008   0.858  24.2   146
tt       rise  44.1  0.000   0.758  42.7   134
ss_cold  fall  57.6  0.028   1.222  -51.0  281
ss_cold  rise  55.3  0.008   1.096  -21.3  243
ff_hot   fall  38.5  0.002   0.697  46.7   107
ff_hot   rise  35.7  0.001   0.628  53.2   90
=======  ====  ====  ======  =====  =====  ========

The same command runs a 2 ps input (a step) into 10 fF at every corner,
outside the fit, as listed in the following table.

=======  ====  ==========  ==============  =====  =========  ======
Corner   Kind  Step delay  (1 + 2 CGD/CL)  Ratio  Step ramp  2 tHLS
               (ps)        tHLS (ps)              (ps)       (ps)
=======  ====  ==========  ==============  =====  =========  ======
tt       fall  44.8        46.4            0.96   85.6       91.5
tt       rise  40.6        44.9            0.90   84.6       89.9
ss_cold  fall  70.6        71.1            0.99   133.5      135.8
ss_cold  rise  60.5        63.2            0.96   123.3      124.7
ff_hot   fall  34.2        37.4            0.91   67.7       74.4
ff_hot   rise  28.4        34.0            0.83   60.2       67.9
=======  ====  ==========  ==============  =====  =========  ======

Idle current and charge are taken on an inverter of 8 unit widths in 2 um
fingers, because the fingered stages hold most of the chain's width and
carry less drain and gate charge per um than a single narrow finger. The
figures per unit width are listed in the following table (``make sizing``).
The supply current is drawn from VDD. The gate current is what the previous
stage must supply, and a negative value flows back into it.

========================  =========  ==========
Figure                    Input low  Input high
                          (nA)       (nA)
========================  =========  ==========
Supply, ff, 85 C, 1.32 V  1.180      3.759
Gate, ff, 85 C, 1.32 V    -0.103     0.173
Supply, tt, 27 C, 1.32 V  0.041      0.045
Gate, tt, 27 C, 1.32 V    -0.024     0.032
========================  =========  ==========

At tt and 1.32 V a stage draws 1.844 fC per unit width and pulse for itself,
and 3.262 fC per unit width to switch the gate that it drives.

2.3 Stage choice
----------------

The picker builds chains of 2, 4, 6 and 8 stages, which keep OUT in phase
with the non-inverting shifter. Each starts with the 0.5/1.0 um stage and
ends with a final PMOS of 2 to 80 um in steps of 2 um, and the stages between
grow in equal ratios. Each device is split into the fewest fingers of at most
2 um, with finger widths on the 0.01 um grid and at least 0.15 um. A chain is
kept when it meets every budget of architecture section 3.2:

* the largest stage ratio is below 4.5,
* the final PMOS is at most 64 um,
* the idle current at ff, 85 C and 1.32 V in the worse input state is at
  most 290 nA,
* the idle current at tt, 27 C and 1.32 V is at most 8 nA,
* the own energy per pulse at tt and 1.32 V is at most 0.57 pJ.

The idle current of a chain is the sum over its stages of the unit supply
and gate currents of section 2.2 in each stage's input state, times the
stage's width. The own energy is VDD times the own charge of every stage and
the gate charge of every stage after the first, because the shifter charges
the first gate. Among the chains kept, the picker takes the narrowest final
stage whose model OUT edge (10 to 90 %, slower edge, ss_cold) meets the
100 ps of the stretch edge row, or the widest final stage when none does.
Among chains with that final stage it takes the one with the least model
delay at ss_cold.

The best chain for each stage count is listed in the following table,
produced by ``make sizing``. Delay and edge are the model's at ss_cold for
the slower edge, with a 100 ps input ramp.

======  ===========  =====  =====  ====  =======  =======  ======
Stages  Final Wn/Wp  Taper  Delay  Edge  Idle ff  Idle tt  Energy
        (um)                (ps)   (ps)  (nA)     (nA)     (pJ)
======  ===========  =====  =====  ====  =======  =======  ======
2       2/4          4.00   848    1309  17       0.35     0.029
4       32/64        4.00   352    99    287      5.96     0.569
6       23.04/46     2.16   385    130   260      5.60     0.569
8       17.01/34     1.66   458    170   244      5.37     0.564
======  ===========  =====  =====  ====  =======  =======  ======

Four stages win. The final stage of 32/64 um is the only one whose model
edge meets 100 ps, and it sits at all three limits at once. The four-stage
chains around it are listed in the following table (``make sizing``). The
next step up, 66 um, exceeds the PMOS cap, the idle budget and the energy
budget together.

===========  =====  =====  =====  =======  =======  ======
Final Wn/Wp  Taper  Delay  Edge   Idle ff  Idle tt  Energy
(um)                (ps)   (ps)   (nA)     (nA)     (pJ)
===========  =====  =====  =====  =======  =======  ======
28/56        3.83   350    110.6  253.7    5.27     0.504
28.95/58     3.88   350    107.6  261.9    5.44     0.520
30/60        3.92   351    104.5  270.6    5.62     0.537
31.04/62     3.96   352    101.6  279.2    5.79     0.553
32/64        4.00   352    99.1   287.4    5.96     0.569
32.98/66     4.05   353    96.7   295.7    6.13     0.584
===========  =====  =====  =====  =======  =======  ======

2.4 Model against ngspice
-------------------------

The chosen chain is simulated with an ideal input ramp of 100 ps and a
500 fF load at each corner. The following table, produced by ``make sizing``,
lists the model's delay and output ramp for each stage next to the ngspice
result. The ramp is the 20 to 80 % time over 0.6, and the model passes its
own predicted ramp on to the next stage. The input column gives the branch
of the model that applies, fast below the limit 4 k tHLS and slow above it.

=======  =======  =====  ======  =====  ==========  ============  ==========  ============
Corner   IN edge  Stage  Output  Input  Delay,      Delay,        Ramp,       Ramp,
                                        model (ps)  ngspice (ps)  model (ps)  ngspice (ps)
=======  =======  =====  ======  =====  ==========  ============  ==========  ============
tt       rise     1      fall    fast   63.7        62.7          85.2        79.3
tt       rise     2      rise    fast   58.6        59.2          88.2        92.1
tt       rise     3      fall    fast   61.2        57.8          85.2        79.0
tt       rise     4      rise    fast   51.6        56.1          74.2        80.7
tt       rise     all                   235.1       235.8
tt       fall     1      rise    fast   61.1        60.6          88.2        83.4
tt       fall     2      fall    fast   61.2        58.8          85.2        83.1
tt       fall     3      rise    fast   58.6        56.4          88.2        83.9
tt       fall     4      fall    fast   56.3        59.5          75.3        76.9
tt       fall     all                   237.3       235.3
ss_cold  rise     1      fall    fast   89.2        86.1          115.2       108.0
ss_cold  rise     2      rise    fast   87.1        93.1          110.7       117.7
ss_cold  rise     3      fall    fast   92.3        89.0          115.2       105.7
ss_cold  rise     4      rise    fast   82.8        88.4          102.0       114.4
ss_cold  rise     all                   351.4       356.7
ss_cold  fall     1      rise    fast   83.1        81.1          110.7       101.9
ss_cold  fall     2      fall    fast   92.3        90.4          115.2       112.1
ss_cold  fall     3      rise    fast   87.1        87.5          110.7       106.0
ss_cold  fall     4      fall    fast   90.0        93.1          110.6       112.7
ss_cold  fall     all                   352.4       352.1
ff_hot   rise     1      fall    fast   52.7        51.5          77.1        76.8
ff_hot   rise     2      rise    fast   43.6        42.7          71.4        76.8
ff_hot   rise     3      fall    fast   48.7        42.8          77.1        69.1
ff_hot   rise     4      rise    slow   36.1        39.4          58.8        61.6
ff_hot   rise     all                   181.1       176.4
ff_hot   fall     1      rise    slow   45.9        47.2          75.3        73.5
ff_hot   fall     2      fall    fast   49.2        43.0          77.1        71.9
ff_hot   fall     3      rise    fast   43.6        40.5          71.4        70.3
ff_hot   fall     4      fall    fast   41.0        42.9          61.6        61.3
ff_hot   fall     all                   179.7       173.6
=======  =======  =====  ======  =====  ==========  ============  ==========  ============

Stage delays agree within 15 %, chain delays within 4 % and output ramps
within 12 %.

2.5 Budgets
-----------

The budgets of the chosen chain and of the provisional four-stage chain
(0.5/1.0, 1.8/3.6, 6/12 and 21/42 um) are compared with ngspice in the
following table, produced by ``make sizing``. The energy is drawn from VDD
over one pulse less the load's CL VDD^2 of 0.871 pJ. The idle current is the
supply current plus the gate current of the first stage, in the worse input
state, which is IN low for both chains. The target fails when the chosen
chain exceeds a budget in ngspice.

===========================  =======  =======  ============  ============  ======
Figure                       Chosen,  Chosen,  Provisional,  Provisional,  Budget
                             model    ngspice  model         ngspice
===========================  =======  =======  ============  ============  ======
Energy, tt, 1.32 V (pJ)      0.569    0.566    0.391         0.401         0.57
Idle, ff, 85 C, 1.32 V (nA)  287.43   287.27   194.63        194.63        290
Idle, tt, 27 C, 1.32 V (nA)  5.96     5.96     4.06          4.06          8
===========================  =======  =======  ============  ============  ======

The same runs give the slower edge at ss_cold (-40 C, 1.08 V) in ngspice. The
chosen chain has a delay of 357 ps and an OUT edge of 101 ps, against 348 ps
and 135 ps for the provisional chain, so the stretch edge row (100 ps) is
missed by about 1 ps on the schematic with an ideal input.

2.6 Slower input edge
---------------------

The thesis observes that a slower input edge lengthens the delay of its
delay cell (chapter V, Figure 5.7, 269 ps at a 0.5 ns input ramp against
302 ps at 1.5 ns). The same holds for this kit's devices. A unit inverter
driving a fan-out of 4 (an inverter of 4 unit widths) at tt was run with
input ramps of 0.5 and 1.5 ns, as listed in the following table, produced by
``make sizing`` and by ``make slow-edge``.

======  ==========  ==========  ============  ==========  ============
Output  Input ramp  Delay,      Delay,        Ramp,       Ramp,
        (ps)        model (ps)  ngspice (ps)  model (ps)  ngspice (ps)
======  ==========  ==========  ============  ==========  ============
fall    500         145         147           132         175
fall    1500        349         257           155         376
rise    500         129         134           139         181
rise    1500        300         210           162         381
======  ==========  ==========  ============  ==========  ============

The delay grows by 110 ps (fall) and 76 ps (rise) in ngspice, and by 204 ps
and 171 ps in the model. A 1.5 ns ramp is far beyond the 400 ps of the fit,
and there the model overstates the delay by up to 43 % and understates the
output ramp by more than half, because it neglects the opposing device,
which conducts through most of a slow input. At 0.5 ns it agrees within 4 %
in delay.

The chosen chain was run at tt with the same ramps, as listed in the
following table (``make sizing``). Stage 1 then runs in the slow-input
branch. The chain delay grows with the input ramp, while the OUT edge stays
at 67 to 73 ps, which is the slope sharpening of equation 5-4.

==========  =======  =======  ==========  ============  ==========  ============
Input ramp  IN edge  Stage 1  Delay,      Delay,        OUT edge,   OUT edge,
(ps)                 input    model (ps)  ngspice (ps)  model (ps)  ngspice (ps)
==========  =======  =======  ==========  ============  ==========  ============
100         rise     fast     235         236           71          72
100         fall     fast     237         235           70          67
500         rise     slow     325         334           71          72
500         fall     slow     316         323           70          67
1500        rise     slow     534         485           71          73
1500        fall     slow     492         440           70          67
==========  =======  =======  ==========  ============  ==========  ============

2.7 Limitations
---------------

The figures are nominal and on the schematic, with an ideal input ramp of
100 ps and no wiring. The shifter's output ramp has not been measured yet,
and section 2.6 shows how a slower one adds delay without changing the OUT
edge. The chosen chain leaves 2.7 nA of the idle budget and 0.004 pJ of the
energy budget, so extracted wiring will take the chain's own energy past
0.57 pJ, and the block limits (400 nA and 2 pJ) then carry the margin. The
next narrower chain with a final stage of 30/60 um has a model edge of
104.5 ps. The picker judges delay and edge at ss_cold only, and outside
section 2.6 the model has not been checked beyond the fitted input ramps of
25 to 400 ps.

3 Block on the schematic
========================

The block ``wake_drv`` holds the first-cut shifter of section 1 and the
four-stage chain of section 2 (0.5/1, 2/4, 8/16 and 32/64 um). Every locked
row was judged on its schematic netlist by ``signoff run
signoff/wake_drv.toml`` (448 bench runs, 46 s on eight cores). The worst
figure of each row is listed in the following table.

=================  ============  ==========  ====================================  ======
Row                Worst         Limit       Where (VDDH, VDDL)                    Met
=================  ============  ==========  ====================================  ======
conversion         1             1 min       all 90 points                         yes
conversion_mc      1             1 min       all 320 samples                       yes
idle               6.10 nA       20 nA       tt, 1.32 V, 1.2 V                     yes
idle_hot           291.5 nA      400 nA      ff_hot, 1.32 V, 1.2 V                 yes
delay              1.095 ns      3 ns        ss_cold, 1.32 V, 0.7 V                yes
width              464.2 ps      300 ps      ss_hot, 1.08 V, 1.2 V                 no
width_mc           662.3 ps      300 ps      ss_cold, 1.32 V, 0.7 V, sample 26     no
energy             1.480 pJ      2 pJ        tt, 1.32 V, 1.2 V                     yes
delay_agree        0.0005 ps     2 ps        sf_cold, 1.08 V, 1.2 V                yes
width_agree        0.0009 ps     2 ps        ff, 1.32 V, 0.7 V                     yes
conversion_low     0             1 min       tt_cold, 1.08 V, 0.5 V (stretch)      no
edge               110.1 ps      100 ps      ss_hot, 1.08 V, 0.7 V (stretch)       no
=================  ============  ==========  ====================================  ======

The width rows miss because candidate A's rising and falling delays move
apart with the supplies, as architecture section 3.1 expects. 31 of the 90
nominal points and 96 of the 320 mismatch samples lie above 300 ps. These
rows stay in ``signoff/pending`` until the candidate comparison is made.

4 Shifter candidates
====================

Candidate B (``wake_lsb``, ``xschem/wake_lsb.sch``) is the set/reset shifter
of the architecture ("witrail and the gated wake driver: architecture",
section 3.1). ``wake_lsbd`` is the same cell with a matched delay in its set
path. Both keep the ports and port order of ``wake_ls`` (IN OUT VDDL VDDH
VSS), and OUT is high when IN is high. Study variants b and bd place them in
``wake_drv`` with the chain of section 2 (32/64 um final stage), as variant a
does with candidate A. Every device is one multi-finger instance of the kit's
thin-oxide devices, and neither cell holds an ideal element.

4.1 Circuit
-----------

An inverter in the VDDL domain (MPI, MNI) makes INB from IN. The set half
fires on IN. MNS pulls the diode node DS of the mirror MPS1 and MPS2 low
through MNSC, and MPS2 (mirror gain k = 2) drives OUT up. The reset half is
the same circuit fired by INB (MNR, MNRC, MPR1, MPR2) and drives QB up. Each
half cuts itself. MNSC has its gate on QB and opens the diode branch once the
latch has set, and MPSR then pulls DS to VDDH, so MPS2 is off before the next
reset arrives. MNRC and MPRR do the same with OUT for the reset half. No
static current flows in either input state.

The latch holds OUT and QB. Its strong OUT pull-down (MNLQ in series with
MNQD) is enabled only while INB is high, and its QB pull-down (MNLB in series
with MNBD) only while IN is high. A set therefore meets only the weak MNLW
(0.15/2.0 um) once INB has fallen, and a reset meets no opposing device at
all, so both edges are a mirror charging a latch node. Note that the falling
edge of OUT has one more step than the rising edge, because QB rises first and
MNLQ then pulls OUT down.

With VDDL off, IN and INB are both low, so both enables are off and only MNLW
can pull a latch node down. QB is pulled up by leakage, and MNLW then holds
OUT low. This is how the latch is skewed to power up reset. The skew comes
from the enables rather than from device ratios.

``wake_lsbd`` adds a transmission gate in the VDDL domain (MPT, MNT) between
IN and the gate of MNS, the matched delay of architecture section 3.1 and
finding R9 of the design review. It delays the set half as the INB inverter
delays the reset half. The QB pull-down enable MNBD keeps its gate on IN.

4.2 Device sizes
----------------

The devices of ``wake_lsb`` are listed in the following table. The pull-down
of candidate B is the pair of half inputs MNS and MNR, and the halved fault
case halves both.

======  ====  ==========================  ======  ======  ==  ==================
Device  Kind  Function                    w (um)  l (um)  ng  Drain, gate, source
======  ====  ==========================  ======  ======  ==  ==================
MPI     pmos  input inverter              3.0     0.13    2   INB, IN, VDDL
MNI     nmos  input inverter              1.5     0.13    1   INB, IN, VSS
MNS     nmos  set input (pull-down)       2.0     0.13    2   XS, IN, VSS
MNSC    nmos  set cut                     1.0     0.13    1   DS, QB, XS
MPS1    pmos  set mirror diode            0.3     0.13    1   DS, DS, VDDH
MPS2    pmos  set mirror output           0.6     0.13    1   OUT, DS, VDDH
MPSR    pmos  set diode restore           0.3     0.13    1   DS, QB, VDDH
MNR     nmos  reset input (pull-down)     2.0     0.13    2   XR, INB, VSS
MNRC    nmos  reset cut                   1.0     0.13    1   DR, OUT, XR
MPR1    pmos  reset mirror diode          0.3     0.13    1   DR, DR, VDDH
MPR2    pmos  reset mirror output         0.6     0.13    1   QB, DR, VDDH
MPRR    pmos  reset diode restore         0.3     0.13    1   DR, OUT, VDDH
MPLQ    pmos  latch, OUT pull-up          0.3     0.13    1   OUT, QB, VDDH
MNLQ    nmos  latch, OUT pull-down        1.5     0.13    1   OUT, QB, YQ
MNQD    nmos  OUT pull-down enable        2.0     0.25    2   YQ, INB, VSS
MNLW    nmos  weak OUT pull-down          0.15    2.0     1   OUT, QB, VSS
MPLB    pmos  latch, QB pull-up           0.6     0.13    1   QB, OUT, VDDH
MNLB    nmos  latch, QB pull-down         0.5     0.13    1   QB, OUT, YB
MNBD    nmos  QB pull-down enable         0.3     0.13    1   YB, IN, VSS
======  ====  ==========================  ======  ======  ==  ==================

``wake_lsbd`` holds the same devices, except that the gate of MNS is on IND,
and adds the two devices in the following table.

======  ====  ==========================  ======  ======  ==  ==================
Device  Kind  Function                    w (um)  l (um)  ng  Drain, gate, source
======  ====  ==========================  ======  ======  ==  ==================
MPT     pmos  set-path transmission gate  3.0     0.13    2   IND, VSS, IN
MNT     nmos  set-path transmission gate  3.0     0.13    2   IND, VDDL, IN
======  ====  ==========================  ======  ======  ==  ==================

The bulk of MPI and MPT is VDDL, that of every other PMOS is VDDH, and that
of every NMOS is VSS.

4.3 Comparison
--------------

``make compare`` runs ``benches/study/compare.py``, which simulates the
schematic netlists of variants a, b and bd with the project's pulse and idle
benches through ``signoff sim signoff/study.toml``. Each candidate is run on
the pulse bench at all 15 corners, VDDH 1.08 and 1.32 V and VDDL 0.7, 0.95
and 1.2 V, on the idle bench at all 15 corners, VDDH 1.08 and 1.32 V and VDDL
0.7 and 1.2 V, and on the pulse bench at ss_cold, VDDH 1.08 and 1.32 V and
VDDL 0.7 V with mismatch seeds 1 to 40, the seeds of the conversion_mc and
width_mc rows. The script prints every ``signoff sim`` command that it runs,
and the whole target took 5 min 8 s on four cores. It stops with an error
when a run ends with a status other than 0 or 1, when a ``values.csv`` is
missing or garbled, when a point or seed lacks a figure, or when a trip-point
run fails.

The conversion and width error are listed in the following table
(``make compare``). The width error over seeds is the worst of the 80 seeded
runs.

============  ==========  ================================  ====================  ==================================
Candidate     Converted   Width error, nominal (ps)         Width error, ss_cold  Width error, seeds (ps)
                                                            nominal (ps)
============  ==========  ================================  ====================  ==================================
A             90 of 90    464.2 at ss_hot, 1.08/1.2 V       384.5 at 1.08/1.2 V   662.3 at 1.32/0.7 V, seed 26
B             90 of 90    167.5 at fs_cold, 1.32/0.7 V      84.2 at 1.32/0.7 V    176.2 at 1.32/0.7 V, seed 37
B with delay  90 of 90    77.5 at fs_cold, 1.32/0.7 V       65.9 at 1.08/0.7 V    217.1 at 1.08/0.7 V, seed 31
============  ==========  ================================  ====================  ==================================

Every candidate converts at every nominal point and on every seed, so there
is no failing conversion point and the table gives the count. Candidate
A misses the width row by its nominal figure and the width_mc row by its
seeds, as in section 3. Both B variants meet both rows and the 230 ps budget
of architecture section 3.1 for the nominal width error at ss_cold.

The matched delay brings the nominal width error down from 167.5 to 77.5 ps,
but the worst seed rises from 176.2 to 217.1 ps, at the same ss_cold point
where the nominal width error of that variant is 65.9 ps. The comparison
reports the worst seed only, so it does not show whether the transmission
gate widens the spread of the seeds or moves its centre.

Delay, energy and idle current are listed in the following table
(``make compare``). The delay is the worst over the 30 points at VDDL 0.7 V,
the energy the worst at tt and VDDH 1.32 V over VDDL 0.7 and 1.2 V, and the
idle current the worst of the four supply points at tt and at ff_hot.

============  =========================  ===================  ========  ===========
Candidate     Delay (ns)                 Energy, tt, 1.32 V   Idle, tt  Idle, ff_hot
                                         (pJ)                 (nA)      (nA)
============  =========================  ===================  ========  ===========
A             1.095 at ss_cold 1.32/0.7  1.480 at VDDL 1.2    6.10      291.5
B             0.935 at ss_cold 1.08/0.7  1.584 at VDDL 0.7    7.32      316.0
B with delay  0.988 at ss_cold 1.08/0.7  1.583 at VDDL 0.7    7.42      316.6
============  =========================  ===================  ========  ===========

Every figure meets its row. The idle currents are the whole block's and lie
at VDDH 1.32 V and VDDL 1.2 V. Less the chain alone (287.27 nA at ff_hot,
section 2.5, ``make sizing``), candidate B's shifter and input inverter draw
about 29 nA at ff_hot, within the 30 nA that architecture section 3.2 budgets
for both. Their energy is about 0.15 pJ per pulse (1.584 pJ less the load's
0.871 pJ and the chain's own 0.566 pJ of section 2.5), which exceeds the
0.12 pJ budgeted for the two by about 0.03 pJ, while the block stays within
2 pJ.

4.4 Trip-point ratio
--------------------

``benches/ls_ratio.py`` measures r inside the whole ``wake_drv`` netlist, at
the corner and seed of a pulse run that ``signoff sim`` made. It takes the
deck's model sections, seed, temperature and supplies up to its
``.include cells.spice``, and the cells that the run simulated. The probed
devices keep their place in the netlist, so every seed draws the same
mismatch as the pulse run. A 0 V source in the drain of each probed device
measures its current, and sources hold the probe's nodes. r is the driving
current over the opposing current, both with OUT held at VDDH/2, at VDDH
1.32 V and VDDL 0.7 V.

* Candidate A: IN is low, so INB and the gate of MN2 are at VDDL. DIO is held
  at 0 V. r is the current of MN2 over that of MP2, as in section 1.5.
* Candidate B: IN is at VDDL and QB is held at VDDH, as at the start of a set.
  r is the current that MPS2 delivers over the current of MNLQ and MNLW. The
  opposing device is the NMOS MNLW, because the halves of candidate B pull
  their latch nodes up, and the reset half has no opposing device.

The ratios are listed in the following table (``make compare``), for the
nominal seed and as the range over seeds 1 to 40. For candidate A the
nominal figures equal those of section 1.5, which ``make ls-sizing`` measures
on the two devices alone, to the second decimal.

============  =======  ==========  =============  ==========  ===============
Candidate     Corner   r, nominal  r, seeds       r, halved   r, halved, seeds
============  =======  ==========  =============  ==========  ===============
A             ss_cold  1.74        1.44 to 2.13   0.74        0.57 to 0.98
A             ss       2.79        2.36 to 3.32   1.20        0.95 to 1.53
A             ss_hot   3.84        3.30 to 4.47   1.68        1.36 to 2.08
A             sf_cold  1.99        1.67 to 2.39   0.88        0.69 to 1.13
B             ss_cold  4.87        3.90 to 6.03   2.51        1.83 to 3.43
B             ss       7.14        6.02 to 8.35   3.95        3.03 to 5.20
B             ss_hot   9.33        8.24 to 10.50  5.67        4.54 to 7.21
B             sf_cold  5.89        4.78 to 7.40   3.09        2.30 to 4.29
B with delay  ss_cold  4.87        4.10 to 5.58   2.51        1.90 to 3.13
B with delay  ss       7.14        6.32 to 7.87   3.95        3.15 to 4.74
B with delay  ss_hot   9.33        8.59 to 10.13  5.67        4.71 to 6.58
B with delay  sf_cold  5.89        5.01 to 6.73   3.09        2.38 to 3.83
============  =======  ==========  =============  ==========  ===============

The worst r over corners and seeds is 1.44 for candidate A (ss_cold, seed 15)
and 3.90 for candidate B (ss_cold, seed 26), both above the floor of 1.25.
For candidate B the floor does not set the pull-down width. The width_mc row
does, as the halved pull-down of section 4.5 shows.

4.5 Halved pull-down
--------------------

The same command runs each candidate with its pull-down halved (MN2 for
candidate A, MNS and MNR for candidate B), keeping the finger count, at
ss_cold, ss, ss_hot and sf_cold with VDDH 1.08 and 1.32 V and VDDL 0.7 V,
and at ss_cold with seeds 1 to 40. The results are listed in the following
table (``make compare``).

============  ===============================  =================================
Candidate     Conversion, halved, nominal      Width error, halved, seeds (ps)
============  ===============================  =================================
A             fails at ss_cold, 1.08 and       none, not every run converts
              1.32 V; converts at ss, ss_hot
              and sf_cold
B             converts at every point          694.6 at 1.32/0.7 V, seed 15
B with delay  converts at every point          783.8 at 1.32/0.7 V, seed 1
============  ===============================  =================================

With candidate A the halved pull-down fails conversion at ss_cold, which is
the failing point that the fault of finding R1 needs. With candidate B it
does not fail conversion at any ss point, because r stays at 1.83 or more,
and the design is not weakened to make it fail. The halved pull-down does
miss the width_mc row by a wide margin, so the full width is what that row
needs.

4.6 VDDL off and power-up
-------------------------

``make ls-power`` runs the check of section 1.7 on candidate B: VDDH is
swept from 1.32 V down to 0.12 V with VDDL at 0 V and IN low, once from OUT
low and once from OUT high, and the largest OUT/VDDH is reported in the
following table. The load on OUT is the inverter of section 1.3.

=======  ================  ================
Corner   From OUT low      From OUT high
=======  ================  ================
tt       0.004             0.004
ss_cold  0.002             0.002
ff_hot   0.018             0.018
=======  ================  ================

Candidate B meets the requirement of architecture section 3.4 at the three
corners from both starting states, where candidate A holds OUT at 1.000 VDDH
from OUT high (section 1.7).

``make ls-ramp`` ramps VDDH from 0 V to 1.32 V over 10 ns, 1 us and 100 us
with VDDL at 0 V and IN low, for candidates A and B. It reports the largest
OUT/VDDH once VDDH has passed 0.66 V, and OUT/VDDH at the end of a run that
holds VDDH at 1.32 V for as long again, in the following table. The target
exits with an error, because both candidates exceed 0.1 VDDH on some ramp.

=======  ======  ===============  ===============  ===============  ===============
Corner   Ramp    A, largest       A, at the end    B, largest       B, at the end
=======  ======  ===============  ===============  ===============  ===============
tt       10 ns   0.521            0.521            0.541            0.003
tt       1 us    0.520            0.501            0.003            0.000
tt       100 us  0.424            0.337            0.000            0.000
ss_cold  10 ns   0.513            0.513            0.563            0.000
ss_cold  1 us    0.518            0.518            0.473            0.000
ss_cold  100 us  0.520            0.515            0.000            0.000
ff_hot   10 ns   0.524            0.516            0.548            0.003
ff_hot   1 us    0.483            0.365            0.003            0.001
ff_hot   100 us  0.186            0.180            0.001            0.001
=======  ======  ===============  ===============  ===============  ===============

Candidate B always ends with OUT low. On the 10 ns ramps, and on the 1 us
ramp at ss_cold, its nodes still sit near half of VDDH from capacitive
sharing when VDDH passes 0.66 V, and OUT falls only once the devices turn on.
Candidate A ends between 0.18 and 0.52 VDDH on every ramp.

4.7 Recommendation
------------------

Candidate B without the matched delay is recommended. Its worst width error
over the nominal points and the 40 seeds is the least of the three (176.2 ps,
against 217.1 ps with the delay and 662.3 ps for candidate A), it meets every
other row on the schematic, and it holds OUT low with VDDL off from both
starting states. Against the variant with the delay it also has two devices
fewer and loads IN with no transmission gate. ``benches/study/compare.py``
makes the same choice, because B meets every row, the 230 ps budget and the
r floor with the least worst width error.

The recommended cell departs from the architecture's description in its
details. Section 3.1 describes two self-cutting halves and a small latch
skewed to power up reset. In ``wake_lsb`` the skew comes from the latch
enables MNQD and MNBD, whose gates are on INB and IN in the VDDL domain, and
from the weak pull-down MNLW, and each half has a restore device (MPSR, MPRR)
besides its cut. These devices are not in the architecture, and their review
before the cell was kept is recorded in the design review record, section 3.

The following points stay open.

* The halved pull-down does not fail conversion at ss with candidate B, so
  the fault of finding R1 cannot be caught by the conversion row. Under that
  finding the entry stays and is listed as a miss, with r of 3.90 or more at
  every ss point.
* The shifter's energy exceeds its budget by about 0.03 pJ (section 4.3).
* On VDDH ramps of 10 ns, and of 1 us at ss_cold, OUT passes through half of
  VDDH before it settles low (section 4.6).
* Every figure is on the schematic. The seeds cover ss_cold only, and the
  40-seed power-state run of architecture section 3.4 has not been made.

5 Driver trade-off and baseline
===============================

The final stage of ``wake_chain`` was swept over four widths with candidate
A's shifter, and a cross-coupled baseline shifter ``wake_lsx`` was run next
to candidate A with the chain of section 2. Each point is a study variant
under ``xschem/study`` and is simulated on its schematic netlist by
``signoff sim signoff/study.toml`` with the project's pulse and idle benches.
``benches/study/tradeoff.py`` starts the runs, reads each ``values.csv``
back and prints the tables below. ``make tradeoff`` runs the sweep into
``build/study/tradeoff`` and ``make baseline`` runs the comparison into
``build/study/baseline``. Every run has the form
``signoff sim signoff/study.toml BENCH -D variant=NAME --corner CORNERS
--at vdd=VDDH --at vddl=VDDL --samples 0 -j 4 --out FOLDER``, with the
points listed in the following table.

=============  =====  ===========  ==========  ==========  ==========================
Target         Bench  Corners      VDDH (V)    VDDL (V)    Figures taken
=============  =====  ===========  ==========  ==========  ==========================
make tradeoff  idle   ff_hot, tt   1.32        0.7, 1.2    idle current
make tradeoff  pulse  tt           1.32        0.7, 1.2    energy
make tradeoff  pulse  all 15       1.08, 1.32  0.7         edge, delay
make baseline  pulse  all 15       1.08, 1.32  0.7         conversion, delay, width
                                                           error, energy
make baseline  idle   all 15       1.08, 1.32  0.7         idle current
=============  =====  ===========  ==========  ==========  ==========================

``signoff sim`` exits with status 1 when a row is missed at the points it was
given, which is a result in this study, so the script judges each run by the
figures that it left. It stops with an error when a run ends with any other
status, when ``values.csv`` is missing or garbled, when two rows give one
figure two values, when a point lacks converted or energy, or when a
converted point lacks delay, width error, edge or an agreement figure.

5.1 Sweep variants
------------------

Every variant keeps the 0.5/1.0 um first stage and grows the stages between
in equal ratios up to the final stage, as the picker of section 2.3 does
(``witrail.sizing.tapered_chain``). Each device is one multi-finger instance
with fingers of at most 2 um on the 0.01 um grid. Variant d64 is the chain
of section 2. The stages are listed in the following table as Wn/Wp in um
with the finger counts in parentheses.

=======  =====  ================  =================  ==================
Variant  Taper  Stage 2           Stage 3            Stage 4
=======  =====  ================  =================  ==================
d40      3.42   1.71/3.42 (1/2)   5.85/11.7 (3/6)    20/40 (10/20)
d48      3.64   1.82/3.64 (1/2)   6.6/13.23 (4/7)    24/48 (12/24)
d56      3.83   1.91/3.82 (1/2)   7.32/14.64 (4/8)   28/56 (14/28)
d64      4.00   2/4 (1/2)         8/16 (4/8)         32/64 (16/32)
=======  =====  ================  =================  ==================

5.2 Sweep results
-----------------

The figures of each final stage are listed in the following table, produced
by ``make tradeoff``. The idle current is the idle bench's current_na in the
worse input state, worst over VDDL 0.7 and 1.2 V at VDDH 1.32 V, and counts
the shifter and the input inverter. The energy is the pulse bench's at tt
and VDDH 1.32 V, worst over the same VDDL points. The worst VDDL is 1.2 V for
both figures at every point. Edge (10 to 90 %, slower edge) and delay are
taken at ss_cold, VDDH 1.08 V and VDDL 0.7 V.

=======  ===========  ===========  =======  ==========  ============  =============
Variant  Final Wn/Wp  Idle ff_hot  Idle tt  Energy tt   Edge ss_cold  Delay ss_cold
         (um)         (nA)         (nA)     (pJ)        (ps)          (ns)
=======  ===========  ===========  =======  ==========  ============  =============
d40      20/40        190.0        4.01     1.293       140.9         1.044
d48      24/48        223.5        4.70     1.355       123.4         1.045
d56      28/56        257.5        5.40     1.415       110.6         1.048
d64      32/64        291.5        6.10     1.480       101.2         1.052
=======  ===========  ===========  =======  ==========  ============  =============

Each 8 um of final PMOS adds about 34 nA of idle current at ff_hot and
0.06 pJ of energy. The delay changes by only 8 ps over the sweep, because
most of it comes from the shifter. The edge shortens from 140.9 to 101.2 ps.

The benches measure the whole block, so the chain's own share cannot be read
from them directly. The script bounds it from above by charging the whole
idle current to the chain, and the whole energy less the load's CL VDD^2
(0.871 pJ at 1.32 V). A final stage is kept when this bound leaves at least
10 % of each chain budget of architecture section 3.2 (290 nA at ff_hot,
8 nA at tt and 0.57 pJ) for the extracted wiring, which adds switched
capacitance on S1 to S3 and OUT that the schematic lacks. The bounds are
listed in the following table (``make tradeoff``).

=======  ===========  ========  =======  ========  =============  =========  =====
Variant  Idle ff_hot  Left of   Idle tt  Left of   Energy less    Left of    Kept
         (nA)         290 nA    (nA)     8 nA      load (pJ)      0.57 pJ
=======  ===========  ========  =======  ========  =============  =========  =====
d40      190.0        34.5 %    4.01     49.8 %    0.421          26.1 %     yes
d48      223.5        22.9 %    4.70     41.3 %    0.484          15.0 %     yes
d56      257.5        11.2 %    5.40     32.5 %    0.544          4.5 %      no
d64      291.5        -0.5 %    6.10     23.8 %    0.609          -6.8 %     no
=======  ===========  ========  =======  ========  =============  =========  =====

Every variant meets the block limits of 400 nA, 20 nA and 2 pJ at these
points on the schematic. The edge stretch row and the delay row over all 15 corners at
VDDL 0.7 V and both VDDH are listed in the following table
(``make tradeoff``). The slowest edge lies at ss_hot, VDDH 1.08 V at every
point, and no swept width meets the 100 ps of the stretch row.

=======  =========================  ==========================
Variant  Edge row, worst (ps)       Delay row, worst (ns)
=======  =========================  ==========================
d40      152.2 at ss_hot 1.08/0.7   1.086 at ss_cold 1.32/0.7
d48      133.3 at ss_hot 1.08/0.7   1.089 at ss_cold 1.32/0.7
d56      119.5 at ss_hot 1.08/0.7   1.092 at ss_cold 1.32/0.7
d64      110.1 at ss_hot 1.08/0.7   1.095 at ss_cold 1.32/0.7
=======  =========================  ==========================

5.3 Recommended final stage
---------------------------

The recommended final stage is 24/48 um (variant d48, 12 NMOS and 24 PMOS
fingers of 2 um, taper 3.64). It is the widest swept stage that keeps a
tenth of every chain budget with the shifter charged to the chain, leaving
15.0 % of the energy budget and 22.9 % of the idle budget, and the block
stays at 223.5 nA and 1.355 pJ against limits of 400 nA and 2 pJ. The wider
stages buy no row. The edge stretch row is missed at every width, so its
best swept figure of 110.1 ps (d64) is still 10 % over, and the delay row
moves by less than 10 ps. At d48 the stretch edge row gets 133.3 ps at
ss_hot, 1.08/0.7, and 123.4 ps at ss_cold, 1.08/0.7, so it stays unmet.

Variant d56 misses the rule only because the bound charges it with the
shifter. The d64 row less the chain-alone ngspice figures of section 2.5
(``make sizing``, 287.27 nA and 0.566 pJ) puts the shifter and the input
inverter at about 4 nA and 0.04 pJ, and without them d56 would keep about
12 % of both budgets. It is not recommended while the shifter is still being
chosen, because a shifter with a larger share would take that margin from
the chain.

5.4 Baseline shifter
--------------------

The baseline ``wake_lsx`` (``xschem/wake_lsx.sch``) is the textbook
cross-coupled level shifter, drawn in thin-oxide devices only. The input
inverter of candidate A makes INB from IN in the VDDL domain. In the VDDH
domain, MN1 (gate IN) pulls OUTB low and MN2 (gate INB) pulls OUT low, and
the cross-coupled loads MP1 (gate OUT) and MP2 (gate OUTB) pull the other
node up, so OUT is high when IN is high and no static current flows in
either state. The ports and their order are those of ``wake_ls`` (IN OUT
VDDL VDDH VSS), and study variant x places it in ``wake_drv`` with the chain
of section 2 (32/64 um final stage), the same driver as variant a.

The device sizes are listed in the following table.

======  ====  ===============  ======  ======  ==  ==================
Device  Kind  Function         w (um)  l (um)  ng  Drain, gate, source
======  ====  ===============  ======  ======  ==  ==================
MPI     pmos  input inverter   1.0     0.13    1   INB, IN, VDDL
MNI     nmos  input inverter   0.5     0.13    1   INB, IN, VSS
MN1     nmos  IN pull-down     2.0     0.13    2   OUTB, IN, VSS
MN2     nmos  INB pull-down    2.0     0.13    2   OUT, INB, VSS
MP1     pmos  load of OUTB     0.3     0.5     1   OUTB, OUT, VDDH
MP2     pmos  load of OUT      0.3     0.5     1   OUT, OUTB, VDDH
======  ====  ===============  ======  ======  ==  ==================

Each pull-down must pull its node through the trip point with its gate at
VDDL while the opposing load still has its gate at 0 V and full VDDH drive.
This is the contest of candidate A's falling edge (MN2 against MP2), so the
baseline uses the same pair on both sides. Section 1.5 (``make ls-sizing``)
gives this pair r = 1.74 at ss_cold, VDDH 1.32 V and VDDL 0.7 V, above the
floor of 1.25 of architecture section 3.1. The long, narrow loads keep r up
at VDDL 0.7 V, at the cost of a slow pull-up.

5.5 Baseline against candidate A
--------------------------------

Both variants were run at all 15 corners, VDDH 1.08 and 1.32 V and
VDDL 0.7 V, as listed in the following table (``make baseline``). Delay is in
ns, width error in ps, energy in pJ and idle current in nA.

=======  ====  ====  =====  =====  ======  ======  ====  =====  =====  ======  ======
Corner   VDDH  a     a      a      a       a       x     x      x      x       x
               conv  delay  width  energy  idle    conv  delay  width  energy  idle
=======  ====  ====  =====  =====  ======  ======  ====  =====  =====  ======  ======
tt_cold  1.08  1     0.809  170.6  0.981   0.66    1     0.796  128.0  0.983   0.66
tt_cold  1.32  1     0.626  42.5   1.476   1.73    1     0.618  30.7   1.485   1.74
tt       1.08  1     0.814  258.4  0.978   3.53    1     0.817  246.2  0.979   3.55
tt       1.32  1     0.620  128.5  1.476   6.02    1     0.602  93.6   1.478   6.05
tt_hot   1.08  1     0.820  312.2  0.978   37.94   1     0.832  314.3  0.979   38.14
tt_hot   1.32  1     0.627  183.5  1.478   48.21   1     0.620  165.7  1.479   48.44
ss_cold  1.08  1     1.052  33.1   0.972   0.19    1     1.161  186.3  0.978   0.19
ss_cold  1.32  1     1.095  289.7  1.464   0.45    1     1.263  524.3  1.477   0.45
ss       1.08  1     1.013  196.8  0.966   0.38    1     0.993  138.0  0.968   0.38
ss       1.32  1     0.770  18.4   1.451   0.92    1     0.798  83.2   1.458   0.92
ss_hot   1.08  1     1.011  304.7  0.964   4.32    1     1.007  280.4  0.966   4.34
ss_hot   1.32  1     0.761  132.4  1.450   5.93    1     0.728  76.0   1.453   5.96
ff_cold  1.08  1     0.654  205.1  0.996   2.91    1     0.657  196.4  0.996   2.92
ff_cold  1.32  1     0.508  112.5  1.499   7.35    1     0.496  87.0   1.501   7.37
ff       1.08  1     0.666  255.0  0.994   27.91   1     0.678  259.5  0.995   27.99
ff       1.32  1     0.518  159.1  1.506   40.52   1     0.515  148.6  1.510   40.63
ff_hot   1.08  1     0.677  290.0  0.998   235.04  1     0.694  301.2  0.998   235.82
ff_hot   1.32  1     0.531  195.0  1.514   290.94  1     0.534  191.9  1.517   291.83
sf_cold  1.08  1     0.850  201.6  0.984   1.04    1     0.811  114.2  0.987   1.04
sf_cold  1.32  1     0.692  83.5   1.478   2.12    1     0.669  44.4   1.489   2.11
sf       1.08  1     0.837  288.9  0.980   8.43    1     0.820  251.2  0.982   8.44
sf       1.32  1     0.661  171.7  1.478   11.58   1     0.618  105.0  1.483   11.60
sf_hot   1.08  1     0.835  336.5  0.981   87.12   1     0.832  320.6  0.982   87.19
sf_hot   1.32  1     0.655  217.9  1.482   106.98  1     0.630  178.6  1.484   107.06
fs_cold  1.08  1     0.782  115.7  0.978   0.87    1     0.786  100.0  0.981   0.88
fs_cold  1.32  1     0.601  21.2   1.475   2.88    1     0.625  60.2   1.476   2.89
fs       1.08  1     0.801  217.3  0.975   3.56    1     0.817  221.6  0.977   3.56
fs       1.32  1     0.593  78.6   1.472   6.18    1     0.590  63.2   1.475   6.23
fs_hot   1.08  1     0.814  282.5  0.975   34.95   1     0.837  297.1  0.977   34.92
fs_hot   1.32  1     0.609  145.9  1.473   42.11   1     0.613  141.4  1.476   42.07
=======  ====  ====  =====  =====  ======  ======  ====  =====  =====  ======  ======

The worst figures over the same 30 points are listed in the following table
(``make baseline``).

===============================  =========================  =========================
Figure                           a                          x
===============================  =========================  =========================
Converted points                 30 of 30                   30 of 30
Delay, worst (ns)                1.095 at ss_cold 1.32/0.7  1.263 at ss_cold 1.32/0.7
Width error, worst (ps)          336.5 at sf_hot 1.08/0.7   524.3 at ss_cold 1.32/0.7
Width error over 300 ps          3 of 30                    4 of 30
Energy at tt, worst (pJ)         1.476 at tt 1.32/0.7       1.478 at tt 1.32/0.7
Idle at tt, worst (nA)           6.02 at tt 1.32/0.7        6.05 at tt 1.32/0.7
Idle at ff_hot, worst (nA)       290.9 at ff_hot 1.32/0.7   291.8 at ff_hot 1.32/0.7
===============================  =========================  =========================

The baseline converts at every point at VDDL 0.7 V. Energy and idle current
differ by less than 0.02 pJ and 1 nA at every point, because the chain
draws nearly all of both. The baseline has the smaller width error at most
points, but at ss_cold and VDDH 1.32 V, where the pull-downs fight the loads
hardest, its falling delay grows to 1.263 ns and its width error to
524.3 ps, against 1.095 ns and 289.7 ps for candidate A. Both miss the
width row at VDDH 1.08 V in the hot corners. The baseline therefore gains
nothing over candidate A on these benches, and its worst width error is the
larger of the two.

5.6 Limitations
---------------

The figures are nominal and on the schematic, without the mismatch seeds
and without extracted wiring. The baseline was run at VDDL 0.7 V only, and
its state with VDDL off (IN and INB both low, so the latch keeps whatever
state it has) was not run. The script's own checks are covered by
``tests/test_tradeoff.py``.

6 VDDL loss
===========

When VDDL is lost while IN is high, IN and INB both fall to 0 V, so MNBD and
MNQD turn off and QB keeps no pull-down. Only MNLW could then pull the
shifter's output down, and at ss_cold QB rose on leakage only to about
0.6 V on some mismatch seeds, where MNLW cannot overcome MPLQ. The latch then
stayed set and OUT of ``wake_drv`` held the LNA on with VDDL at 0 V, which
architecture section 3.4 forbids (design review, finding B1). The DC
sweeps of section 4.6 do not show this state. ``wake_lsb`` now carries a
reset in the VDDH domain that holds QB high while VDDL is absent.

6.1 Circuit
-----------

The detector node LOST is pulled down by MNVS, whose gate is VDDL, and is
pulled up only by leakage: the off-state current of MPVP, whose gate is tied
to VDDH, and the gate current of MNVG, an NMOS with its gate on VDDH and its
source and drain on LOST. While VDDL is in its working range MNVS holds LOST
at VSS, and only that leakage flows. Without VDDL, LOST rises, the inverter
MPVI and MNVI pulls LOSTB low, and MPQV holds QB at VDDH. MPLQ then turns
off, MNLW pulls the shifter's output low, and the latch stays reset. When
VDDL returns, MNVS pulls LOST low again and MPQV turns off before the first
pulse.

Each pull-up covers the corners where the other is weak. In trial runs of
the detector, MPVP alone did not lift LOST at fs_cold, where the NMOS leaks
more than the PMOS, and was slowest at ss_cold. MNVG alone did not lift it
at tt and ff_hot, where junction and subthreshold leakage exceed its gate
current. The reset time at the cold corners therefore rests on the kit's
model of gate current in the thin-oxide NMOS.

The added devices are listed in the following table. The bulk of every
PMOS is VDDH and that of every NMOS is VSS. No device of section 4.2
changes.

======  ====  ==========================  ======  ======  ==  ==================
Device  Kind  Function                    w (um)  l (um)  ng  Drain, gate, source
======  ====  ==========================  ======  ======  ==  ==================
MNVS    nmos  VDDL sense                  0.15    0.13    1   LOST, VDDL, VSS
MPVP    pmos  LOST pull-up, off leakage   2.0     0.13    2   LOST, VDDH, VDDH
MNVG    nmos  LOST pull-up, gate current  0.5     1.0     1   LOST, VDDH, LOST
MPVI    pmos  LOST inverter               0.15    1.0     1   LOSTB, LOST, VDDH
MNVI    nmos  LOST inverter               0.3     0.13    1   LOSTB, LOST, VSS
MPQV    pmos  QB reset on VDDL loss       0.3     0.13    1   QB, LOSTB, VDDH
======  ====  ==========================  ======  ======  ==  ==================

6.2 Testbench
-------------

``make vddl-loss`` runs ``benches/vddl_loss.py`` on the schematic netlist of
the kept block (``wake_lsb`` ahead of the 24/48 um chain; it ran on study
variant b48, then the kept cell, for the figures of this section, and on q2
for section 13.12) with 500 fF on OUT,
one ngspice thread and one run folder per run under ``build/vddl_loss/runs``.
VDDH is held at 1.08 or 1.32 V. VDDL starts at 0.7 V and falls linearly to
0 V between 20 and 120 ns, and IN follows VDDL from 5 ns on, so the latch
is set when VDDL starts to fall. The release time runs from the start of
the VDDL fall to the last time OUT falls through 0.1 VDDH, and the reset
time to the moment LOSTB falls through VDDH/2. A run passes when OUT exceeds
0.9 VDDH as VDDL starts to fall, releases within 2.5 ms and is below
0.1 VDDH at 5 ms, and when LOSTB falls. The seeds are those of the mismatch
rows (1 to 40, the kit's mismatch sections at ss_cold).

The latch nodes and LOST move on currents of fA to pA at ss_cold, below
ngspice's default absolute tolerances. The transient therefore runs with
Gear integration, abstol 1e-16 A, chgtol 1e-17 C, reltol 1e-4 and a largest
step of 1 us, with which the reset time no longer moves with the
tolerances. With the defaults some runs stopped on a time step too small.
The script exits with an error when ngspice fails or stops, when an output
is missing or garbled, when a required measurement is missing, or when a
run misses a limit.

6.3 Release after VDDL loss
---------------------------

The nominal times are listed in the following table (``make vddl-loss``).
At every nominal point OUT released before LOSTB reached VDDH/2, so the
latch released mostly on its own leakage. The reset bounds the time on the
seeds where the latch would otherwise hold.

=======  ========  ==========  ============
Corner   VDDH (V)  Reset (ms)  Release (ms)
=======  ========  ==========  ============
tt       1.08      0.0491      0.0166
tt       1.32      0.0300      0.0202
ss_cold  1.08      1.5733      0.0235
ss_cold  1.32      0.5626      0.0809
sf_cold  1.08      0.3783      0.1121
sf_cold  1.32      0.1916      0.1444
fs_cold  1.08      0.1463      0.0402
fs_cold  1.32      0.0533      0.0485
ff_hot   1.08      0.0008      0.0006
ff_hot   1.32      0.0007      0.0006
=======  ========  ==========  ============

The 80 runs over seeds 1 to 40 at ss_cold are summarised in the following
table (``make vddl-loss``). Every run released and ended with OUT below
0.1 mV.

========  ========  ===============  ==================  ================
VDDH (V)  Released  Median release   Latest release      Latest reset
                    (ms)             (ms)                (ms)
========  ========  ===============  ==================  ================
1.08      40 of 40  0.0281           1.6695, seed 36     1.9220, seed 27
1.32      40 of 40  0.0931           0.5933, seed 36     0.6881, seed 27
========  ========  ===============  ==================  ================

OUT of ``wake_drv`` therefore falls below 0.1 VDDH within the script's
limit of 2.5 ms after the start of a VDDL loss at every corner and seed run,
and the latest run took 1.67 ms. The slowest case is ss_cold at VDDH 1.08 V,
where both the gate current of MNVG and the leakage of MPVP are least. A
faster reset would need a pull-up on LOST that conducts while VDDL is
present, which is static current.

6.4 Reset threshold
-------------------

The same command sweeps VDDL from 0.7 V down to 0 V in DC with IN low and
reports the VDDL at which LOSTB falls through VDDH/2, as listed in the
following table. The reset stays off down to 0.12 to 0.25 V, well below the
0.5 V of the stretch row conversion_low, which the script takes as its
limit.

=======  =============  =============
Corner   VDDH 1.08 V    VDDH 1.32 V
         (V)            (V)
=======  =============  =============
tt       0.123          0.138
ss_cold  0.222          0.253
sf_cold  0.217          0.233
fs_cold  0.134          0.168
ff_hot   0.126          0.132
=======  =============  =============

6.5 VDDL after VDDH
-------------------

The same command ramps VDDH from 0 V over 10 us with VDDL off and IN low,
ramps VDDL to 0.7 or 1.2 V over 10 ns or 1 us 3 ms later, when LOST has
risen and the reset holds QB, and applies the first 2 ns pulse 20 ns after
VDDL has arrived. The worst figures over the two VDDL levels and ramps are
listed in the following table (``make vddl-loss``). OUT stays low as VDDL
comes up, and the first pulse converts at every point.

=======  ========  =============  =============  ===============  ============
Corner   VDDH (V)  OUT, VDDH up   OUT, VDDL up   OUT peak, first  OUT after
                   (mV)           (uV)           pulse (V)        (mV)
=======  ========  =============  =============  ===============  ============
tt       1.08      37.595         0.064          1.106            0.000
tt       1.32      38.349         0.073          1.347            0.000
ss_cold  1.08      51.831         0.005          1.113            0.000
ss_cold  1.32      51.677         0.005          1.353            0.000
sf_cold  1.08      75.638         0.009          1.112            0.000
sf_cold  1.32      77.755         0.011          1.351            0.000
ff_hot   1.08      49.716         5.208          1.101            0.005
ff_hot   1.32      48.957         5.125          1.342            0.005
=======  ========  =============  =============  ===============  ============

The largest OUT while VDDH comes up falls during the VDDH ramp, when VDDH
is still low, and stays below 0.1 of the final VDDH.

6.6 Specification rows
----------------------

Every binding row was run on the schematic of variant b48 with
``signoff sim signoff/study.toml pulse idle -D variant=b48 -j 4 --out
build/vddl_loss/b48``, whose pulse bench measures the second of two pulses.
The results are listed in the following table. Every binding row is met,
and the stretch rows conversion_low and edge are missed.

==============  ===================  =========  ==================================
Row             Worst                Limit      Where
==============  ===================  =========  ==================================
conversion      90 of 90 pass        pass       all 15 corners, 1.08 and 1.32 V,
                                                VDDL 0.7, 0.95 and 1.2 V
conversion_mc   320 of 320 pass      pass       seeds 1 to 40, tt and ss_cold
idle            6.557 nA             20 nA      tt, 1.32 V, VDDL 1.2 V
idle_hot        259.73 nA            400 nA     ff_hot, 1.32 V, VDDL 1.2 V
delay           0.927 ns             3 ns       ss_cold, 1.08 V, VDDL 0.7 V
width           174.83 ps            300 ps     fs_cold, 1.32 V, VDDL 0.7 V
width_mc        194.85 ps            300 ps     ss_cold, 1.08 V, VDDL 0.7 V,
                                                seed 37
energy          1.469 pJ             2 pJ       tt, 1.32 V, VDDL 0.7 V
delay_agree     0.005 ps             2 ps       ss, 1.08 V, VDDL 0.7 V
width_agree     0.009 ps             2 ps       ss, 1.08 V, VDDL 0.7 V
conversion_low  12 of 30 fail        pass       stretch, VDDL 0.5 V
edge            133.08 ps, 12 of 30  100 ps     stretch, ss_hot, 1.08 V
                over
==============  ===================  =========  ==================================

6.7 Other figures of candidate B
--------------------------------

The gate of MNVG on VDDH couples LOST up while VDDH rises, so with VDDL off
the reset already holds QB high as VDDH arrives, and the candidate-B figures
of section 4.6 predate the change. ``make ls-ramp`` now gives the largest
OUT/VDDH of ``wake_lsb`` above 0.66 V listed in the following table, with
the load inverter of section 1.3. The 1 us ramp at ss_cold falls from 0.473
to 0.032, while the 10 ns ramps still exceed 0.1 VDDH (finding B2).
``make ls-power`` gives the same figures as section 4.6 (0.004, 0.002 and
0.018 from both starting states).

=======  =====  =====  ======
Corner   10 ns  1 us   100 us
=======  =====  =====  ======
tt       0.590  0.003  0.000
ss_cold  0.598  0.032  0.000
ff_hot   0.411  0.003  0.001
=======  =====  =====  ======

6.8 Limitations
---------------

The figures are on the schematic. The VDDL-loss seeds cover ss_cold only,
and the release bound rests on leakage and on the kit's gate-current model,
so it is to be confirmed on the extracted netlist. The script's own checks
are covered by ``tests/test_vddl_loss.py``.

7 Layout, extraction and sign-off
=================================

The block is laid out whole by ``layout/wake_drv.py``, which takes every
device's size and connections from the schematic netlist and places them with
``witrail.rows``. The NMOS devices stand in one row inside a ptap ring on
VSS that encloses the block. The PMOS devices of the shifter and the driver
share one n-well on VDDH, and the input inverter's PMOS has its own n-well on
VDDL, each well in its ntap ring. Every device is one multi-finger Mos with
its gates, sources and drains strapped. Signal nets run as Metal4 tracks in a
channel between the rows, fed by Metal3 risers from below and Metal5 risers
from above. Labelled inner nets (for example ``2_S3``, the driver's final
input) keep their names in the extracted netlist. The block measures
64.97 by 22.66 um (1472 um2), so the stretch area row of 400 um2 is missed.
This section describes that first layout. It was replaced by the compact
layout of section 11, and its figures are kept for comparison.

7.1 Extraction
--------------

The netlist that sign-off simulates is written by ``make extract`` with
klayout-pex 0.6.12, 2.5D engine, RC mode, and TICER reduction of the nodes
whose time constant is below 0.1 ps. The report build/pex/wake_drv.report
names the tool, its version, the engine and the mode. Without the reduction
the netlist held 1611 resistors and one pulse run took about 40 s, and with
it the netlist holds 496 resistors and 3930 capacitors (105.5 fF of wiring).
``signoff`` accepts it as matching the schematic and holding at least half of
Magic's capacitance.

``make handcheck`` compares the wiring capacitance of ``2_S3`` with a hand
estimate from the kit's layer stack (``libs.tech/parasitics/itf``), taking
each conductor's area and perimeter over the substrate with the line-over-
plane formula of Sakurai and Tamaru. The following table gives the result of
that command on the block as kept.

=========  ===========
Conductor  Hand (fF)
=========  ===========
GatPoly    4.68
Metal1     3.65
Metal2     0.73
Metal3     1.67
Metal4     0.68
Metal5     0.98
All        12.38
=========  ===========

The extracted figure is 13.09 fF, 1.06 times the hand estimate. The command
fails outside 0.67 to 1.5 times, which a factor of 2 in either direction
would break.

7.2 Run time
------------

One extracted pulse run at ss_cold, VDDH 1.32 V and VDDL 0.7 V took 4.1 s of
ngspice on one core, with a 20 ps step (doc/benches.rst, section 3). The
whole run of ``taskset -c 7 signoff sim signoff/wake_drv.toml pulse
--corner ss_cold --at vdd=1.32 --at vddl=0.7 --samples 0 -j 1`` took 7.7 s,
which includes the command's own set-up. In ``bash .ci/run`` on a clean
clone restricted to two cores (``taskset -c 0,1``), the spec check of the
448 runs took 1021 s, or 4.6 core-s a run, the four faults took 540 s, and
the whole CI took 28.7 minutes, within the budget of 48 minutes (design
review R3).

7.3 Floorplan attempt
---------------------

The first floorplan placed the VDDL well at the left and the VDDH well to
its right. On its extracted netlist width_mc missed at 348.25 ps (ss_cold,
VDDH 1.08 V, VDDL 0.7 V, sample 8, 4 of 320 out), while the schematic gave
194.9 ps, and the delay at that point grew from 0.93 to 1.57 ns. The
shifter's weak inner nodes carry most of the added wiring (QB 14.6 fF, LS
15.1 fF, DS 7.7 fF). Placing the VDDH well first puts the shifter's PMOS
devices above its NMOS devices and shortens those nets (DS 6.2 fF, DR
5.7 fF). At the same point over 40 seeds the worst width error fell to
270.77 ps (``signoff sim`` of the width_mc point on both extracted
netlists), and the floorplan was kept.

7.4 Sign-off on the extracted netlist
-------------------------------------

The following table gives the worst figure of every row on the extracted
netlist of the kept floorplan, from ``signoff run signoff/wake_drv.toml``.

=================  ============  ==========  ====================================  ======
Row                Worst         Limit       Where (VDDH, VDDL)                    Met
=================  ============  ==========  ====================================  ======
conversion         1             1 min       all 90 points                         yes
conversion_mc      1             1 min       all 320 samples                       yes
idle               6.55 nA       20 nA       tt, 1.32 V, 1.2 V                     yes
idle_hot           259.7 nA      400 nA      ff_hot, 1.32 V, 1.2 V                 yes
delay              1.548 ns      3 ns        ss_cold, 1.08 V, 0.7 V                yes
width              222.6 ps      300 ps      fs_cold, 1.32 V, 0.7 V                yes
width_mc           270.8 ps      300 ps      ss_cold, 1.08 V, 0.7 V, sample 27     yes
energy             1.738 pJ      2 pJ        tt, 1.32 V, 0.7 V                     yes
delay_agree        0.005 ps      2 ps        ff, 1.32 V, 1.2 V                     yes
width_agree        0.009 ps      2 ps        tt, 1.08 V, 0.7 V                     yes
conversion_low     0             1 min       tt_cold, 1.08 V, 0.5 V (stretch)      no
area               1472 um2      400 um2     bounding box (stretch)                no
edge               194.9 ps      100 ps      ss_hot, 1.08 V, 0.7 V (stretch)       no
=================  ============  ==========  ====================================  ======

The four faults of the specification are caught: the deleted ring by the
ring rule, the opened driver net by LVS, the narrowed contact spacing by the
kit's DRC (Cnt.b) and the halved pull-downs by the conversion row at
ss_cold, VDDH 1.08 V and VDDL 0.7 V. On the schematic the halved pull-downs
still converted (section 4), and the wiring of the layout takes away the
margin that let them.

8 Hand-over views
=================

The block is handed over with an xschem symbol, a LEF abstract, a
behavioural Verilog model and a datasheet, besides the schematic and the
layout. Each view carries the ports of the symbol in the symbol's order
(IN OUT VDDL VDDH VSS), and ``tests/test_views.py`` holds the netlist's
``.subckt`` line, the model's module header and the LEF's pins to it.

8.1 Symbol
----------

``xschem/wake_drv.sym`` is the symbol that a testbench places. It has no
parameter that changes the transistor-level block. Its two parameters,
``rise_ps`` and ``fall_ps``, set the delays of the behavioural model when a
schematic is netlisted for Verilog, and their defaults equal the model's.

8.2 LEF abstract
----------------

``python -m witrail lef`` writes the abstract from the GDS and the symbol,
and ``make lef`` runs it into build/lef. The macro is of class BLOCK, its
size is the bounding box of the layout (34.52 by 11.43 um at commit
f7dfd99; 64.97 by 22.66 um for the first layout), and its origin moves the
lower left corner of that box to the placement point. Each pin is the merged
metal under its label: in the layout of section 13.12, IN is its Metal2
track, OUT the Metal4 plate of the final stage, VDDL the Metal1 rail of its
well, and VDDH and VSS their Metal3 straps. All other metal is obstruction. Via cuts are not written.
The committed copy is lef/wake_drv.lef, and sign-off compares it with the
rebuilt one ([[rebuilt]]) and checks it against the layout (lef). A GDS
without labels, a port without a label and a label with no metal under it
are errors (``tests/test_lef.py``).

8.3 Behavioural model
---------------------

``verilog/wake_drv.v`` follows IN with a rise and a fall delay while VDDL and
VDDH are at 1 and VSS is at 0. Any other supply state, and IN at X or Z,
gives OUT at X, which includes VDDL off, where the block itself holds OUT
low. Each edge takes its delay from its own delayed copy of the input,
because Verilator applies only the first value of a ``#(rise, fall)`` delay.
The defaults come from the measured pulse of the pulse bench on the schematic
at tt, VDDH 1.2 V and VDDL 0.9 V, as listed in the following table
(``signoff sim signoff/wake_drv.toml pulse --corner tt --schematic
--samples 0 --at vdd=1.2 --at vddl=0.9 -j 1``, at commit 673186f with the
shifter q2 of section 13; with the earlier shifter b48 they were 442 and
482 ps).

=========  =======  =====================================================
Parameter  Default  Measured, IN at VDDL/2 to OUT at VDDH/2 (ps)
=========  =======  =====================================================
RISE_PS    442      442.2 (second pulse), 442.9 (first pulse)
FALL_PS    467      467.1 (second pulse), 467.1 (first pulse)
=========  =======  =====================================================

``tests/test_verilog.py`` repeats that run, drives the model through the
bench's own input sequence, which it reads from the deck, and requires the
same OUT transitions in the same directions, each within 20 ps. The
tolerance is less than the 25 ps between the two delays, so swapped delays
fail. ``make verilog-check`` runs the model's own testbench
for both supplies up, VDDL off, VDDH off, VSS high, VDDL lost during a pulse
and IN at X. The delays are the schematic's and leave out the wiring.

8.4 Datasheet
-------------

``benches/datasheet.py`` writes build/datasheet/wake_drv.rst. ``make
wake_drv`` writes its function, ports and operating conditions and the table
of limits, and says that no sign-off run backs figures yet. ``make signoff``
adds the results from build/signoff/wake_drv/report.json and the values of
that run, with the commit and the command that produced them, and two plots
made from the run's waveforms and values (``pulse_tt.png`` and
``corners.png``). A missing or unreadable report fails the target.

9 Power states
==============

The receiver brings up VDDH and VDDL in either order. While VDDL is at 0 V,
IN and INB are both low, and OUT must stay below 0.1 VDDH for every VDDH from
0 to 1.32 V, because OUT high would hold the LNA on ("witrail and the gated
wake driver: architecture", section 3.4). In ``wake_lsb`` the VDDL-loss reset
of section 6 holds QB high in that state, and MNLW then holds the shifter's
output low. The testbench ``benches/power.sp`` ramps VDDH with VDDL off or
already up, brings VDDL up where it is off, and then applies the first pulse.
It runs on the extracted netlist through ``signoff sim signoff/power.toml``,
a configuration that is never signed off, and ``benches/power_states.py``
(``make power-states``) judges its figures.

9.1 Testbench
-------------

The deck parameter vddl_first selects the order. Both orders keep one
timeline, listed in the following table, so the first pulse always starts at
24 us. OUT is loaded by cload (500 fF), and IN is a 2 ns pulse from 0 V to
VDDL with edges of tin, as on the pulse bench.

==============  ===============  ===================  ===================  ======================
Time (us)       VDDH             VDDL, vddl_first 0   VDDL, vddl_first 1   IN
==============  ===============  ===================  ===================  ======================
0 to 10         0 V to vdd       0 V                  vddl                 0 V
10 to 20        vdd              0 V                  vddl                 0 V
20 to 21        vdd              0 V to vddl          vddl                 0 V
21 to 24        vdd              vddl                 vddl                 0 V
24 to 24.01     vdd              vddl                 vddl                 first pulse
==============  ===============  ===================  ===================  ======================

With vddl_first at 0, the deck also sweeps VDDH in DC from 0 V up to vdd with
VDDL and IN at 0 V, each point starting from the one below.

The shifter's inner nodes drift on currents of fA to pA for 24 us before the
first pulse, and that drift sets the delay of its set path. At ngspice's
default tolerances the width error of ss_cold seed 30 (VDDH 1.08 V, VDDL
0.7 V) read 300.5 ps, against 323.7 ps with Gear integration, reltol 1e-4,
abstol 1e-16 A and chgtol 1e-17 C, and 323.7 ps with reltol 1e-5. The
transient therefore runs with the tighter set, as the VDDL-loss runs of
section 6.2 do, and with a largest step of 20 ns. A 2 ns step changed that
width error by 0.03 ps. The DC sweep runs at the default tolerances, because
the tighter set stalls it. The pulse bench has a history of 19 ns only, and
its width error at ss_cold seed 27 (VDDH 1.08 V, VDDL 0.7 V) moved by
0.24 ps between the two sets, in a run of that seed's deck by hand.

One run took 9.9 s of ngspice on one core (ss_cold, VDDH 1.32 V, VDDL 1.2 V,
seed 15, VDDH first), and the whole command of section 9.4 took 78 minutes
on two cores.

9.2 Floor
---------

OUT/VDDH is judged only where VDDH is above 0.2 V. Below that, OUT cannot
exceed 0.2 V, which is at least 0.15 V under the threshold of the kit's
thin-oxide NMOS at every corner run, as listed in the following table, so no
switch gate is turned on. The thresholds come from a DC sweep of one
sg13_lv_nmos of 1.0/0.13 um at VDS 50 mV, taken at 100 nA times W/L.

=======  ===============
Corner   Threshold (V)
=======  ===============
tt       0.452
ss_cold  0.550
ff_hot   0.350
=======  ===============

The floor decides the ff_hot verdict. At ff_hot the latch resolves by
VDDH 0.2 V, and below it OUT reaches 0.52 VDDH (56 mV at VDDH 0.12 V, nominal,
VDDH 1.08 V). Every run therefore also gives the largest OUT in volts over
the whole ramp and hold.

9.3 Figures
-----------

The bench prints the figures in the following table. A figure whose measure
fails is left out of the run, and ``power_states.py`` fails on any figure
that is missing or not a finite number.

====================  ====================================================  ============
Figure                Definition                                            Limit
====================  ====================================================  ============
off_ratio             largest OUT/VDDH from 0 to 20 us, VDDH above 0.2 V,   0.1 max
                      VDDL at 0 V
off_ratio_dc          largest OUT/VDDH of the DC sweep, VDDH above 0.2 V    0.1 max
off_max_v             largest OUT from 0 to 20 us, in volts                 none
release_ns            start of the VDDL ramp to LOSTB rising through        before pulse
                      VDDH/2, left out if that comes after the pulse
first_converted       1 when OUT stays below 0.1 VDDH from 10 us to IN      1 min
                      rising, exceeds 0.9 VDDH up to 3 ns after IN falls,
                      stays below 0.1 VDDH from then to the end, and rises
                      through VDDH/2 once
first_delay_ns        slower of IN VDDL/2 to OUT VDDH/2, rising and         3 max
                      falling
first_width_error_ps  OUT width at VDDH/2 less IN width at VDDL/2,          300 max
                      magnitude
up_max_ratio          off_ratio with VDDL up from the start                 0.1 max
up_max_v              off_max_v with VDDL up from the start                 none
up_converted          first_converted with VDDL up from the start           1 min
up_delay_ns           first_delay_ns with VDDL up from the start            3 max
up_width_error_ps     first_width_error_ps with VDDL up from the start      300 max
====================  ====================================================  ============

The ratio limit is that of architecture section 3.4. The conversion, delay
and width limits are read from the conversion, delay and width rows of the
specification. Each edge is measured as a TRIG and TARG difference, because
a ``meas`` result at 24 us keeps only about 10 ps.

9.4 Results
-----------

The following figures were produced by
``build/venv/bin/python benches/power_states.py --jobs 2``, which ran
``signoff sim signoff/power.toml power --corner tt,ss_cold,ff_hot --samples 40
--at vdd=1.08,1.32 --at vddl=0.7,1.2 -j 2 --out build/characterise/power/runs``
on ``build/pex/wake_drv.spice`` (extracted 2026-12-21 00:17). Each corner
holds 164 points, the nominal run and seeds 1 to 40 at VDDH 1.08 and 1.32 V
and VDDL 0.7 and 1.2 V. The worst of each figure per corner is listed in the
following table, with the count of points that miss over all three corners.

====================  ========  ========  ========  ============  ===========
Figure                tt        ss_cold   ff_hot    Limit         Misses
====================  ========  ========  ========  ============  ===========
off_ratio             0.2157    0.1792    0.01625   0.1 max       328 of 492
off_ratio_dc          0.003427  0.001176  0.01408   0.1 max       0 of 492
off_max_v (V)         0.06958   0.1135    0.06558   none
release_ns            657.4     843.0     503.7     before pulse
first_converted       1         1         1         1 min         0 of 492
first_delay_ns        1.217     1.798     0.9975    3 max         0 of 492
first_width_error_ps  186.2     394.7     199.6     300 max       9 of 492
up_max_ratio          0.2138    0.1732    0.01625   0.1 max       328 of 492
up_max_v (V)          0.06852   0.1080    0.06546   none
up_converted          1         1         1         1 min         0 of 492
up_delay_ns           1.218     1.783     0.9975    3 max         0 of 492
up_width_error_ps     191.4     376.0     199.5     300 max       7 of 492
====================  ========  ========  ========  ============  ===========

The points of the overall worst figures are listed in the following table.

====================  ========  ======================================
Figure                Worst     Where (VDDH, VDDL)
====================  ========  ======================================
off_ratio             0.2157    tt, 1.08 V, 0.7 V, seed 17
off_max_v             0.1135 V  ss_cold, 1.32 V, 0.7 V, seed 7
first_delay_ns        1.798     ss_cold, 1.08 V, 0.7 V, seed 27
first_width_error_ps  394.7     ss_cold, 1.08 V, 0.7 V, seed 27
up_max_ratio          0.2138    tt, 1.08 V, 0.7 V, seed 17
up_width_error_ps     376.0     ss_cold, 1.08 V, 0.7 V, seed 27
====================  ========  ======================================

The VDDL-loss reset lets go 178 to 843 ns after VDDL starts to rise, so
LOSTB is high at least 3.1 us before the first pulse at every point. The
first pulse converts at every point in both orders.

9.5 OUT while VDDH comes up
---------------------------

Before the shifter's latch resolves, its nodes sit at fractions of VDDH set
by capacitive division (LS and QB near 0.33 VDDH), the chain's nodes lie near
mid-rail, and OUT follows at 0.05 to 0.2 VDDH. In the waveforms of the
nominal runs at VDDH 1.08 V with VDDH first, QB passes 0.9 VDDH at VDDH
0.31 V at tt, 0.64 V at ss_cold and 0.10 V at ff_hot, and OUT is below
0.02 VDDH by 0.40 V, 0.70 V and 0.20 V. The largest OUT/VDDH lies just below
the point where QB resolves, so it falls above the floor at tt and ss_cold
and below it at ff_hot. The order of the supplies changes the worst ratios
by less than 0.01.

The DC sweep holds OUT below 0.015 VDDH, because each point settles fully.
The transient does not reach that state in time, as the following table
shows for the nominal runs at VDDH 1.08 V and VDDL 0.7 V. The 100 us and
1 ms rows were made by ``signoff sim signoff/power.toml power --corner
tt,ss_cold,ff_hot --samples 0 --at vdd=1.08 --at vddl=0.7 -j 2``, with
``--at t_ramp=100u --at t_vddl_on=200u --at t_pulse=204u --at t_max=200n``
and with ``--at t_ramp=1m --at t_vddl_on=2m --at t_pulse=2.004m --at
t_max=2u``.

==========  ========  ========  ========
VDDH ramp   tt        ss_cold   ff_hot
==========  ========  ========  ========
10 us       0.1967    0.1547    0.01419
100 us      0.0782    0.1615    0.01232
1 ms        0.0032    0.1695    0.01178
DC sweep    0.0029    0.0010    0.01223
==========  ========  ========  ========

In these runs a ramp of 100 us or slower meets 0.1 VDDH at tt. At ss_cold
the subthreshold currents below VDDH 0.6 V are too small to bring the inner
nodes to their DC state within 1 ms, and the figure does not improve with
slower ramps. The largest OUT over every
run is 0.114 V.

9.6 First pulse
---------------

The width error misses only at ss_cold, VDDH 1.08 V and VDDL 0.7 V, on 9 of
the 41 runs with VDDH first and 7 with VDDL first. The OUT pulse comes out
short, because the set path is slow after a long idle. At the same point
the nominal width error is 237.9 ps (VDDH first) and 223.4 ps (VDDL first).
On the pulse bench, which measures a second pulse 10 ns after the first,
seed 27 gives 270.8 ps (section 7.4), and 271.0 ps with the tolerances of
section 9.1.

The width error grows with the idle time ahead of the first pulse. The
following table was made at seed 27, VDDH first, by running ngspice on that
run's deck with t_pulse changed (t_max 200n for the 2 ms run). The last row
is the first pulse of the pulse bench at the same seed, which starts from the
operating point, taken with numpy from its waveform.

========================  ===================
First pulse               Width error (ps)
========================  ===================
21.5 us                   394.4
24 us                     394.7
60 us                     399.4
200 us                    411.6
2 ms                      436.4
from the operating point  442.0
========================  ===================

The same shortfall therefore applies to the first pulse after any long idle
with both supplies up, which the pulse bench's conditioning pulse takes and
does not measure.

9.7 Misses
----------

The following cases miss and are named for ``signoff/pending``. Each is run
by ``make power-states``, whose exit status is 1 while they stand.

=========================================  ===================================================
Row                                        Case and worst figure
=========================================  ===================================================
``witrail:miss:power_up_vddl_off``         With VDDL at 0 V and VDDH ramped over 10 us, OUT
                                           reaches 0.2157 VDDH (tt, 1.08 V, seed 17) and
                                           0.1792 VDDH at ss_cold (1.08 V, seed 7). All 328
                                           tt and ss_cold points miss, and ff_hot stays at
                                           0.0163 or less.
``witrail:miss:power_up_vddl_on``          With VDDL up and VDDH ramped over 10 us, OUT
                                           reaches 0.2138 VDDH (tt, 1.08 V, VDDL 0.7 V,
                                           seed 17) and 0.1732 VDDH at ss_cold. All 328 tt
                                           and ss_cold points miss.
``witrail:miss:first_pulse_width``         The first pulse after power-up at ss_cold, VDDH
                                           1.08 V and VDDL 0.7 V has a width error of
                                           394.7 ps (seed 27, VDDH first) and 376.0 ps (VDDL
                                           first). 16 of the 82 runs exceed 300 ps, and seed
                                           27 reaches 436.4 ps after 2 ms of idle.
=========================================  ===================================================

The pending row ``witrail:miss:power_up_fast_ramp`` states that ramps of
1 us and slower stay below 0.1 VDDH. That was judged on ``wake_lsb`` alone
above VDDH 0.66 V. On the extracted ``wake_drv`` with the floor of 0.2 V,
ss_cold misses on ramps up to 1 ms (section 9.5).

9.8 Limitations
---------------

The ramps are linear, the first pulse comes 3 us after VDDL has arrived, and
only the first pulse is measured. The VDDL ramp is 1 us only. The DC sweep
runs upwards only, and at ss_cold it lands in a state that the transient does
not reach within 1 ms, so it does not stand for a slow power-up there. The
thresholds of section 9.2 are of one device size at VDS 50 mV. The script's
checks are covered by ``tests/test_power_states.py``.

10 Crossings
============

The pulse bench, the block's shortest bench, is run once outside CI at the
crossings that the specification's ranges allow ("witrail and the gated wake
driver: architecture", section 7.5). Every run simulates the klayout-pex
netlist ``build/pex/wake_drv.spice`` without mismatch, through
``signoff sim signoff/crossings.toml``. That configuration includes the locked
limits, adds the passive corners and is never signed off. ``make crossings``
runs ``benches/crossings.py``, which starts one ``signoff sim`` for each
crossing in its own folder under ``build/characterise/crossings/``, reads its
``spec/values.csv`` back and holds each figure against the binding rows of
``signoff/wake_drv.limits.toml`` wherever that row applies. The script exits
non-zero when a binding figure misses or is missing, or when a run fails.

10.1 Crossings
--------------

The crossings are listed in the following table. The passive corners carry
the suffix rbcs (res and cap both bcs) or rwcs (both wcs). The reference rows
are the same points with typical passives, so that the passive corners and
the scaled wiring can be read against them. The passive and wiring points
are taken at VDDL 0.7 V, where the delay row binds and the shifter's input
devices have the least gate drive.

===============  =======================================  ==========  ========
Crossing         Corners                                  VDDH (V)    VDDL (V)
===============  =======================================  ==========  ========
slow cold        ss_cold, sf_cold                         1.32        0.7
fast hot         ff_hot, fs_hot                           1.08        0.7
VDDL above VDDH  tt, ss_cold, ff_hot, sf_cold, fs_cold    1.08        1.2
reference        ss_cold, ss_hot, ff_cold, ff_hot         1.08, 1.32  0.7
passives bcs     the four reference corners, suffix rbcs  1.08, 1.32  0.7
passives wcs     the four reference corners, suffix rwcs  1.08, 1.32  0.7
wiring x0.8      the four reference corners               1.08, 1.32  0.7
wiring x1.2      the four reference corners               1.08, 1.32  0.7
===============  =======================================  ==========  ========

10.2 Passive corners
--------------------

The res and cap keys of a corner select sections of the kit's
``cornerRES.lib`` and ``cornerCAP.lib`` (for example res_wcs and cap_wcs),
which set the sheet resistance of the kit's rsil, rppd and rhigh resistors
and the capacitance per area of its MIM capacitor. The block holds no kit resistor or capacitor.
Its 82 devices are all sg13_lv_nmos and sg13_lv_pmos. Its wiring R and C are
written by klayout-pex from the one ihp-sg13g2 technology that the tool
carries, and the kit's ``libs.tech/parasitics`` folder holds a single layer
stack, ``itf/sg13g2_typ.itf``, with no bcs or wcs counterpart. The run decks
of the passive corners do load res_bcs, res_wcs, cap_bcs and cap_wcs, and
every figure in their ``values.csv`` equals that of the reference row at the
same point in every digit. The kit's passive corners therefore do not move
this block, and the wiring sensitivity of section 10.4 stands in for them.

10.3 Results
------------

The following table was produced by ``make crossings``, which runs
``build/venv/bin/python benches/crossings.py --out
build/characterise/crossings --jobs 2``, on the pulse bench that holds OUT low
to the end of the run with one rise per pulse in converted. Every binding
figure is met at all 49 points. Figures in parentheses are printed but bound
by no row at their point, because energy binds at tt only, delay at VDDL
0.7 V only, and edge is a stretch row. The 16 passive rows repeat the
reference rows exactly and are not listed again.

===============  =======  ====  ====  =========  ========  ===========  =======  ========
Crossing         Corner   VDDH  VDDL  Converted  Delay     Width        Edge     Energy
                          (V)   (V)              (ns)      error (ps)   (ps)     (pJ)
===============  =======  ====  ====  =========  ========  ===========  =======  ========
slow cold        ss_cold  1.32  0.7   1          1.203     36.09        (138.3)  (1.642)
slow cold        sf_cold  1.32  0.7   1          0.9611    116.8        (123.6)  (1.703)
fast hot         ff_hot   1.08  0.7   1          0.9586    151.3        (147.5)  (1.169)
fast hot         fs_hot   1.08  0.7   1          1.198     153.2        (178.3)  (1.133)
VDDL above VDDH  tt       1.08  1.2   1          (0.9819)  65.86        (165.2)  1.154
VDDL above VDDH  ss_cold  1.08  1.2   1          (1.232)   38.83        (184.8)  (1.147)
VDDL above VDDH  ff_hot   1.08  1.2   1          (0.785)   78.53        (147.0)  (1.179)
VDDL above VDDH  sf_cold  1.08  1.2   1          (0.9603)  54.55        (163.8)  (1.161)
VDDL above VDDH  fs_cold  1.08  1.2   1          (1.021)   39.36        (169.5)  (1.155)
reference        ss_cold  1.08  0.7   1          1.548     145.1        (184.7)  (1.101)
reference        ss_cold  1.32  0.7   1          1.203     36.09        (138.3)  (1.642)
reference        ss_hot   1.08  0.7   1          1.36      36.54        (194.8)  (1.11)
reference        ss_hot   1.32  0.7   1          1.08      92.35        (152.6)  (1.685)
reference        ff_cold  1.08  0.7   1          0.9747    94.81        (140.7)  (1.165)
reference        ff_cold  1.32  0.7   1          0.7907    124.1        (117.5)  (1.77)
reference        ff_hot   1.08  0.7   1          0.9586    151.3        (147.5)  (1.169)
reference        ff_hot   1.32  0.7   1          0.789     161.9        (125.7)  (1.792)
===============  =======  ====  ====  =========  ========  ===========  =======  ========

The ngspice and numpy measures agree to within 0.0049 ps (delay) and
0.0089 ps (width) over the 49 runs, against 2 ps for the agreement rows. The
edge stays above the stretch row's 100 ps everywhere, as in the sign-off.

10.4 Wiring sensitivity
-----------------------

Because the kit gives no bcs or wcs layer stack, a spread of the wiring is
assumed instead of taken from the kit. The assumption is that every wiring
capacitor and every wiring resistor of the extracted netlist moves by the
same factor, 0.8 or 1.2, together, so that each RC product moves by 0.64 or
1.44. This is a sensitivity and not a kit corner. The device parameters of
the netlist (including the diffusion areas and perimeters) are left as
extracted. ``benches/crossings.py`` writes the two copies to
``build/characterise/crossings/netlists/`` and selects them with
``-D netlist=...``. The following table gives the delay and width error of
those runs, from the same ``make crossings``, next to the reference.

=======  ====  ======  ======  ======  ========  ========  ========
Corner   VDDH  Delay (ns)              Width error (ps)
-------  ----  ----------------------  ----------------------------
\        \(V)  x0.8    x1.0    x1.2    x0.8      x1.0      x1.2
=======  ====  ======  ======  ======  ========  ========  ========
ss_cold  1.08  1.413   1.548   1.684   90.9      145.1     192.3
ss_cold  1.32  1.096   1.203   1.31    14.67     36.09     55.83
ss_hot   1.08  1.279   1.36    1.433   66.11     36.54     3.25
ss_hot   1.32  1.016   1.08    1.148   109.9     92.35     77.63
ff_cold  1.08  0.9256  0.9747  1.027   121       94.81     82.59
ff_cold  1.32  0.7499  0.7907  0.826   140.2     124.1     105.6
ff_hot   1.08  0.8911  0.9586  1.012   148.4     151.3     139.6
ff_hot   1.32  0.7382  0.789   0.8316  160.8     161.9     153.6
=======  ====  ======  ======  ======  ========  ========  ========

Every point converts and every binding figure is met on both copies. The
delay moves by at most about 9 % (ss_cold, VDDH 1.08 V) for 20 % of wiring.
From x0.8 to x1.2 the signed width error (OUT width minus IN width, from the
OUT and IN crossings in each run's log) falls at every point, by 7.2 ps
(ff_hot, VDDH 1.32 V) to 101.4 ps (ss_cold, VDDH 1.08 V), so added wiring
makes the output pulse shorter. The width error therefore grows where OUT is
already short (ss_cold, -145.1 ps signed at VDDH 1.08 V) and shrinks where it
is long (ss_hot at VDDH 1.08 V passes through zero to -3.25 ps at x1.2). The
energy moves by at most 0.041 pJ (ff_cold, VDDH 1.32 V), where no energy row
applies.

10.5 Mismatch at the width corners
----------------------------------

The mismatch width row keeps the least margin in the sign-off of section 7.4
(270.8 ps of 300 ps), so its 40 seeds were run as well at the two width-critical points,
once on the extracted netlist and once on the x1.2 copy, with
``signoff sim signoff/crossings.toml pulse -D netlist=NETLIST --corner CORNER
--at vdd=VDDH --at vddl=0.7 --samples 40 -j 2 --out
build/characterise/crossings_mc/...``. These runs are not part of
``make crossings``. The results are given in the following table. Every seed
converts.

=======  ====  ======  ============  ====  ==========  =============
Corner   VDDH  Wiring  Width_mc      Seed  Next worst  Seeds above
         (V)           worst (ps)          (ps, seed)  300 ps
=======  ====  ======  ============  ====  ==========  =============
ss_cold  1.08  x1.0    270.77        27    249.68, 21  0 of 40
ss_cold  1.08  x1.2    350.16        27    305.97, 28  2 of 40
fs_cold  1.32  x1.0    339.28        11    300.9, 1    2 of 40
fs_cold  1.32  x1.2    348.11        11    309.46, 1   2 of 40
=======  ====  ======  ============  ====  ==========  =============

The ss_cold run on the extracted netlist repeats the sign-off's worst seed
(270.77 ps, seed 27). fs_cold is a corner of the width_mc row since the
current lock, and on the extracted netlist as it stands that row misses
there at VDDH 1.32 V and VDDL 0.7 V. Only these two points were run with
seeds, and the other fs_cold points of the row (VDDH 1.08 V, VDDL 1.2 V) were
not.

10.6 Misses
-----------

No crossing of section 10.3 misses a binding row, and the passive corners
add nothing because they do not reach the block. The misses that were found
with the seeds of section 10.5 are listed in the following table, with the
second seed above the limit at 300.9 ps (fs_cold, x1.0) and 305.97 ps
(ss_cold, x1.2).

=========  =======  ====  ====  ======  ==========  ============  ======================
Row        Corner   VDDH  VDDL  Wiring  Worst (ps)  Above 300 ps  Kind
                    (V)   (V)
=========  =======  ====  ====  ======  ==========  ============  ======================
width_mc   fs_cold  1.32  0.7   x1.0    339.28      seeds 11, 1   locked row
width_mc   ss_cold  1.08  0.7   x1.2    350.16      seeds 27, 28  sensitivity, not a kit
                                                                  corner
=========  =======  ====  ====  ======  ==========  ============  ======================

The first is the sign-off's own miss of the locked width_mc row at fs_cold,
which ``signoff run signoff/wake_drv.toml`` reports with the same figure and
which stands in ``signoff/pending``. The second shows that the width margin
under mismatch at ss_cold does not survive a 20 % wiring increase, and it is
listed as ``witrail:miss:crossings_wiring_width_mc``. The circuit was not
changed for either.

11 Compact layout
=================

The block is drawn by one generator, ``layout/block.py``, which reads every
device's model, w, l, nf and nets from the schematic netlist and takes the
places from the floorplan in the block's own file, ``layout/wake_drv.py``.
The floorplan is plain data: the NMOS row and the wells above it, the devices
of each stack in diffusion order, extra spaces, the final stage and its
straps, the pin places and a few track rules. A device of the netlist that
the floorplan leaves out, a floorplan entry that names no device, a device in
the wrong row and a garbled value all stop the generator with an error. The
layout is drawn with

    python layout/block.py wake_drv --netlist build/netlist/wake_drv.spice -o build/gds/wake_drv.gds

which is the rule of ``make build/gds/wake_drv.gds``. The figures of this
section describe the layout of commit 5199417, whose shifter was b48;
section 13.12 gives the layout of the kept shifter q2.

11.1 Floorplan
--------------

The NMOS devices stand in one row on a common bottom edge, and the PMOS
devices stand turned over in a row of n-wells above it, the VDDL well
(MPI) at the left and the VDDH well to its right. Devices in series share
their diffusion (MNS with MNSC through XS, MNR with MNRC through XR, MNQD with
MNLQ through YQ, MNBD with MNLB through YB), and PMOS pairs share their VDDH
strip (MPS2 with MPS1, MPR2 with MPR1, MP1 with MP2). Where two devices of a
stack have different finger widths, the diffusion steps down at the Activ
extension rule (Act.c, 0.23 um) from the wider gate. The final stage stands at
the right end, MN4 under MP4 at the same x, beside the OUT, VDDH and VSS pins.

Signal nets are joined inside each stack on Metal2 lanes over the strips,
and leave it on Metal3 risers to Metal2 tracks between the rows. Tracks are
shared by nets whose spans do not overlap, and a net whose riser from below
passes within one pitch of a riser of another net from above takes a track at
least two pitches lower. LS and QB, IN and INB, and DS and DR never take
neighbouring tracks. Only the nets that leave a stack get a riser, so XS, XR,
YQ and YB stay on their diffusion.

The generator draws the block as follows.

=====================  =====================================================
Item                   Value
=====================  =====================================================
bounding box           33.07 by 11.43 um, 378 um2 (stretch row 400 um2)
first layout           64.97 by 22.66 um, 1472 um2
tracks                 8 levels at a 0.41 um pitch
extracted netlist      70 devices, 671 resistors, 4735 capacitors
=====================  =====================================================

11.2 Final stage
----------------

The final stage is drawn as few tall fingers, which is a schematic change:
MP4 keeps w = 48 um in 12 fingers of 4 um (ng = 12 in ``xschem/wake_chain.sch``,
24 before), and MN4 keeps 12 fingers of 2 um. The following table gives the
schematic pulse figures, before and after the change, from ``signoff sim
CONFIG pulse --schematic --corner C --at vdd=V --at vddl=0.7 --samples 0``.

=========  ======  ===============  ==================  ===============
Corner     VDDH    Delay (ns)       Width error (ps)    Edge (ps)
=========  ======  ===============  ==================  ===============
tt         1.08    0.693 / 0.694    103.7 / 103.3       107.6 / 109.3
tt         1.32    0.572 / 0.572    124.4 / 124.1       79.3 / 80.9
ss_hot     1.08    0.856 / 0.857    135.8 / 134.9       135.2 / 137.1
ff_cold    1.32    0.463 / 0.464    89.1 / 88.8         62.2 / 63.1
=========  ======  ===============  ==================  ===============

The energy moves by 0.3 % or less at every point.

The gates of MN4 and MP4 each take one poly bar along the whole device.
The two bars meet on a Metal1 strap with a Metal2 spine over it at the left
end, and the track of 2_S3 joins the spine directly. The lanes of 2_S3 in MN3
and MP3 take three risers each, to cut the resistance of their via stacks.

Every strip of the final stage carries four vias per level, spread along
it, under Metal2 and Metal3 columns 0.2 um wide. The source columns run on
into the supply straps. Each drain rises through Via3 to Metal4, 0.7 um wide
over the drain, which joins the output plate on Metal4 and Metal5 between the
two devices. The straps take Metal2 to Metal5 over the final stage, joined by
two rows of vias per level, and Metal2 and Metal3 over the rest of the driver.

11.3 Current density
--------------------

The peak current of the final stage is 8 mA (ff_cold, VDDH 1.32 V), which
reaches 1.33 mA in one drain strip or inner source strip. The kit's limits
are given in "SG13G2 Process Specification", Rev. 1.2, section 2.15, for 11
years at 105 C, and are listed in the following table.

============  ==================================================
Layer         Limit
============  ==================================================
Metal1        0.36 mA for w = 0.16 to 0.36 um, 1 mA/um above
Metal2 to 5   0.6 mA for w = 0.2 to 0.3 um, 2 mA/um above
TopMetal1     15 mA/um
TopMetal2     16 mA/um
Cont          0.3 mA per contact
Via1 to Via4  0.4 mA per via
TopVia1       1.4 mA per via
TopVia2       10 mA per via
============  ==================================================

These are electromigration limits for a steady current, and applying them to
the 8 mA peak, which flows only during an output edge, is conservative.
The paths of the final stage are sized against them as listed in the
following table.

===============================  ===============================  ========
Path                             Capacity                         Peak
===============================  ===============================  ========
MN4 strip contacts               6 x 0.3 = 1.8 mA                 1.33 mA
MP4 strip contacts               11 x 0.3 = 3.3 mA                1.33 mA
Via1, Via2, Via3 per strip       4 x 0.4 = 1.6 mA                 1.33 mA
source column                    0.36 + 0.6 + 0.6 = 1.56 mA       1.33 mA
drain Metal4, 0.7 um             1.4 mA                           1.33 mA
VSS strap, 1.03 um, 4 levels     8.2 mA                           8 mA
VDDH strap, 1.16 um, 4 levels    9.3 mA                           8 mA
strap vias, each level           30 x 0.4 = 12 mA                 8 mA
OUT plate, 2.68 um, 2 levels     10.7 mA                          8 mA
===============================  ===============================  ========

The Metal1 of a strip carries only the current between two of its vias, at
most a quarter of the strip's current. The substrate ring no longer carries
the driver's current. The sources of MN1 to MN4 go to the driver's ground
strap, which meets the ring only under the last micrometre of the VSS pin,
where one row of Via1 joins them. The shifter's NMOS sources are tied to
the ring.

11.4 Wells and latch-up
-----------------------

The n-wells at VDDL and VDDH are 1.8 um apart, the minimum p-well width
between n-wells of different nets (NW.b1 in the DRC deck's JSON, key
drc_rules, ``sg13g2_tech_default.json``). The latch-up rules are given in
"SG13G2 Layout Rules", Rev. 0.4, section 7.2.2, and in the same JSON as
LU_a to LU_d.

======  ================================================================  ======
Rule    Description                                                       Value
======  ================================================================  ======
LU.a    space from any P+ Activ in an n-well to an n-well tie             20 um
LU.b    space from any N+ Activ in the p-well to a substrate tie          20 um
LU.c    extension of an abutted n-well tie beyond its contacts            6 um
LU.d    extension of an n-well tie's Activ beyond its contacts            6 um
======  ================================================================  ======

Each well is therefore tied by one ntap rail along its top, contacted over
its whole length, instead of a ring, and no PMOS lies more than 4.5 um from
its rail. The ptap ring around the block stays, because the project's ring
rule asks for it, and it is the substrate tie of every NMOS. The ring rule
(``python -m witrail check-rings``) passes.

11.5 Sign-off figures
---------------------

The following figures were taken on the working copy, with the extraction of
``make/pex.mk`` (klayout-pex 0.6.12, 2.5D, RC, TICER at 0.1 ps) and a copy of
the sign-off configuration that points at it.

=========================================  ===============  ===============
Figure                                     First layout     Compact layout
=========================================  ===============  ===============
area                                       1472 um2         378 um2
drc, lvs, pex                              pass             pass
edge, ss_hot, VDDH 1.08 V, extracted       194.9 ps         156.8 ps
edge, same point, schematic                135.2 ps         137.1 ps
delay, same point, extracted               1.360 ns         1.175 ns
energy, same point, extracted              1.110 pJ         1.099 pJ
width_mc ss_cold 1.08 V: mean, sigma       141.6, 75.3 ps   86.9, 64.9 ps
width_mc ss_cold 1.08 V: worst             270.8 ps         261.3 ps
width_mc fs_cold 1.32 V: mean, sigma       223.0, 43.6 ps   243.8, 33.9 ps
width_mc fs_cold 1.32 V: worst (over)      339.3 ps (2)     299.95 ps (0)
=========================================  ===============  ===============

The extracted edge is 14.4 % above the schematic's at ss_hot, VDDH 1.08 V,
VDDL 0.7 V, within the 15 % asked for. The width_mc points use VDDL 0.7 V and
40 samples. On the schematic the same seeds give a mean, sigma and worst of
104.4, 41.4 and 194.6 ps at ss_cold and 172.8, 15.5 and 202.7 ps at fs_cold,
so the layout still widens the spread. At fs_cold the worst sample lies
0.05 ps under the limit. Over all twelve width_mc points (tt, ss_cold and
fs_cold, VDDH 1.08 and 1.32 V, VDDL 0.7 and 1.2 V) no sample of 480 exceeds
300 ps and every sample converts. The figures were made by the following
commands.

    signoff run CONFIG --only drc,lvs,pex
    signoff sim CONFIG pulse --corner ss_hot --at vdd=1.08 --at vddl=0.7 --samples 0 -j 2
    signoff sim CONFIG pulse --corner ss_hot --at vdd=1.08 --at vddl=0.7 --samples 0 -j 2 --schematic
    signoff sim CONFIG pulse --corner ss_cold --at vdd=1.08 --at vddl=0.7 --samples 40 -j 3
    signoff sim CONFIG pulse --corner fs_cold --at vdd=1.32 --at vddl=0.7 --samples 40 -j 3
    signoff sim CONFIG pulse --corner C --at vdd=1.08,1.32 --at vddl=0.7,1.2 --samples 40 -j 3
    python benches/width_stats.py spec/values.csv

The first layout's width_mc figures are those of its last sign-off run. The
wiring of the shifter's inner nets, from ``python -m witrail.handcap`` on both
extracted netlists, is listed in the following table.

=======  ===============  ===============
Net      First layout     Compact layout
=======  ===============  ===============
1_QB     13.79 fF         7.37 fF
LS       15.69 fF         8.06 fF
1_INB    10.15 fF         6.73 fF
1_DS     6.20 fF          3.58 fF
1_DR     5.71 fF          3.10 fF
2_S3     13.09 fF         9.36 fF
OUT      9.55 fF          19.76 fF
=======  ===============  ===============

OUT carries more wiring because of its columns and plate, about 4 % of the
500 fF load. The hand check of 2_S3 gives 8.61 fF against 9.36 fF extracted,
a ratio of 1.09.

11.6 Run time
-------------

The extracted netlist of the compact layout holds more nodes on VDDH and VSS,
because of the straps and via columns of the final stage. One extracted pulse
run at ss_hot, VDDH 1.08 V, VDDL 0.7 V was timed with ``/usr/bin/time`` and
``taskset`` on one core, alternating with the first layout's netlist at the
same point. The compact layout took 8.07 to 10.30 s of ngspice against 5.81
to 6.91 s, and in an earlier set on a less loaded core 6.75 to 6.97 s against
4.07 to 5.07 s, or about 1.5 times as long. Straps on Metal2 and Metal3 only
took about 1.3 times as long, but carry only 4 mA.

11.7 Shifter nets of the first layout
-------------------------------------

The weak inner nets of the shifter and the driver's stage inputs set how far
the extracted width error moves from the schematic's. Their wiring
capacitance and resistance are read from the extracted netlist by
``benches/shifter_nets.py`` (``make shifter-nets``). klayout-pex names the
pieces of a net NET.P3.GatPoly or NET.$38.Metal4 beside the bare name NET,
and the script also reads the NET__N form that ``signoff`` writes for
ngspice. A capacitor is counted once for a net when either of its ends lies
on that net. It is listed as ground when its other end is on VSS, as
coupling when its other end is on another net (VDDH included), and as within
when both ends lie on the net. Coupling between two listed nets therefore
appears in the total of each. The resistance columns hold the sum of the
net's resistors and the resistance from the bare-named node to its farthest
piece, with the other pieces left floating. Because TICER reduction joins
the remaining pieces of a net in a mesh, the sum is no path resistance and
can only be compared between two netlists of the same reduction. The script
exits non-zero on a missing file, a net that is not in the netlist, an
unreadable element line or value, a resistor that joins two nets and a piece
without a resistor path to the bare-named node.

The figures in the following table describe the layout of commit fd82732,
from ``build/venv/bin/python benches/shifter_nets.py
build/pex/wake_drv.spice``. That netlist was written by ``make extract``
(klayout-pex 0.6.12, 2.5D engine, RC mode, TICER at 0.1 ps, 82 devices,
502 resistors, 4103 capacitors). The layer dump of that extraction run
(``wake_drv_nonempty_LVS_layers.gds.gz`` under ``build/pex/wake_drv/run``)
matches the current ``build/gds/wake_drv.gds`` on GatPoly, Metal1 to Metal5
and Via1 to Via4 with zero XOR area. No listed net holds a capacitor within
itself.

=====  =====================================  ======  ======  ========  ======  =========  =========  ===========
Net    Function                               Pieces  Ground  Coupling  Total   Resistors  R sum      R farthest
                                                      (fF)    (fF)      (fF)               (ohm)      (ohm)
=====  =====================================  ======  ======  ========  ======  =========  =========  ===========
1_INB  input inverter output (VDDL)           7       4.157   5.992     10.148  10         9498.8     158.4
1_DS   set mirror gate                        5       1.336   4.862     6.198   10         4026.5     130.9
1_DR   reset mirror gate                      5       1.111   4.594     5.705   10         4037.7     131.6
1_QB   latch node QB                          11      3.222   10.571    13.793  17         91375.6    147.9
LS     latch node OUT, shifter output         12      3.539   12.155    15.694  21         245563.7   178.8
1_XS   between MNSC and MNS                   2       0.840   1.561     2.402   1          73.1       73.1
1_XR   between MNRC and MNR                   2       0.831   1.421     2.253   1          72.5       72.5
1_YQ   between MNLQ and MNQD                  2       0.878   1.535     2.413   1          72.8       72.8
1_YB   between MNLB and MNBD                  2       0.731   1.693     2.424   1          96.3       96.3
2_S1   driver stage 1 output                  5       1.070   3.239     4.309   10         5706.4     241.0
2_S2   driver stage 2 output                  21      1.545   4.749     6.294   46         144852.5   242.6
2_S3   driver final stage input               72      3.402   9.684     13.086  173        211193.8   256.9
=====  =====================================  ======  ======  ========  ======  =========  =========  ===========

The 2_S3 total of 13.086 fF equals the extracted figure that
``build/venv/bin/python -m witrail.handcap --gds build/gds/wake_drv.gds
--cell wake_drv --net 2_S3 --extracted build/pex/wake_drv.spice`` (the
command of ``make handcheck``) prints, against a hand estimate of 12.382 fF.
The hand check leaves out a capacitor that lies within the net and reads
only the NET.* piece names, so the two figures can differ only by the within
column, which is zero for every listed net. All twelve totals agree with the
hand check's sum to within 1e-13 fF.

11.8 Width error on fresh seeds
-------------------------------

The mismatch width row was run on one set of 40 samples other than the
locked ones, with ``signoff sim signoff/wake_drv.toml pulse --corner CORNER
--at vdd=VDDH --at vddl=0.7 --samples 40 --seed 1001 -j 2 --out
build/netcap/CORNER_NETLIST``, once with ``--schematic`` and once on the
extracted netlist. ``make width-stats`` makes the four runs and reads them
with ``benches/width_stats.py``. With ``--seed 1001`` the samples are numbered
10010001 to 10010040, and each run deck sets ``.option seed`` to its sample
number. Without ``--seed`` the samples are 1 to 40 with seeds 1 to 40, and a
run of that default draw at ss_cold, VDDH 1.08 V and VDDL 0.7 V on the
extracted netlist reproduced every width_mc and conversion_mc value of the
sign-off at that point (``build/signoff/wake_drv/spec/values.csv``, 80
values). The default draw therefore is the sign-off's seeds 1 to 40, and seed
1001 shares no sample with it.

The following table gives the width error over the samples. Sigma is the
sample standard deviation (n - 1), and the last column counts the samples
above the row's 300 ps. Every sample converts. The last row is the default
draw for comparison.

=======  ====  =========  ===================  =========  ==========  ==================  ==========
Corner   VDDH  Netlist    Samples              Mean (ps)  Sigma (ps)  Worst (ps, sample)  Over 300
         (V)                                                                              ps
=======  ====  =========  ===================  =========  ==========  ==================  ==========
ss_cold  1.08  schematic  10010001..10010040   113.15     46.47       220.00, 10010015    0 of 40
ss_cold  1.08  extracted  10010001..10010040   130.81     77.91       307.62, 10010016    1 of 40
fs_cold  1.32  schematic  10010001..10010040   178.85     15.17       205.57, 10010015    0 of 40
fs_cold  1.32  extracted  10010001..10010040   224.86     40.19       299.09, 10010008    0 of 40
ss_cold  1.08  extracted  1..40                141.58     75.28       270.77, 27          0 of 40
=======  ====  =========  ===================  =========  ==========  ==================  ==========

On the extracted netlist the fresh samples miss the width_mc row at ss_cold,
VDDH 1.08 V and VDDL 0.7 V (307.62 ps, one sample), where the locked samples
meet it with 270.77 ps. At fs_cold and VDDH 1.32 V the worst fresh sample
stays 0.91 ps inside the limit. The wiring raises the mean by 17.66 ps at
ss_cold and by 46.01 ps at fs_cold, and it raises the sigma from 46.47 to
77.91 ps and from 15.17 to 40.19 ps.

The same command on the compact layout of section 11 (and on the schematic
with the final stage in 12 tall fingers) gave the figures in the following
table.

=======  ====  =========  =========  ==========  ==================  ==========
Corner   VDDH  Netlist    Mean (ps)  Sigma (ps)  Worst (ps, sample)  Over 300
         (V)                                                         ps
=======  ====  =========  =========  ==========  ==================  ==========
ss_cold  1.08  schematic  112.85     46.46       219.56, 10010015    0 of 40
ss_cold  1.08  extracted  88.05      68.86       278.34, 10010019    0 of 40
fs_cold  1.32  schematic  178.50     15.17       205.20, 10010015    0 of 40
fs_cold  1.32  extracted  245.40     41.28       338.80, 10010019    4 of 40
=======  ====  =========  =========  ==========  ==================  ==========

The shorter shifter nets bring the mean at ss_cold down by 42.76 ps and the
sigma from 77.91 to 68.86 ps, and the fresh samples there now meet 300 ps.
At fs_cold the mean rises by 20.54 ps and four fresh samples miss (worst
338.80 ps). The layout still adds half again to the schematic's sigma at
ss_cold and nearly three times at fs_cold, so the width under mismatch is
left to the shifter change of the width issue.

11.9 Sign-off of the compact layout
-----------------------------------

The following table gives the worst figure of every row on the extracted
netlist of each layout, from ``signoff run signoff/wake_drv.toml``, with the
margin to its limit. The first layout's figures are from the runs at commits
8c2351b and df6b53e (after_pulse), under the locked rows that include
fs_cold.

==============  ===========  =========================  =========================
Row             Limit        First layout (margin)      Compact layout (margin)
==============  ===========  =========================  =========================
conversion      1            1                          1
conversion_mc   1            1                          1
idle            20 nA        6.545 nA (13.46)           6.363 nA (13.64)
idle_hot        400 nA       259.65 nA (140.35)         245.24 nA (154.76)
delay           3 ns         1.548 ns (1.452)           1.259 ns (1.741)
width           300 ps       222.57 ps (77.43)          251.63 ps (48.37)
width_mc        300 ps       339.28 ps (missed)         299.95 ps (0.05)
energy          2 pJ         1.738 pJ (0.262)           1.709 pJ (0.291)
delay_agree     2 ps         0.0050 ps                  0.0050 ps
width_agree     2 ps         0.0093 ps                  0.0091 ps
after_pulse     0.1 VDDH     1.7e-5 VDDH                5.3e-6 VDDH
ir_drop         20 mV        299.5 mV (own bench)       17.32 mV (2.68)
area (stretch)  400 um2      1472.2 um2                 377.99 um2, met
edge (stretch)  100 ps       194.85 ps                  156.84 ps
==============  ===========  =========================  =========================

The width row loses margin (worst at fs, VDDH 1.32 V, VDDL 0.7 V), and
width_mc is met by 0.05 ps, so the width under mismatch is left to the
shifter change of the width issue. The halved pull-down no longer fails
conversion. The shorter shifter nets restored the margin that the first
layout's wiring had taken, and the fault stands in ``signoff/pending`` with
its ratio r; the design is not weakened to catch it. The other three faults
are caught. The sign-off took 25 minutes of wall time and 108 core-minutes
on the eight cores, while other runs shared the machine.

12 IR drop of the final stage
=============================

The driver's final stage (MP4 and MN4 in the schematic) is extracted as 24
PMOS and 12 NMOS fingers of 2 um, each its own device, with their gates on
pieces of the labelled net ``2_S3``. At ff_cold and VDDH 1.32 V it draws a
peak of about 8 mA from the straps that join it to VDDH, VSS and OUT. The
own row ir_drop holds the largest drop in those straps to 20 mV ("Design
review of the plan", third round, finding T2).

12.1 Bench and measurement
--------------------------

The bench ``benches/ir.sp`` drives one gating pulse of {width} with {tin}
edges into the extracted block, loads OUT with {cload} (500 fF at every
corner), saves every node (``.save all``) and writes ``ir.raw``. It also
prints the peaks of the VDDH and VSS source currents as vddh_peak_ma and
vss_peak_ma. The post script ``benches/ir_post.py`` reads ``cells.spice``,
the netlist that ran, from the run folder. Every MOS device whose gate lies
on a piece of ``2_S3`` belongs to the final stage, and its source and drain
are told apart by the net of their pieces (klayout-pex names the pieces of
NET as NET.P0.nSD or NET.$12.Metal1). For every source piece the script takes
the largest \|V(port) - V(piece)\| over the run against VDDH (PMOS) or VSS
(NMOS), and for every drain piece against OUT. The largest of these is
printed as ir_drop_mv, and the worst piece of each path as a line of text.

The figure holds the drop in the extracted wiring only. The contact and
diffusion resistance of each device lies inside its model, and the ports
are fed from ideal sources, so no pad or package resistance is counted. The
script fails when OUT does not rise above 0.9 VDDH and then fall below
0.1 VDDH, because a block that does not switch would read a small drop. It
also fails on a missing port, on no NMOS or no PMOS gate on ``2_S3``, on a
netlist line it cannot read, on a missing raw file and on an unsaved node.

One pulse suffices. On the two-pulse stimulus of the pulse bench the second
pulse gave 299.73 mV against 299.55 mV for the bench's single pulse. A 2 ps time step gave
297.10 mV, 0.8 % below the 20 ps step of the bench, and took five times as
long. One run of the bench took 2.0 to 2.8 s of ngspice on one core (three
runs of ``taskset -c 3 ngspice -b run.sp`` in a copy of the run folder), and
4.8 to 5.2 s for the whole ``signoff sim`` command below.

12.2 Result on the first layout
-------------------------------

The following table was produced by ``signoff sim build/ir/wake_drv.toml ir
--corner ff_cold --at vdd=1.32 --at vddl=0.7 --samples 0 -j 1 --out
build/ir/run``, where ``build/ir/wake_drv.toml`` is a copy of
``signoff/wake_drv.toml`` with the ir bench and the ir_drop row added. The
run gave ir_drop_mv = 299.545, so the row misses by a factor of 15.

=====================  ==============  ==========  =========  =========
Path                   Worst piece     Devices     Drop (mV)  Time (ns)
=====================  ==============  ==========  =========  =========
VDDH to PMOS source    VDDH.P15.pSD    X$52 X$53   55.31      1.769
VSS to NMOS source     VSS.P1.nSD      X$2 X$3     121.1      3.870
OUT to drain           OUT.P22.pSD     X$59 X$60   299.5      1.769
=====================  ==============  ==========  =========  =========

The NMOS source drop agrees with the 120 mV bounce that the design review
gives. The OUT path dominates, and most of it lies in one resistor, Rred_327
(42.1 ohm), between OUT and the Metal2 strap of the PMOS drains.

The same command over all 15 corners at VDDH 1.32 V and VDDL 0.7 V put
ff_cold highest (8.06 mA, 299.5 mV) and ss_hot lowest (5.75 mA, 216.0 mV).
At ff_cold, VDDL 0.95 V and 1.2 V gave 291.3 and 299.5 mV, so the row is
taken at ff_cold alone.

12.3 Hand estimate
------------------

The estimate multiplies the peak of i(vvddh) in the same run, 8.064 mA at
1.769 ns, by the resistance of the path from OUT to the worst piece. The
path of least resistance through the extracted resistors of OUT in
``cells.spice`` is listed in the following table.

==========  ===============  ===============  ==========
Resistor    From             To               R (ohm)
==========  ===============  ===============  ==========
Rred_327    OUT              OUT.$136.Metal2  42.132
Rred_337    OUT.$136.Metal2  OUT.$139.Metal2  0.727
Rred_343    OUT.$139.Metal2  OUT.$142.Metal2  0.727
Rred_354    OUT.$142.Metal2  OUT.P22.pSD      13.345
Sum                                           56.932
==========  ===============  ===============  ==========

The product, 459.1 mV, is 1.53 times the simulated 299.5 mV. The estimate
runs the whole peak through every resistor, while Rred_354 carries only the
current of its own two fingers, about one twelfth of the PMOS current.
Counted so, the path is 44.70 ohm and the estimate 360.5 mV (1.20 times).
The current in Rred_327 should lie between the load current at that instant
(500 fF times dV(OUT)/dt from the raw file, 6.31 mA, which gives 282.0 mV)
and the peak of i(vvddh), which also feeds the earlier stages. The simulated
figure lies between the two estimates, so an error of a factor of 2 in the
script would show.

12.4 Compact layout
-------------------

On the compact layout of section 11 the row is met. ``signoff sim`` of the
same point on its extracted netlist gave ir_drop_mv = 17.32 with peaks of
10.63 mA from VDDH and 10.94 mA into VSS. The peak grew because the
compact wiring no longer limits the final stage's current. The row is part
of ``signoff/wake_drv.toml`` and is judged in every sign-off run.


13 Shifter for width under mismatch
===================================

The shifter of ``wake_drv`` (``xschem/wake_lsb.sch``) is study variant q2
(``xschem/study/q2/wake_lsb.sch``), with MNBD drawn in five fingers and MPS2
widened to 1.2 um on the extracted netlist (section 13.12). It keeps the two self-cutting mirror
halves of candidate B (section 4) and the VDDL-loss reset of section 6, and
differs from the kept cell (variant b48) in four ways.

* OUT of the cell is taken from QB through an inverter (MPO, MNO). Each edge
  of OUT then passes through one mirror and one step whose speed is set on
  the VDDL side, and the rising edge of OUT is the flip of the latch itself.
* The QB pull-down is strong and sized for mismatch (MNLB 1.0 um, MNBD
  4.0 um), so the latch flips within about 0.45 ns at ss_cold with VDDL
  0.7 V, where the kept cell does not flip within a 2 ns pulse.
* The input device of each half sits above its cut device, so a cut that
  reopens never shares charge with a mirror diode node.
* MNBV, gated by LOSTB, breaks the QB pull-down while VDDL is absent, so OUT
  stays low whatever level IN is held at (design review, third round, T3).

On the schematic the worst width error over the 90 nominal points is 46.0 ps
against 174.9 ps for the kept cell, the width error no longer depends on the
input width, and the fresh-seed mean plus four sigma is at most 86.4 ps
against 296.2 ps. Sections 13.1 to 13.11 were written before the layout,
and every figure in them is on the schematic of the study variant q2.
Section 13.12 gives the layout, the re-centring on the extracted netlist and
the figures of the laid-out block.

13.1 Flip against the end of the pulse
--------------------------------------

In the kept cell the set half pulls DS down, its mirror MPS2 drives the
shifter output LS up, and LS then pulls QB down through MNLB and MNBD. MNBD
has its gate on IN, at the VDDL level, and is 0.3 um wide. The set half cuts
itself only when QB has fallen (MNSC, MPSR). The reset half lifts QB through
MPR2, and QB then pulls LS down through MNLQ and MNQD. The falling edge of LS
therefore has the INB inverter and one latch step more than the rising edge.

The shifter's inner nodes were read from runs of the pulse bench with
``benches/study/nodes.py``, which runs a pulse deck of ``signoff sim`` again
with the inner nets saved. The following table gives the second pulse at the
two worst points of the kept cell, for input widths of 1, 2 and 3.5 ns. Times
run from the IN edge to VDDH/2, QB at the IN fall is a level, and the width
error is signed (OUT wider than IN is positive).

=======================  =====  ===============  =========  ==========  ==========  ==========
Point (VDDH, VDDL 0.7)   Width  QB below VDDH/2  QB at IN   OUT rise    OUT fall    Width
                         (ns)   after IN rise    fall (V)   delay (ps)  delay (ps)  error (ps)
                                (ps)
=======================  =====  ===============  =========  ==========  ==========  ==========
ss_cold, 1.08 V          1.0    never            1.068      821         745         -76.3
ss_cold, 1.08 V          2.0    2271             0.559      821         927         106.4
ss_cold, 1.08 V          3.5    2006             -0.008     822         1024        202.5
fs_cold, 1.32 V          1.0    1209             0.679      450         545         94.6
fs_cold, 1.32 V          2.0    933              -0.003     450         625         174.9
fs_cold, 1.32 V          3.5    933              -0.014     450         629         178.5
=======================  =====  ===============  =========  ==========  ==========  ==========

At ss_cold with VDDL 0.7 V the latch is still flipping when a 2 ns pulse
ends. QB stands at 0.56 V, and DS at 0.37 V, so the set half is still
conducting. The reset half then lifts QB from wherever the flip had brought
it, and the falling edge is the earlier the less QB had fallen. With a 1 ns
pulse QB stays above 1.04 V, OUT is carried by the mirror alone and comes out
76 ps short. With 3.5 ns the flip completes, the falling edge takes the whole
reset path and OUT comes out 203 ps long. The width error thus moves by
279 ps over the input widths of the thesis's range. At fs_cold with VDDH
1.32 V the flip completes after 0.93 ns, so the width error settles at
175 ps, the sum of the INB inverter (146 ps to VDDL/2) and the extra latch
step (QB to LS, 62 ps), less the driver's own asymmetry. On the extracted
netlist every inner node is slower, which is consistent with the same
dependence reaching out to the 2.7 ns input width of finding T10.

The flip also sets the spread over seeds. Over the 40 fresh seeds (seed draw
1001) at ss_cold, VDDH 1.08 V and VDDL 0.7 V, QB crossed VDDH/2 within the
pulse in 13 seeds only. QB at the IN fall ranged from 0.31 to 0.92 V and the
signed width error of the second pulse from 3 to 220 ps, falling by about
19 ps for every 100 mV of QB (correlation -0.62). The seed with the largest
error (sample 10010015, 220 ps) had QB at 0.31 V, and the seed with the
least (sample 10010006, 3 ps) had QB at 0.92 V. MNBD works at a gate drive
just above its threshold, so its mismatch moves the flip by hundreds of
picoseconds.

The first pulse differs from the second through DS, which a pulse leaves
below its settled level. Where the flip stays incomplete, MPSR never turns
on and the diode MPS1 recharges DS only to about one threshold below VDDH.
Where it completes, MNSC reconnects DS to XS, which MNS held at VSS, as QB
rises at the reset, and the shared charge pulls DS down. At ss_cold, VDDH
1.08 V, VDDL 0.7 V, DS starts the second pulse at 0.61 V against 0.95 V on
the settled operating point, and at fs_cold, 1.32 V, at 0.89 V against
1.14 V. The set half therefore fires up to 40 ps later on the first pulse,
and the two pulses' width errors differ by up to 26.2 ps over the 90 nominal
points.

Widening only the QB pull-down completes the flip but leaves the two extra
steps in the falling edge, which attempt bq of section 13.4 shows.

13.2 Circuit
------------

An inverter in the VDDL domain (MPI, MNI) makes INB from IN. The set half
fires on IN. MNS pulls the diode node DS of the mirror MPS1 and MPS2 low
through the cut MNSC, and MPS2 drives the latch node Q up. Q turns on MNLB,
and MNLB, MNBD (gate IN) and MNBV (gate LOSTB) pull QB down. QB drives OUT
through the inverter MPO and MNO, so OUT rises when QB falls. Once QB is low,
MNSC opens the set half and MPSR pulls DS to VDDH. The reset half fires on
INB. MNR pulls DR low through MNRC, MPR2 lifts QB, and OUT falls. QB then
pulls Q down through MNLQ and MNQD (gate INB), MNRC opens the reset half and
MPRR pulls DR to VDDH. No static current flows in either input state.

Both edges of OUT are now of the same kind. The rising edge is a mirror step
(DS, then Q) followed by the QB pull-down, whose current is set by MNBD with
its gate at VDDL. The falling edge is the INB inverter, whose pull-up MPI
works at VDDL, followed by a mirror step (DR, then QB). Both halves keep
their own mirror, so the two mirror steps track over VDDH, and the two VDDL
steps track over VDDL. What remains is the difference between an NMOS (MNBD)
and a PMOS (MPI) step at VDDL 0.7 V, which puts the signed width error at
-46.0 ps at sf_cold and +35.3 ps at fs_cold (VDDH 1.08 V, first pulse).

The enables keep the latch nearly free of fights. At a set, INB has fallen
and turned MNR off by the time Q rises far enough to open MNRC, and the weak
Q pull-down (MNLQ and MNQD, 0.6 um each) opposes MPS2 only until INB has
fallen. At a reset, IN turns MNBD off as it falls, before INB fires the
reset half, so MPR2 meets no opposing device.

Each input device sits above its cut. Between pulses MNSC holds XS at VSS and
MNS isolates DS, so DS keeps the level MPSR gave it during the pulse, and DR
keeps its level in the same way. Over the 90 nominal points the width errors
of the first and second pulse differ by at most 3.4 ps.

With VDDL absent, LOSTB is low and MNBV is off, so nothing can pull QB down
while MPQV, driven by the loss detector of section 6.1, holds QB at VDDH. OUT
is then held low by MNO whatever IN does. A driven IN can still fire the set
half and lift Q, which no longer reaches OUT. With VDDL present LOSTB sits
at VDDH and MNBV is fully on.

13.3 Device sizes
-----------------

The devices of the proposed cell are listed in the following table. The bulk
of MPI is VDDL, that of every other PMOS is VDDH, and that of every NMOS is
VSS. The cell keeps the ports and port order of ``wake_lsb`` (IN OUT VDDL
VDDH VSS) and holds no ideal element.

======  ====  ==============================  ======  ======  ==  ==================
Device  Kind  Function                        w (um)  l (um)  ng  Drain, gate, source
======  ====  ==============================  ======  ======  ==  ==================
MPI     pmos  input inverter                  6.0     0.13    4   INB, IN, VDDL
MNI     nmos  input inverter                  1.5     0.13    1   INB, IN, VSS
MNS     nmos  set input (pull-down)           3.0     0.13    2   DS, IN, XS
MNSC    nmos  set cut                         1.0     0.13    1   XS, QB, VSS
MPS1    pmos  set mirror diode                0.3     0.13    1   DS, DS, VDDH
MPS2    pmos  set mirror output               0.75    0.13    1   Q, DS, VDDH
MPSR    pmos  set diode restore               0.3     0.13    1   DS, QB, VDDH
MNR     nmos  reset input (pull-down)         3.0     0.13    2   DR, INB, XR
MNRC    nmos  reset cut                       1.0     0.13    1   XR, Q, VSS
MPR1    pmos  reset mirror diode              0.3     0.13    1   DR, DR, VDDH
MPR2    pmos  reset mirror output             0.6     0.13    1   QB, DR, VDDH
MPRR    pmos  reset diode restore             0.3     0.13    1   DR, Q, VDDH
MPLQ    pmos  latch, Q pull-up                0.3     0.13    1   Q, QB, VDDH
MNLQ    nmos  latch, Q pull-down              0.6     0.13    1   Q, QB, YQ
MNQD    nmos  Q pull-down enable              0.6     0.13    1   YQ, INB, VSS
MNLW    nmos  weak Q pull-down                0.15    2.0     1   Q, QB, VSS
MPLB    pmos  latch, QB pull-up               0.6     0.13    1   QB, Q, VDDH
MNLB    nmos  latch, QB pull-down             1.0     0.13    1   QB, Q, YB
MNBD    nmos  QB pull-down enable             4.0     0.13    4   YB, IN, YV
MNBV    nmos  QB pull-down, VDDL present      4.0     0.13    2   YV, LOSTB, VSS
MPO     pmos  output inverter                 1.0     0.13    1   OUT, QB, VDDH
MNO     nmos  output inverter                 1.0     0.13    1   OUT, QB, VSS
MNVS    nmos  VDDL sense                      0.15    0.13    1   LOST, VDDL, VSS
MPVP    pmos  LOST pull-up, off leakage       2.0     0.13    2   LOST, VDDH, VDDH
MNVG    nmos  LOST pull-up, gate current      0.5     1.0     1   LOST, VDDH, LOST
MPVI    pmos  LOST inverter                   0.15    1.0     1   LOSTB, LOST, VDDH
MNVI    nmos  LOST inverter                   0.3     0.13    1   LOSTB, LOST, VSS
MPQV    pmos  QB reset on VDDL loss           0.3     0.13    1   QB, LOSTB, VDDH
======  ====  ==============================  ======  ======  ==  ==================

Against the kept cell, MPI, MNS, MNR, MPS2, MNLB and MNBD are wider, MNLQ
and MNQD are narrower (MNQD was 2.0/0.25 um), the order of MNS and MNSC and
of MNR and MNRC is swapped, and MNBV, MPO and MNO are added. The gate width
on IN grows from 6.8 to 14.5 um (MPI, MNI, MNS and MNBD).

The sizes were chosen in trial runs of the nominal corners and of 40 fresh
seeds at ss_cold, VDDH 1.08 V and VDDL 0.7 V, on copies of the pulse decks of
``signoff sim`` with the cell's lines edited (``build/shifter/explore.py``
and the scripts beside it, which are not part of the project). Their
figures are not recorded here, except for one. In a trial cell between q1
and q2 (MNLB and MNBD at 2.0 um, MNS and MNR at 3.0 um), the kit's mismatch
was switched off in every device but one group (instance parameter
``mm_ok=0``). The QB pull-down enable MNBD alone gave a signed seed sigma of
32 ps, against 30 ps with every device varying, and no other group of
devices gave more than 14 ps.
MNBD was therefore widened to 4.0 um and MNLB narrowed to 1.0 um, so that MNLB
at full VDDH drive sets part of the QB pull-down's strength. MPI and MPS2
then centre the width error, and MNO at the width of MPO keeps OUT of the
cell below 0.1 VDDH down to VDDH 0.12 V with VDDL off (section 13.9).

13.4 Attempts
-------------

Every attempt is a study variant under ``xschem/study`` with its own
``wake_lsb.sch``, placed in ``wake_drv`` with the 24/48 um chain of the kept
block, and was run on the full set of section 13.11. The following table
gives each variant's change against b48 and its worst figures. The width
error of the nominal points is the worst of the 90. The fresh-seed figure is
the largest mean plus four sigma of width_stats over the 12 points of the
seed draw 1001, and the locked figure the worst of the 480 runs of the
width_mc row. The width sweep covers 1.5 to 3.5 ns. Every variant converted
at every nominal point, every seed and every input width from 1 ns.

=======  ==========================================  ===========  ==========  ==========  ===========  ========  =====
Variant  Change against b48                          Width, 90    Fresh       width_mc,   Sweep 1.5    Delay     Kept
                                                     points (ps)  mean + 4s   locked      to 3.5 ns    (ns)
                                                                  (ps)        (ps)        (ps)
=======  ==========================================  ===========  ==========  ==========  ===========  ========  =====
b48      the kept cell                               174.9        296.2       203.0       208.5        0.927     now
bq       MNBD 2.0 um (2 fingers), MNLB 1.0 um        245.2        415.9       315.9       250.5        1.080     no
bqr      bq, MPR2 1.2 um (gain 4), MPI 6.0 um        151.2        224.8       208.6       78.2         0.896     no
bqd      bq, transmission gate before MNS (as bd)    130.9        298.9       202.1       134.6        1.081     no
q1       OUT from QB, cuts below, MNBV, first sizes  100.3        179.8       166.3       100.4        1.188     no
q2       q1 resized (section 13.3)                   46.0         86.4        70.4        46.0         0.888     yes
=======  ==========================================  ===========  ==========  ==========  ===========  ========  =====

Attempt bq widens only the QB pull-down. The latch now completes its flip
within the pulse at every corner, and the width error no longer swings with
input width (236 to 253 ps from 1 to 5 ns). It sits on the full imbalance of
section 13.1 instead. Three of the 480 locked runs and five of the 480 fresh
runs exceed 300 ps (worst 338.1 ps), as the trial of finding T1 with MNLB
and MNBD at 1 um foretold.

Attempt bqr adds a faster reset half to bq, a mirror gain of 4 in MPR2 and a
wider INB inverter. At VDDL 0.7 V this balances the edges (worst fresh mean
plus four sigma 224.8 ps at ss_cold, 1.32 V), but at VDDL 1.2 V, where the
INB inverter is fast, the reset half is now too fast and the worst nominal
error moves to 151.2 ps at ss_cold, VDDH 1.08 V, VDDL 1.2 V. The reset
path holds a VDDL step that the set path lacks, so no mirror gain balances
both ends of the VDDL range. It was dropped for that and for the seed
spread, up to 38.1 ps at ss_cold, because MNBD still works at VDDL.

Attempt bqd puts the transmission gate of ``wake_lsbd`` before MNS, so that
the set half sees the same VDDL delay as the reset half. The latch step that
only the falling edge holds remains (worst nominal 130.9 ps), the fresh mean
plus four sigma is 298.9 ps at ss_cold, 1.08 V, and the first and second
pulse differ by up to 41.1 ps. It was dropped.

Attempt q1 is the topology of section 13.2 with sizes near the kept cell's
(MNS and MNR 2.0 um, MNLB and MNBD 2.0 um, MNLQ 1.5 um, MNQD 2.0/0.25 um, MPI
3.0 um, MPS2 0.6 um, MNO 0.5 um). Its nominal figures are balanced over VDDL
and VDDH within 100 ps, and its width error is the same for every input
width. Its seed spread at ss_cold stays large (sigma 33.6 ps fresh and
45.1 ps locked at 1.08/0.7 V), which the trials of section 13.3 traced to
MNBD, and the NMOS step at VDDL (MNBD at 2.0 um) left the sf_cold points
about 100 ps short. It was resized into q2.

13.5 Rows of the proposal
-------------------------

The worst figure of every binding row for variant q2 is listed in the
following table, with the margin to its limit. The nominal rows come from the
corners run, conversion_mc and width_mc from the locked seeds, and the fresh
seeds give the same verdict (480 of 480 converted, worst 64.0 ps).

==============  ==================  =========  =======  ======================================
Row             Worst               Limit      Margin   Where (VDDH, VDDL)
==============  ==================  =========  =======  ======================================
conversion      90 of 90            pass                all 15 corners
conversion_mc   480 of 480          pass                tt, ss_cold, fs_cold, seeds 1 to 40
delay           0.888 ns            3 ns       70 %     ss_cold, 1.08 V, 0.7 V
width           46.0 ps             300 ps     85 %     sf_cold, 1.08 V, 0.7 V
width_mc        70.4 ps             300 ps     77 %     ss_cold, 1.32 V, 0.7 V, sample 6
idle            7.11 nA             20 nA      64 %     tt, 1.32 V, 1.2 V
idle_hot        283.2 nA            400 nA     29 %     ff_hot, 1.32 V, 1.2 V
energy          1.447 pJ            2 pJ       28 %     tt, 1.32 V, 1.2 V
delay_agree     0.005 ps            2 ps                tt, 1.32 V, 0.7 V
width_agree     0.008 ps            2 ps                sf, 1.32 V, 0.7 V
==============  ==================  =========  =======  ======================================

Against b48 the idle_hot figure rises from 259.7 to 283.2 nA and the delay
falls from 0.927 to 0.888 ns. Energy is unchanged (1.450 pJ for b48). The stretch rows are
unchanged in kind. The edge row misses at 135.1 ps (ss_hot, 1.08 V), set by
the chain, and conversion_low gave no value at 6 of 30 points against 12 for
b48, because the bench's may_fail listed no first-pulse crossing then
(section 13.10).

13.6 Mismatch
-------------

The width error over mismatch seeds of variant q2 is listed in the following
table, from ``benches/width_stats.py`` on the values of the fresh (seed draw
1001) and locked (seeds 1 to 40) runs. Sigma is the sample standard deviation
of the width error magnitude, as the row's figure is a magnitude.

=======  ====  ====  ===========  ===========  ===========  ===========  ===========  ===========
Corner   VDDH  VDDL  Fresh mean   Fresh        Fresh mean   Fresh worst  Locked       Locked
         (V)   (V)   (ps)         sigma (ps)   + 4s (ps)    (ps)         mean + 4s    worst (ps)
                                                                         (ps)
=======  ====  ====  ===========  ===========  ===========  ===========  ===========  ===========
tt       1.08  0.7   9.8          7.9          41.5         31.9         42.0         29.7
tt       1.32  0.7   6.8          5.6          29.2         20.5         32.7         27.8
ss_cold  1.08  0.7   18.7         12.4         68.3         47.6         75.1         60.6
ss_cold  1.32  0.7   16.3         12.9         68.0         44.8         70.7         70.4
fs_cold  1.08  0.7   35.7         12.7         86.4         64.0         88.0         63.1
fs_cold  1.32  0.7   34.8         8.6          69.2         53.8         74.4         60.7
=======  ====  ====  ===========  ===========  ===========  ===========  ===========  ===========

The VDDL 1.2 V points lie lower (fresh mean plus four sigma 20.8 to 55.0 ps,
locked worst 40.6 ps). For b48 the same figures were 296.2 ps (fresh, ss_cold,
1.08/0.7 V: mean 113.5 ps, sigma 45.7 ps) and 203.0 ps (locked worst).

At ss_cold the error changes sign between seeds, so the sigma of the
magnitude understates the spread. The signed width error of the 40 fresh
seeds at ss_cold, VDDH 1.08 V and VDDL 0.7 V runs from -37.5 to +47.6 ps with
a standard deviation of about 21 ps (read from the table that ``nodes.py``
prints for those runs), and QB had
reached -0.06 V at every IN fall, having crossed VDDH/2 408 to 458 ps after
the IN rise. If the extracted netlist widened that spread by the factor of
1.7 seen on the kept block, four sigma would come to about 140 ps. That is an
estimate, not a run.

13.7 Width against input width
------------------------------

The width sweep ran the pulse bench at tt_cold, ss_cold, ff_cold, sf_cold,
fs_cold and fs, VDDH 1.08 and 1.32 V, VDDL 0.7 V, for input widths of 1.0,
1.5, 2, 2.5, 3, 3.5 and 5 ns. The bench ends at 19 ns, which leaves a 5 ns
pulse no window after its latest allowed fall, so every sweep run was given
t_stop = 22 ns. The worst width error over the 12 points of each input width,
the worse of the two pulses, is listed in the following table for the kept
cell and the proposal. Every pulse of both converted, 84 of 84 runs each.

========  ====================================  ====================================
Width     b48 (ps)                              q2 (ps)
(ns)
========  ====================================  ====================================
1.0       103.5 at ss_cold, 1.08 V              46.2 at sf_cold, 1.08 V
1.5       162.2 at fs_cold, 1.32 V              46.0 at sf_cold, 1.08 V
2.0       174.9 at fs_cold, 1.32 V              46.0 at sf_cold, 1.08 V
2.5       176.5 at fs_cold, 1.32 V              45.9 at sf_cold, 1.08 V
3.0       184.5 at ss_cold, 1.32 V              45.9 at sf_cold, 1.08 V
3.5       208.5 at ss_cold, 1.32 V              45.8 at sf_cold, 1.08 V
5.0       223.4 at ss_cold, 1.32 V              45.7 at sf_cold, 1.08 V
========  ====================================  ====================================

The inner nodes of q2 at the two points of section 13.1 are listed in the
following table (second pulse). The flip ends in the first half nanosecond
at both points, and the falling edge is the same for every input width.

=======================  =====  ===============  =========  ==========  ==========  ==========
Point (VDDH, VDDL 0.7)   Width  QB below VDDH/2  QB at IN   OUT rise    OUT fall    Width
                         (ns)   after IN rise    fall (V)   delay (ps)  delay (ps)  error (ps)
                                (ps)
=======================  =====  ===============  =========  ==========  ==========  ==========
ss_cold, 1.08 V          1.0    440              -0.061     888         888         -0.2
ss_cold, 1.08 V          2.0    440              -0.061     888         888         0.1
ss_cold, 1.08 V          3.5    440              -0.061     888         888         0.4
fs_cold, 1.32 V          1.0    259              -0.050     492         523         31.2
fs_cold, 1.32 V          2.0    259              -0.050     492         523         31.3
fs_cold, 1.32 V          3.5    259              -0.050     492         524         31.4
=======================  =====  ===============  =========  ==========  ==========  ==========

13.8 Trip-point ratio and halved pull-down
------------------------------------------

``benches/ls_ratio.py`` now holds the drain net of the driving device at
VDDH/2 rather than OUT by name. In the cells of sections 1 and 4 that net is
OUT, and in q2 it is the latch node Q, with QB at VDDH and IN at VDDL as
before. r is the current of MPS2 over that of MNLQ and MNLW. The following
table gives r at VDDH 1.32 V and VDDL 0.7 V for the kept cell and the
proposal, with MNS and MNR at their own width and halved.

=======  ==========  ==========  ==========  ==========
Corner   b48         b48 halved  q2          q2 halved
=======  ==========  ==========  ==========  ==========
ss_cold  4.87        2.51        7.13        4.21
ss       7.14        3.95        9.85        6.30
sf_cold  5.89        3.09        8.28        5.00
=======  ==========  ==========  ==========  ==========

Over seeds 1 to 40 at ss_cold, 1.32 V, r of q2 lies between 5.99 and 8.37,
and between 3.35 and 5.29 halved. Variant q2h is q2 with MNS and MNR at
1.5 um and two fingers each, the fault patch's change. On the schematic it
converted at ss_cold, ss and sf_cold, VDDH 1.08 and 1.32 V, VDDL 0.7 V, and
on all 80 runs of seeds 1 to 40 at ss_cold. Its worst delay was 1.000 ns and
its worst width error over seeds 197.2 ps (ss_cold, 1.08 V, sample 6). Its QB
crossed VDDH/2 525 ps after the IN rise at ss_cold, 1.08 V, against 440 ps
for q2.

The halved kept cell failed conversion on the extracted netlist (section
7.4), which is consistent with a latch that does not complete its flip
within the pulse at ss_cold even at full width (section 13.1). The halved q2
still flips 1.5 ns before the pulse ends, and r halved stays at 4.21 or
more, so the conversion row is not expected to catch the fault on the
extracted netlist of q2. Under finding R1 the fault entry stays and its miss
is listed with these ratios. The design was not weakened to make it fail.

13.9 VDDL loss with IN driven or open
-------------------------------------

``benches/ls_sizing.py --group power`` now also solves the operating point
of the cell with VDDL at 0 V, VDDH at 1.08 and 1.32 V and IN at 0, 0.3, 0.5
and 0.7 V or open (1 GOhm to VSS), at tt, ss_cold and ff_hot, once from OUT
and QB preset low and once high, and fails when OUT exceeds 0.1 VDDH. The
load on OUT is the inverter of section 1.3. The results are listed in the
following table as the largest OUT/VDDH over both VDDH and both starting
states.

=======  ============================================  ============================================
Corner   b48, IN at 0 / 0.3 / 0.5 / 0.7 V / open       q2, IN at 0 / 0.3 / 0.5 / 0.7 V / open
=======  ============================================  ============================================
tt       0.000 / 0.023 / 0.908 / 0.971 / 0.000         below 0.0001 at every level
ss_cold  0.000 / 0.000 / 0.116 / 0.963 / 0.000         below 0.0001 at every level
ff_hot   0.001 / 0.267 / 0.963 / 0.978 / 0.001         below 0.0001 at every level
=======  ============================================  ============================================

The kept cell fails 28 of the 60 runs, as finding T3 describes. The
proposal passes all 60, and its largest OUT/VDDH is 2.9e-6 (ff_hot, 1.08 V,
IN at 0.7 V). The existing runs of the same group, VDDH swept from 1.32 down
to 0.12 V with VDDL off and IN low, give at most 0.081 (ff_hot, at
VDDH 0.12 V), against 0.018 for b48. With VDDL present no static path is
added, and the idle rows of section 13.5 include MNBV.

``benches/vddl_loss.py`` on the netlist of q2 passed all 132 runs. VDDL lost
during a pulse released OUT after at most 1.80 ms (ss_cold, 1.08 V, seed 38)
against the script's limit of 2.5 ms and 1.67 ms for b48 (section 6.3), and
the reset threshold is unchanged (0.12 to 0.25 V). In q2 OUT is released by
the loss reset at every corner, where in b48 the latch mostly released on
its own leakage (0.02 ms nominal at ss_cold, 1.08 V, now 1.47 ms). The
likely cause is the leakage of the wider QB pull-down, which holds QB low
until MPQV lifts it. With VDDL applied after VDDH, OUT stayed below 54 mV
while VDDH came up and below 6 uV as VDDL came up, and the first pulse
converted at every point.
``ls_sizing.py --group ramp`` still gives 0.534 (tt) and 0.584 (ss_cold) on
the 10 ns VDDH ramp, so finding B2 stays open, and 0.000 on the 1 us ramps
(0.032 at ss_cold for b48, section 6.7).

13.10 Limitations
-----------------

* Every figure is on the schematic. The extracted netlist will be slower on
  the inner nets, and the mean plus four sigma of section 13.6 is an
  estimate there. The layout should keep DS, DR, Q, QB and YB short.
* The halved pull-down fault is not expected to fail conversion on the
  extracted netlist of q2 (section 13.8), so it becomes a listed miss under
  finding R1.
* The gate load on IN grows from 6.8 to 14.5 um, and idle_hot keeps 29 %
  margin.
* The release after a VDDL loss now rests on the loss reset at every corner
  (1.80 ms worst against the script's 2.5 ms).
* With VDDL absent and IN driven high, the set half still fires and its
  mirror draws current from VDDH. OUT stays low, and no figure of that
  current was taken.
* At the time of these runs the pulse bench's may_fail listed no first-pulse
  crossing (first_rise, first_fall and the four first-pulse edge levels), so
  a run whose first pulse was lost gave no value instead of converted = 0.
  This voided runs of the stretch row conversion_low here. The may_fail
  lists of signoff/wake_drv.toml, signoff/study.toml and
  signoff/crossings.toml now name them.
* The width sweep needed t_stop = 22 ns for the 5 ns input.

13.11 Commands
--------------

The study netlists were written with ``make build/netlist/study/NAME.spice``
for NAME in bq, bqr, bqd, q1, q2 and q2h. Every variant V of section 13.4,
and b48, was run with the following commands, and its seed statistics read
with ``benches/width_stats.py``.

::

    signoff sim signoff/study.toml pulse idle -D variant=V --samples 0 -j 3 --out build/shifter/V/corners
    signoff sim signoff/study.toml pulse -D variant=V --corner tt_cold,ss_cold,ff_cold,sf_cold,fs_cold,fs \
        --at width=1n,1.5n,2n,2.5n,3n,3.5n,5n --at vddl=0.7 --at t_stop=22n --samples 0 -j 3 --out build/shifter/V/widths
    signoff sim signoff/study.toml pulse -D variant=V --corner tt,ss_cold,fs_cold --samples 40 --seed 1001 -j 3 \
        --out build/shifter/V/fresh
    signoff sim signoff/study.toml pulse -D variant=V --corner tt,ss_cold,fs_cold --samples 40 -j 3 --out build/shifter/V/locked
    build/venv/bin/python benches/width_stats.py build/shifter/V/fresh/spec/values.csv
    build/venv/bin/python benches/width_stats.py build/shifter/V/locked/spec/values.csv

The inner nodes of sections 13.1 and 13.7 came from the following commands,
with ``--latch Q`` and variant q2 for the proposal.

::

    signoff sim signoff/study.toml pulse -D variant=b48 --corner ss_cold,fs_cold --at vdd=1.08,1.32 --at vddl=0.7 \
        --at width=1n,2n,3.5n --at t_stop=22n --samples 0 -j 3 --out build/shifter/b48/mechanism
    build/venv/bin/python benches/study/nodes.py --jobs 3 --out build/shifter/b48/mechanism/nodes \
        build/shifter/b48/mechanism/spec/pulse/{ss_cold_t_stop_22n_vdd_1.08,fs_cold_t_stop_22n_vdd_1.32}_vddl_0.7_width_*
    build/venv/bin/python benches/study/nodes.py --jobs 3 --out build/shifter/b48/fresh_nodes \
        build/shifter/b48/fresh/spec/pulse/ss_cold_vdd_1.08_vddl_0.7_sample_*
    build/venv/bin/python benches/study/nodes.py --jobs 3 --latch Q --out build/shifter/q2/fresh_nodes \
        build/shifter/q2/fresh/spec/pulse/ss_cold_vdd_1.08_vddl_0.7_sample_*
    build/venv/bin/python benches/study/nodes.py --jobs 3 --latch Q --out build/shifter/q2/corners/nodes \
        build/shifter/q2/corners/spec/pulse/{sf_cold,fs_cold}_vdd_1.08_vddl_0.7

The trip-point ratio, the halved pull-down and the VDDL-off runs came from
the following commands.

::

    build/venv/bin/python benches/ls_ratio.py --cell wake_lsb --jobs 3 --out build/shifter/q2/ratio \
        build/shifter/q2/corners/spec/pulse/{ss_cold,ss,sf_cold}_vdd_1.32_vddl_0.7
    build/venv/bin/python benches/ls_ratio.py --cell wake_lsb --jobs 3 --out build/shifter/b48/ratio \
        build/shifter/b48/corners/spec/pulse/{ss_cold,ss,sf_cold}_vdd_1.32_vddl_0.7
    build/venv/bin/python benches/ls_ratio.py --cell wake_lsb --jobs 3 --out build/shifter/q2/ratio_seeds \
        build/shifter/q2/locked/spec/pulse/ss_cold_vdd_1.32_vddl_0.7_sample_*
    signoff sim signoff/study.toml pulse -D variant=q2h --corner ss_cold,ss,sf_cold --at vdd=1.08,1.32 --at vddl=0.7 \
        --samples 0 -j 3 --out build/shifter/q2h/nominal
    signoff sim signoff/study.toml pulse -D variant=q2h --corner ss_cold --at vddl=0.7 --samples 40 -j 3 \
        --out build/shifter/q2h/locked
    build/venv/bin/python benches/study/nodes.py --jobs 3 --latch Q --out build/shifter/q2h/nominal/nodes \
        build/shifter/q2h/nominal/spec/pulse/{ss_cold,ss,sf_cold}_vdd_1.*_vddl_0.7
    awk '/^\.subckt wake_lsb /,/^\.ends/' build/netlist/study/q2.spice > build/shifter/q2/wake_lsb.spice
    build/venv/bin/python benches/ls_sizing.py --group power --cell wake_lsb --netlist build/shifter/q2/wake_lsb.spice \
        --out build/shifter/q2/power --jobs 3
    build/venv/bin/python benches/ls_sizing.py --group power --cell wake_lsb --netlist build/netlist/wake_lsb.spice \
        --out build/shifter/b48/power --jobs 3
    build/venv/bin/python benches/ls_sizing.py --group ramp --cell wake_lsb --netlist build/shifter/q2/wake_lsb.spice \
        --out build/shifter/q2/ramp --jobs 3
    build/venv/bin/python benches/vddl_loss.py --netlist build/netlist/study/q2.spice --seeds 40 \
        --out build/shifter/q2/vddl_loss --jobs 3

13.12 Layout and re-centring
----------------------------

The block is drawn by ``layout/block.py`` from the floorplan in
``layout/wake_drv.py`` (section 11). Section 11 describes the layout of
commit 5199417, whose shifter was b48; this section gives the layout of the
kept shifter. Its picture is ``doc/wake_drv_layout.png``, written by
``make picture`` (``layout/picture.py``) from ``build/gds/wake_drv.gds``.

Three changes were needed to place q2 within the stretch row's 400 um2.

* MNBD is drawn in five fingers of 0.8 um instead of four of 1.0 um, the
  same 4.0 um. With an odd finger count its two ends lie on different nets
  (YV and YB), so MNBV, MNBD and MNLB share one diffusion, and YV and YB
  stay on it without a track. With four fingers both ends of MNBD lie on YV,
  and MNBV needed a stack and a track of its own. On the schematic, with
  MPS2 still at 0.75 um, the nominal worst width became 50.3 ps against
  46.0 ps for the study variant (sf_cold, 1.08/0.7 V), the worst delay
  0.898 ns against 0.888 ns and the energy 1.450 pJ against 1.447 pJ
  (``signoff sim signoff/wake_drv.toml pulse idle --schematic --samples
  0``).
* MPSR shares the DS strip of MPS1, and MNO shares the VSS strip of MNQD, so
  the PMOS stack is MPS2, MPS1, MPSR and the NMOS stack MNLQ, MNQD, MNO.
* The track assignment of the generator now also tries the nets of each
  level in other orders (right edge first, and 200 draws with seed 1) and
  keeps the order that gives the lowest PMOS row; the left edge rule wins a
  tie (``assign_tracks`` in ``layout/block.py``, with tests in
  ``tests/test_block.py``). With the left edge rule alone, the driver's S2
  track was forced to level 6 over MP3, and the block was 34.52 by 11.78 um
  (407 um2). The orders of the stacks in both rows were chosen by trial
  runs of the generator, kept outside the project.

The block is 34.52 by 11.43 um, 394.56 um2, against 33.07 by 11.43 um
(377.99 um2) for b48. The following table gives the wiring capacitance of
the shifter and driver nets, from ``build/venv/bin/python
benches/shifter_nets.py build/pex/wake_drv.spice --nets NETS`` on the
extraction of ``make extract`` at commit f7dfd99 (section 11.7 explains the
columns). The b48 figures are those of section 11.7, where the latch node
that q2 calls Q was the shifter output LS.

=====  ===================================  ===========  ===========  ===========  ===========
Net    Function in q2                       b48 total    q2 ground    q2 coupling  q2 total
                                            (fF)         (fF)         (fF)         (fF)
=====  ===================================  ===========  ===========  ===========  ===========
1_INB  input inverter output (VDDL)         10.148       1.025        7.456        8.481
1_DS   set mirror gate                      6.198        0.400        2.332        2.732
1_DR   reset mirror gate                    5.705        0.403        1.656        2.059
1_Q    latch node Q (set mirror output)     15.694       1.227        7.037        8.264
1_QB   latch node QB                        13.793       2.485        8.017        10.502
LS     shifter output (MPO, MNO)            --           0.718        2.857        3.575
1_XS   between MNS and MNSC                 2.402        0.165        0.376        0.541
1_XR   between MNR and MNRC                 2.253        0.168        0.365        0.533
1_YQ   between MNLQ and MNQD                2.413        0.058        0.064        0.122
1_YB   between MNLB and MNBD                2.424        0.116        0.670        0.786
1_YV   between MNBD and MNBV                --           0.393        0.740        1.133
2_S1   driver stage 1 output                4.309        0.605        2.149        2.754
2_S2   driver stage 2 output                6.294        1.521        2.997        4.517
2_S3   driver final stage input             13.086       3.533        5.765        9.298
=====  ===================================  ===========  ===========  ===========  ===========

Q carries 8.26 fF, about twice the 4 fF that the review of q2 gave as its
budget (design review, section 7, Q1). Its track runs 10 um from MNRC to
MPLB, because Q joins four gates and four drains spread over both rows.
The hand estimate of ``build/venv/bin/python -m witrail.handcap --gds
build/gds/wake_drv.gds --cell wake_drv --net 1_Q --extracted
build/pex/wake_drv.spice`` is 5.65 fF (Metal2 1.59 fF, Metal3 2.38 fF), a
ratio of 1.46 against the extraction, inside the check's band of 0.67 to
1.5.

On the first extraction, with MPS2 at 0.75 um, every nominal point gave a
shorter output than input: the signed width error was -165 ps at sf_cold,
-102 ps at ss_cold, -64 ps at tt and -6 ps at fs_cold (VDDH 1.08 V, VDDL
0.7 V; ``signoff sim signoff/wake_drv.toml pulse --corner
sf_cold,ss_cold,fs_cold,tt --at vdd=1.08 --at vddl=0.7 --samples 0``). The
rising edge of OUT waits for Q, and Q's wiring slows it, as the review
predicted at 13 to 14 ps per fF. Over the locked seeds the worst was
240.1 ps (sf_cold, 1.08 V, seed 14; mean plus four sigma 271.0 ps). MPS2,
which charges Q, was then widened in copies of the 90 nominal extracted runs
(the device's w changed in the extracted netlist, its wiring kept). The
worst magnitude over the 60 points with VDDL 0.7 and 1.2 V was 165.1 ps at
0.75 um, 116.5 ps at 1.0 um and 95.5 ps at 1.2 um, where the most positive
error is +85.9 ps (fs_cold, 1.08 V) and the most negative -95.5 ps (sf_cold,
1.08 V). MPS2 is 1.2 um in ``xschem/wake_lsb.sch``. On the schematic the
worst nominal width became 70.5 ps (fs_cold, 1.08/0.7 V), and every row of
``signoff sim signoff/wake_drv.toml pulse idle --schematic --samples 0``
held, except the stretch rows edge and conversion_low, which missed before
as well.

The spread between fs_cold and sf_cold, about 180 ps of signed error, is
left: the rising edge passes the QB pull-down (three NMOS in series) and
the falling edge the PMOS MPR2, so slow NMOS with fast PMOS shortens the
output and the opposite corner lengthens it. Re-centring MPS2 only places
that spread about zero.

13.13 Fresh-seed score
----------------------

``make mc`` runs the pulse bench on 200 mismatch samples that are not the
locked ones (seed 1212, samples 12120001 to 12120200, each deck seeded with
its sample number) at tt, ss_cold, fs_cold and sf_cold, VDDH 1.08 and
1.32 V, VDDL 0.7 V, on the extracted netlist, and ``benches/width_stats.py``
prints the mean, the sample sigma (n - 1), the mean plus four sigma and the
worst width error of each point. The design target is a mean plus four
sigma of at most 300 ps at every point, with every sample converting; the
score never gates CI. A point that misses it is printed as a
``witrail:miss:`` row.

The score was run twice: on the extracted b48 block of commit 5199417 with
the two-pulse bench of this issue (its extracted netlist and GDS copied into
a checkout of the issue branch, ``make mc MC_CORNERS=tt,ss_cold,fs_cold
SIM_JOBS=4``), and on the kept block at commit f7dfd99 (``make mc
SIM_JOBS=4``). The figures are listed in the following table, with the
number of samples over 300 ps after each. Every sample converted in both
runs.

=======  ====  =====================================  =====================================
Corner   VDDH  b48: mean / sigma / mean+4s / worst    q2: mean / sigma / mean+4s / worst
         (V)   (ps), over 300 ps                     (ps), over 300 ps
=======  ====  =====================================  =====================================
tt       1.08  115.0 / 32.2 / 244.1 / 219.8, 0        18.1 / 13.1 / 70.4 / 60.0, 0
tt       1.32  147.3 / 33.0 / 279.2 / 238.8, 0        12.3 / 8.2 / 45.3 / 42.6, 0
ss_cold  1.08  131.4 / 64.4 / 388.9 / 380.5, 3        33.9 / 23.3 / 127.2 / 126.2, 0
ss_cold  1.32  78.6 / 41.7 / 245.4 / 275.1, 0         31.4 / 21.2 / 116.1 / 117.7, 0
fs_cold  1.08  183.1 / 34.4 / 320.8 / 294.6, 0        85.8 / 19.4 / 163.6 / 136.9, 0
fs_cold  1.32  243.0 / 35.5 / 384.9 / 339.2, 13       59.4 / 14.7 / 118.3 / 95.0, 0
sf_cold  1.08  not run                                93.0 / 28.3 / 206.1 / 183.6, 0
sf_cold  1.32  not run                                84.2 / 24.7 / 183.1 / 159.8, 0
=======  ====  =====================================  =====================================

Before the change three points missed the target (ss_cold at 1.08 V with
388.9 ps, fs_cold at 1.08 V with 320.8 ps and at 1.32 V with 384.9 ps), and
16 samples were over 300 ps (worst 380.5 ps, ss_cold, 1.08 V, sample
12120072). After it every point meets the target, the largest mean plus
four sigma is 206.1 ps (sf_cold, 1.08 V) and the worst sample 183.6 ps
(sample 12120186). The sigma fell by a factor of 1.8 to 4.0 at every point.

13.14 Width against pulse length
--------------------------------

``make width-sweep SIM_JOBS=4`` ran both pulses of the pulse bench at input
widths of 1, 1.5, 2, 2.5, 3, 3.5 and 5 ns at all 15 corners, VDDH 1.08 and
1.32 V and VDDL 0.7 and 1.2 V, on the extracted netlist of commit f7dfd99,
420 runs in all. The targets are conversion of every pulse from 1 ns and a
width error of at most 300 ps from 1.5 to 3.5 ns. Every pulse met them. The
worst width error at each input width is listed in the following table.

==========  ========================  ========================
Width (ns)  First pulse (ps)          Second pulse (ps)
==========  ========================  ========================
1.0         96.26, sf_cold 1.08/0.7   85.90, sf_cold 1.08/0.7
1.5         94.06, sf_cold 1.08/0.7   83.71, sf_cold 1.08/0.7
2.0         93.96, sf_cold 1.08/0.7   83.57, sf_cold 1.08/0.7
2.5         93.89, sf_cold 1.08/0.7   83.47, sf_cold 1.08/0.7
3.0         93.84, sf_cold 1.08/0.7   83.40, sf_cold 1.08/0.7
3.5         93.80, sf_cold 1.08/0.7   83.32, sf_cold 1.08/0.7
5.0         93.70, sf_cold 1.08/0.7   83.13, sf_cold 1.08/0.7
==========  ========================  ========================

The error changes by at most 2.8 ps between 1 and 5 ns, so the falling edge
no longer depends on the input width (design review, T10). For the b48
block, finding T10 records 392 ps at 3.5 ns (fs_cold, VDDL 0.7 V) and
finding T9 a lost 1 ns pulse; this sweep was not run on b48's extracted
netlist.

13.15 Sign-off before and after
-------------------------------

The following table gives the worst figure of every row of
``signoff run signoff/wake_drv.toml`` on the extracted netlist, before the
change (commit 5199417, shifter b48, whose pulse bench judged the second
pulse only) and after it (commit f7dfd99, shifter q2, both pulses judged).
The after run passed every check except the faults check, whose
halved pull-down entry stands in ``signoff/pending`` (design review, section
7, Q2); its spec check took 1074 s and its faults check 719 s on eight
cores.

================  ==========  ===============  ===============  ===========================
Row               Limit       b48, 5199417     q2, f7dfd99      Margin after, where
================  ==========  ===============  ===============  ===========================
conversion        1           1                1                every point converts
conversion_mc     1           1                1                480 of 480 samples
idle              20 nA       6.36 nA          7.29 nA          64 %, tt 1.32/1.2 V
idle_hot          400 nA      245.2 nA         284.2 nA         29 %, ff_hot 1.32/1.2 V
delay             3 ns        1.259 ns         1.392 ns         54 %, ss_cold 1.08/0.7 V
width             300 ps      251.6 ps         94.0 ps          69 %, sf_cold 1.08/0.7 V
width_mc          300 ps      299.95 ps        126.5 ps         58 %, fs_cold 1.08/0.7 V, 18
energy            2 pJ        1.709 pJ         1.701 pJ         15 %, tt 1.32/1.2 V
delay_agree       2 ps        0.0050 ps        0.0050 ps        sf_hot 1.08/1.2 V
width_agree       2 ps        0.0091 ps        0.0096 ps        tt_hot 1.08/0.7 V
after_pulse       0.1 VDDH    5.3e-6 VDDH      5.3e-6 VDDH      ff_hot 1.08/1.2 V
width_mc_sf       300 ps      --               158.0 ps         47 %, sf_cold 1.08/0.7 V, 14
conversion_mc_sf  1           --               1                80 of 80 samples
ir_drop           20 mV       17.32 mV         17.25 mV         14 %, ff_cold 1.32/0.7 V
area (stretch)    400 um2     377.99 um2       394.56 um2       1.4 %
edge (stretch)    100 ps      156.84 ps        155.53 ps        missed, ss_hot 1.08/0.7 V
conversion_low    1           0                0                missed at 14 of 30 points
(stretch)
================  ==========  ===============  ===============  ===========================

The locked width_mc points on the same seeds 1 to 40 are listed in the
following table as the worst width error at each corner, over both VDDH and
both VDDL (``benches/width_stats.py build/signoff/wake_drv/spec/values.csv``
after each run).

=========  ====================  ====================
Corner     b48, 5199417 (ps)     q2, f7dfd99 (ps)
=========  ====================  ====================
tt         198.24                56.16
ss_cold    261.27                83.99
fs_cold    299.95                126.53
sf_cold    not drawn             157.98
=========  ====================  ====================

The delay grew by 0.13 ns at ss_cold, where the rising edge now passes Q,
QB and the output inverter of the shifter. The extracted edge of 155.53 ps
(ss_hot, 1.08/0.7 V) is 14.2 % above the schematic's 136.18 ps at the same
point (``signoff sim signoff/wake_drv.toml pulse idle --schematic --samples
0`` at f7dfd99). idle_hot grew by 39 nA; the
review of q2 traced 24 nA of it (VDDH current with IN low at ff_hot, on the
schematic) to the added devices. The block grew by 16.6 um2 for the three
added devices.

One extracted pulse run of the kept block took 14.05 s of CPU on one core
(ss_cold, VDDH 1.08 V, VDDL 0.7 V, nominal, the run deck of the f7dfd99
sign-off run repeated with ngspice alone; 13.47 s with MPS2 at 0.75 um),
against the 4.1 s that architecture section 13 plans. The sign-off of
wake_drv therefore takes about 30 minutes and 240 core-minutes on eight
cores, against the 10 minutes and 60 core-minutes of its row there. A
coarser output step of the transient (50 ps instead of 20 ps, which also
sets ngspice's largest internal step) cut the run to 7.68 s but moved the
edge by 7.7 ps and the delay by 2.5 ps, and 100 ps cut it to 5.38 s and
moved the edge by 61 ps, so the bench keeps its step. The miss is listed as
``witrail:miss:ci_budget_wake_drv``.

13.16 Power states of the kept block
------------------------------------

``make power-states POWER_STATES_JOBS=8`` was started on the extracted
netlist of commit f7dfd99 and stopped after 285 of its 492 runs, to leave
the machine to CI within the session's time. The runs made cover tt,
ss_cold and ff_hot with VDDH brought up first (vddl_first 0), the nominal
run and seeds up to 40; the order with VDDL first was not reached. The
figures below are the worst over those 285 runs, read from their run logs;
they are not the complete table of section 9.4.

====================  ========  ========  ========  ============
Figure                tt        ss_cold   ff_hot    Limit
====================  ========  ========  ========  ============
off_ratio             0.3078    0.1726    0.0135    0.1 max
off_max_v (V)         0.1033    0.1042    0.0573    none
first_converted       1         1         1         1 min
first_width_error_ps  52.9      77.4      9.6       300 max
====================  ========  ========  ========  ============

The first pulse after power-up, which reached 394.7 ps on the b48 block,
stays within 77.4 ps here (ss_cold, VDDH 1.32 V, VDDL 0.7 V, seed 14), so
the flip of q2 also holds after a long idle. OUT during the VDDH ramp got
worse at tt (0.3078 VDDH at VDDH 1.08 V, VDDL 0.7 V, seed 40, against
0.2157 for b48), while the largest OUT stays near 0.1 V. The review of q2
traced this state to the driver chain (design review, section 7, Q4), and
it stays listed as ``witrail:miss:power_up_vddl_off``; the row
``witrail:miss:first_pulse_width`` stays until the run is complete.
