v {xschem version=3.4.7 file_version=1.2
* ==============================================================================
*  two_ports.sym   test symbol with one input and one output
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=out}
T {@symname} -30 -5 0 0 0.2 0.2 {}
