* A hand-written stand-in of a flattened model file for tests/models/test_char_tools.py
* (flow/modeltrim.py): parameters (used, used through another, unused), top-level models,
* four device subcircuits (one calls another), binned cards at two gate lengths and a
* commented line inside a card.
.option scale=1.0u
.param tox_base = 4e-9
.param tox = {tox_base+0.1e-9}
+ vth0_shift = 0.0
.param unused_p = 7
.model dz d is=1e-15
.model dused d is=2e-15
.subckt nfet_a d g s b w=1 l=0.15
M0 d g s b nfet_a__model w={w} l={l}
D0 b d dused
.model nfet_a__model.1 nmos level=54 lmin=1.45e-07 lmax=1.55e-07
+ tox={tox}
.model nfet_a__model.2 nmos level=54 lmin=4.95e-07 lmax=1.005e-06
* a commented line inside the card
+ tox={tox}
.ends nfet_a
.subckt pfet_b d g s b w=1
X0 d g s b pfet_b_base w={w}
.ends pfet_b
.subckt pfet_b_base d g s b w=1
M0 d g s b pfet_b__model w={w}
.model pfet_b__model pmos level=54
+ tox={tox} dvt0={vth0_shift}
.ends pfet_b_base
.subckt unused_c d g s b
M0 d g s b unused_c__model
.model unused_c__model nmos level=54 toxe={unused_p}
.ends unused_c
.param after = 1
