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
1.32 V (architecture, section 3.4). ``make ls-power`` sweeps VDDH from 1.32 V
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
