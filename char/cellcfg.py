"""What the Verilog models cannot tell the characteriser (docs/leaves.md).

Everything else (functions, three_state conditions, arcs, unateness, the side
inputs of each arc, the leakage states) is derived from cells/<f>/<cell>.v.
"""
from rchar.liberty import FF_GROUP, LATCH_GROUP  # noqa: E402


# Dual-rail select cells: complement pin -> true pin.  The benches drive the
# complement as the exact logical complement of the true pin (same ramp, opposite
# direction, coincident 50 % points); the Liberty states this assumption.
COMPLEMENT = {
    'mux2': {'S_B': 'S'},
    'mux2i': {'S_B': 'S'},
    'mux4': {'S0_B': 'S0', 'S1_B': 'S1'},
    'mux4i': {'S0_B': 'S0', 'S1_B': 'S1'},
    'einvd': {'E_B': 'E'},
    'lat': {'G_B': 'G'},
}

# Bus keeper: the single pin is an inout held by a weak feedback loop.  No
# function, no arcs; Liberty pin attribute driver_type : bus_hold.
BUSHOLD = {'bushold'}

# Cells without logic (no Verilog function needed): area, footprint, leakage.
NOLOGIC = {'tap', 'endcap', 'spacer', 'decap'}

# Sequential cells (their models have a $setuphold): the Liberty state group and the output
# functions over the pins and IQ/IQ_N.  The arcs, constraints and states come from the
# model (char/rchar/sequential.py), which also checks this description against the model
# along the walk of flow/func/sequence.py before it is written.
SEQUENTIAL = {
    'dff': {'group': (FF_GROUP, {'clocked_on': 'CLK', 'next_state': 'D'}), 'functions': {'Q': 'IQ'}},
    # the asynchronous reset and set (the kit's dfrtp/dfstp groups): rchar/seqasync.py
    'dfrtp': {'group': (FF_GROUP, {'clear': '!RESET_B', 'clocked_on': 'CLK', 'next_state': 'D'}),
              'functions': {'Q': 'IQ'}},
    'dfstp': {'group': (FF_GROUP, {'preset': '!SET_B', 'clocked_on': 'CLK', 'next_state': 'D'}),
              'functions': {'Q': 'IQ'}},
    'lat': {'group': (LATCH_GROUP, {'enable': 'G', 'data_in': 'D'}), 'functions': {'Q_N': 'IQ_N'}},
    'wckdrv': {'group': (LATCH_GROUP, {'enable': '!CLK', 'data_in': 'WE'}),
               'functions': {'WCK': '(CLK&IQ)', 'WCK_B': '!(CLK&IQ)'}},
}
