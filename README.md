# witrail

witrail is a Python library of layout primitives for the IHP SG13G2 process,
drawn with klayout.db from the kit's own layer and rule files, and the gated
wake driver `wake_drv` built from them. The driver carries a 2 ns gating pulse
from an always-on VDDL domain (0.7 to 1.2 V) into the 1.2 V domain through a
current-mirror level shifter, and drives the 500 fF gate of an LNA switch
through a tapered inverter chain.

## 1 Commands

Two commands do all set-up on a fresh machine, from the project's root.

| Command        | Does |
|----------------|------|
| `make wake_drv` | creates the Python environment in build/venv, draws every layout into build/gds, netlists every schematic into build/netlist, writes the LEF abstract into build/lef and the datasheet's static sections into build/datasheet |
| `make check`    | runs the main job, the project's tests (pytest and the Verilog model's own testbench) and then `make signoff`, which renders the datasheet's figures from the sign-off report |

CI runs `bash .ci/run`, which installs what is missing and calls `make check`.
Design runs outside CI are listed in the following table. Their figures are
in doc/design_notes.rst, and the benches are described in doc/benches.rst.

| Command          | Runs |
|------------------|------|
| `make ls-sizing`  | the level shifter over corners and supplies |
| `make ls-power`   | the kept shifter with VDDL off, from both starting states and with IN held at 0 to 0.7 V or open |
| `make sizing`     | the slow-input inverter model, its fit and the driver taper against ngspice |
| `make slow-edge`  | the delay of a slower input edge, model against ngspice |
| `make compare`    | shifter candidates A, B and B with a matched delay inside wake_drv |
| `make tradeoff`   | the driver's final stage swept against idle, energy and edge |
| `make baseline`   | a cross-coupled shifter against candidate A |
| `make ls-power-a`, `make ls-ramp` | candidate A with VDDL off, and VDDH ramps from 0 V |
| `make vddl-loss`  | the kept shifter when VDDL is lost during a pulse |
| `make corners`    | every row at every locked corner on the extracted netlist |
| `make crossings`  | the pulse bench at the crossings of the ranges, on the extracted netlist |
| `make power-states` | VDDH power-up with VDDL off and the first pulse after it, over 40 seeds |
| `make shifter-nets`, `make width-stats` | the shifter's extracted net capacitances, and the width error on a fresh draw of 40 seeds |
| `make verilog-check` | the behavioural model's own testbench in Icarus Verilog |
| `make mc`         | the width error on 200 fresh seeds (seed 1212) at tt, ss_cold, fs_cold and sf_cold, VDDH 1.08 and 1.32 V, VDDL 0.7 V, on the extracted netlist, scored by mean + 4 sigma against 300 ps |
| `make width-sweep` | both pulses of the pulse bench at input widths of 1 to 5 ns at every corner, VDDH 1.08 and 1.32 V, VDDL 0.7 and 1.2 V, on the extracted netlist |
| `make picture`    | the picture of the block's layout, doc/wake_drv_layout.png, from build/gds/wake_drv.gds |
| `signoff sim signoff/wake_drv.toml pulse --corner tt --schematic` | one bench at one corner |

The block is signed off on its extracted netlist. `make extract` runs
klayout-pex 0.6.12 (2.5D engine, RC mode, TICER reduction) in a Python 3.12
environment under `$HOME/.local/share/witrail/kpex`, which make creates when
it is missing, and writes build/pex/wake_drv.spice with its report
build/pex/wake_drv.report. `make handcheck` compares one net's extracted
capacitance with a hand estimate from the kit's layer stack.

## 2 Tools

The project needs the following tools on the machine.

| Tool | Used for |
|------|----------|
| Icarus Verilog (`iverilog`, `vvp`) | the behavioural model's tests |
| `signoff` | the project's sign-off: the kit's DRC, LVS, extraction and the specification table |
| KLayout (klayout.db, `klayout -zz`) | drawing, and the XOR against the kit's PCells |
| xschem | schematics and netlists |
| ngspice | simulation with the kit's models |
| Magic and Netgen | extraction and LVS inside `signoff` |
| klayout-pex (PyPI, Python 3.12) | the extracted netlist that sign-off simulates |

The kit is read from `$PDK_ROOT/ihp-sg13g2`. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. A last line of `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, which CI prints.

## 3 Drawing a primitive

    python -m witrail mos --dev sg13_lv_nmos --w 2.0 --l 0.13 --nf 4 -o build/n4.gds

The device cell holds the kit's device layers, the source and drain contacts
and one Metal1 strip per diffusion. Gate contacts and straps are drawn by the
cell that places the device, so the device cell stays comparable with the
SG13_dev PCell of the same w, l and ng.

A guard ring is added around the top cell of a GDS with the ring command, and
the result is marked as a block of that ring's kind.

    python -m witrail ring --kind ptap --around build/pair.gds

The project's own layout rule requires that every cell marked as a block is
enclosed by a closed, contacted ring of its kind: an Activ ring with one
opening, covered by Metal1, with contacts along every side of the opening,
with its implant (ptap) or well (ntap), and with every other Activ, GatPoly,
Cont and, for ptap, NWell shape inside the opening. It is checked by

    python -m witrail check-rings build/gds/wake_ls.gds

which prints one line per block and exits non-zero when a block is not
enclosed or when the GDS holds no block. `make check` runs it on wake_ls.

The LEF abstract of a block is written from its GDS and its xschem symbol.

    python -m witrail lef build/gds/wake_drv.gds --cell wake_drv --symbol xschem/wake_drv.sym \
        --power VDDL,VDDH --ground VSS -o build/lef/wake_drv.lef

Each pin of the symbol takes its direction from the pin's `dir` attribute and
must be labelled on metal in the cell. Its port is the metal under the label,
and all other metal becomes obstruction. Pins named by `--power` and
`--ground` are given USE POWER and USE GROUND, and the others USE SIGNAL.
A pin with no label, or a label with no metal under it, is an error.
`make lef` writes the same file, and the committed copy is lef/wake_drv.lef.

## 4 Layout

| Folder | Contents |
|--------|----------|
| witrail/  | the layout library and its command line |
| layout/   | the cell generators |
| xschem/   | schematics, symbols and sample netlists |
| benches/  | ngspice decks and their scripts |
| signoff/  | sign-off configurations, locked limits and the pending list |
| doc/      | design notes and the design review table |
| tests/    | pytest suites, tests/cases (own inputs), tests/fixtures, tests/faults |
