* A hand-written stand-in of a flattened model file for tests/models/test_char_tools.py
* (rchar/modeltrim.py): parameters, a top-level model, four device subcircuits, one of
* which calls another.
.param tox = 4.1e-9
+ vth0_shift = 0.0
.model dz d is=1e-15
.subckt nfet_a d g s b w=1 l=0.15
M0 d g s b nfet_a__model w={w} l={l}
.model nfet_a__model nmos level=54 tox={tox}
.ends nfet_a
.subckt pfet_b d g s b w=1
X0 d g s b pfet_b_base w={w}
.ends pfet_b
.subckt pfet_b_base d g s b w=1
M0 d g s b pfet_b__model w={w}
.model pfet_b__model pmos level=54
+ tox={tox}
.ends pfet_b_base
.subckt unused_c d g s b
M0 d g s b unused_c__model
.model unused_c__model nmos level=54
.ends unused_c
.param after = 1
