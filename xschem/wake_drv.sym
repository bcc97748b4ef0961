v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  wake_drv.sym   symbol of the gated wake driver
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
verilog_format="@symname #(.RISE_PS(@rise_ps), .FALL_PS(@fall_ps)) @name (@@IN, @@OUT, @@VDDL, @@VDDH, @@VSS);"
template="name=x1 rise_ps=442 fall_ps=467"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDDL dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=VDDH dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -30 -5 0 0 0.25 0.25 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {rise_ps=@rise_ps fall_ps=@fall_ps} 65 65 0 0 0.15 0.15 {layer=13}
T {IN} -55 -6 0 0 0.15 0.15 {}
T {OUT} 55 -6 0 1 0.15 0.15 {}
T {VDDL} -25 -55 0 0 0.15 0.15 {}
T {VDDH} 15 -55 0 0 0.15 0.15 {}
T {VSS} -8 45 0 0 0.15 0.15 {}
