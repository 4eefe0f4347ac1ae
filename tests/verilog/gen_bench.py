#!/usr/bin/python3
"""Write the exhaustive Icarus bench of one cell: gen_bench.py CELL OUT.v

The bench applies every 0/1 combination of the cell's signal inputs (dual-rail pairs
included, where the expected output is 'x), compares each output with the reference
expression of tests/verilog/spec.py using !== (so 'z and 'x must match exactly) and
prints "PASS verilog CELL: n vectors" or one FAIL line per mismatch.  Power pins are
connected only under `ifdef USE_POWER_PINS.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402


def power_conn(cell):
    v = {"VPWR": "1'b1", "VPB": "1'b1", "VGND": "1'b0", "VNB": "1'b0"}
    return ["`ifdef USE_POWER_PINS"] + [
        "        , .%s(%s)" % (p, v[p]) for p in spec.power(cell)] + ["`endif"]


def bench(cell):
    L = ["`timescale 1ns/1ps", "module tb;"]
    if spec.is_nologic(cell):
        pc = power_conn(cell)
        pc = [pc[0]] + [pc[1].replace(", .", "  .", 1)] + pc[2:]
        L += ["    %s dut (" % cell] + pc + ["    );",
              "    initial begin",
              '        $display("PASS verilog %s: no logic, instantiated");' % cell,
              "        $finish;", "    end", "endmodule", ""]
        return "\n".join(L)
    ins, outs = spec.function(cell)
    n = len(ins)
    if ins:
        L.append("    reg %s;" % ", ".join(ins))
    L += ["    wire %s;" % ", ".join(outs),
          "    reg %s;" % ", ".join(o + "_exp" for o in outs),
          "    integer i, errors, vectors;"]
    conns = ["        ." + p + "(" + p + ")" for p in list(outs) + list(ins)]
    L += ["    %s dut (" % cell, ",\n".join(conns)] + power_conn(cell) + ["    );"]
    fmt_in = " ".join("%s=%%b" % p for p in ins)
    L += ["    initial begin", "        errors = 0; vectors = 0;",
          "        for (i = 0; i < %d; i = i + 1) begin" % (1 << n),
          ("            {%s} = i;" % ", ".join(ins)) if ins else "            // no inputs: one vector",
          "            #1;"]
    for o, e in outs.items():
        L += ["            %s_exp = %s;" % (o, e),
              "            if (%s !== %s_exp) begin" % (o, o),
              '                $display("FAIL verilog %s: %s -> %s=%%b, expected %%b", %s);'
              % (cell, fmt_in, o, ", ".join(ins + [o, o + "_exp"])),
              "                errors = errors + 1;", "            end"]
    L += ["            vectors = vectors + 1;", "        end",
          "        if (errors == 0)",
          '            $display("PASS verilog %s: %%0d vectors", vectors);' % cell,
          "        else",
          '            $display("FAIL verilog %s: %%0d of %%0d vectors wrong", errors, vectors);' % cell,
          "        $finish;", "    end", "endmodule", ""]
    return "\n".join(L)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    open(sys.argv[2], "w").write(bench(sys.argv[1]))
