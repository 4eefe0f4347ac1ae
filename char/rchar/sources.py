"""CellModels from the kit (validation) and from our tree (build/cells + cells/)."""
import glob
import os
import re
import subprocess

from . import logic
from .cellmodel import CellModel, function_of, cellcfg, is_ours
from . import spice
from . import sequential

PDK = spice.PDK
KIT_V = os.path.join(PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/verilog')
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ROW_H = 2.72  # placeholder, replaced by prBoundary
KIT_PREFIX = 'sky130_'   # the kit's cells; every other name is one of ours (<library>__<cell>)
STICK_LIBRARY = 'rotlay_sc'   # the stick files are named by this library's cells


def _model_from_verilog(name, vtext, vfiles, workdir, defines, ports, netlist, dutname,
                        area, source):
    func = function_of(name)
    ours = is_ours(name)
    if ours and func in cellcfg.NOLOGIC:
        return CellModel(name, 'nologic', ports, [], [], netlist=netlist, dutname=dutname,
                         area=area, source=source)
    vports = logic.module_ports(vtext, name)
    sig = [(p, d) for p, d in vports if p not in logic.POWER]
    inputs = [p for p, d in sig if d == 'input']
    outputs = [p for p, d in sig if d == 'output']
    inouts = [p for p, d in sig if d == 'inout']
    if ours and func in cellcfg.BUSHOLD:
        return CellModel(name, 'bushold', ports, inputs, outputs, inouts, netlist=netlist,
                         dutname=dutname, area=area, source=source)
    # cellcfg describes our library only (the kit's mux2 has no S_B)
    comps = cellcfg.COMPLEMENT.get(func, {}) if ours else {}
    for c, t in comps.items():
        if c not in inputs or t not in inputs:
            raise ValueError('%s: cellcfg complement pair %s/%s not in the model pins %s'
                             % (name, c, t, inputs))
    if ours and len(vfiles) == 1:
        spec = sequential.seq_spec(name, vfiles[0], inputs, outputs, comps, os.path.join(workdir, name))
        if spec:
            if func not in cellcfg.SEQUENTIAL:
                raise ValueError('%s: sequential model, but no state description in char/cellcfg.py' % name)
            m = CellModel(name, 'seq', ports, inputs, outputs, inouts, comps, None, netlist=netlist,
                          dutname=dutname, area=area, source=source)
            m.seq = spec
            sequential.check_state(m, cellcfg.SEQUENTIAL[func])
            return m
    tt = logic.truth_table(name, vfiles, inputs, outputs + inouts, workdir, defines)
    true_inputs = [p for p in inputs if p not in comps]
    table = {}
    for vec, outs in tt.items():
        s = dict(zip(inputs, vec))
        if any(s[c] == s[t] for c, t in comps.items()):
            continue   # the complement rail is not the complement: excluded
        table[tuple(s[p] for p in true_inputs)] = outs
    m = CellModel(name, 'logic', ports, inputs, outputs, inouts, comps, table,
                  netlist=netlist, dutname=dutname, area=area, source=source)
    for o in outputs:
        m.function(o)
    return m


def kit_model(name, workdir):
    vfile = os.path.join(KIT_V, 'sky130_fd_sc_hd.v')
    with open(vfile) as f:
        vtext = f.read()
    # the FUNCTIONAL, no-power-pin variant is compiled; ports are read from the text
    ports, net = spice.dut_netlist(spice.KIT_SPICE, name, name + '__dut')
    from . import liberty  # area from the kit's own Liberty is not used; prBoundary from LEF
    area = kit_area(name)
    m = _model_from_verilog(name, vtext, [os.path.join(KIT_V, 'primitives.v'), vfile], workdir,
                            ['FUNCTIONAL', 'UNIT_DELAY=#1'], ports, net, name + '__dut', area,
                            'kit spice ' + spice.KIT_SPICE)
    m.ndev = spice.count_devices(net)
    return m


def kit_model_rc(name, workdir):
    """The kit cell from the kit GDS through flow/extract_rc (layout parasitics), so that
    validation can separate parasitics from model differences.  Named <cell>__rc."""
    gds = os.path.join(PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds')
    out = os.path.join(workdir, 'kitrc', name + '.spice')
    os.makedirs(os.path.dirname(out), exist_ok=True)
    if not fresh(out, [gds] + EXTRACTOR):
        r = subprocess.run([os.path.join(ROOT, 'flow', 'extract_rc'), name, gds, out, '--work',
                            os.path.join(workdir, 'kitrc', 'work_' + name)],
                           capture_output=True, text=True, cwd=ROOT)
        if r.returncode:
            raise RuntimeError('extract_rc %s failed:\n%s%s' % (name, r.stdout, r.stderr))
    m = kit_model(name, workdir)
    ports, net = spice.dut_netlist(out, name, name + '__rcdut')
    m.ports, m.netlist, m.dutname = ports, net, name + '__rcdut'
    m.kitname = name
    m.name = name + '__rc'
    m.ndev = spice.count_devices(net)
    m.source = 'extract_rc of the kit GDS'
    return m


def kit_area(name):
    lef = os.path.join(PDK, 'sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef')
    with open(lef) as f:
        t = f.read()
    m = re.search(r'MACRO %s\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)' % re.escape(name), t, re.S)
    return round(float(m.group(1)) * float(m.group(2)), 6)


# ------------------------------------------------------------------ our cells
def stick_cells(library=STICK_LIBRARY):
    """{cell of `library`: its stick file}: every stick is a cell of every library."""
    res = {}
    for p in sorted(glob.glob(os.path.join(ROOT, 'cells', '*', STICK_LIBRARY + '__*.stick'))):
        res[library + os.path.basename(p)[len(STICK_LIBRARY):-6]] = p
    return res


def libraries():
    """Our cell libraries: the sticks' own (rotlay_sc) and every row template's `library`
    (tech/sky130/stdcell*.txt): every stick is a cell of each."""
    libs = {STICK_LIBRARY}
    for p in glob.glob(os.path.join(ROOT, 'tech', 'sky130', 'stdcell*.txt')):
        with open(p) as f:
            for line in f:
                w = line.split('#', 1)[0].split()
                if len(w) >= 2 and w[0] == 'library':
                    libs.add(w[1])
    return sorted(libs)


def lib_file(library, corner, libdir=None):
    """lib/<library>__<corner>.lib"""
    return os.path.join(libdir or os.path.join(ROOT, 'lib'), '%s__%s.lib' % (library, corner))


def gds_of(cell):
    p = os.path.join(ROOT, 'build', 'cells', cell + '.gds')
    if os.path.exists(p):
        return p
    # a cell inside another cell's GDS (the tap is in every build/cells/<cell>.gds)
    for g in sorted(glob.glob(os.path.join(ROOT, 'build', 'cells', '*.gds'))):
        if gds_cells(g).get(cell):
            return g
    return None


_gds_cache = {}


def gds_cells(path):
    """{cell: (w, h) of its prBoundary 235/4} of a GDS (klayout.db in /usr/bin/python3)."""
    if path not in _gds_cache:
        code = ('import klayout.db as db,sys\n'
                'l=db.Layout(); l.read(sys.argv[1]); li=l.layer(235,4)\n'
                'for c in l.each_cell():\n'
                '  bs=[s.box for s in c.shapes(li).each() if s.is_box()]\n'
                '  if len(bs)==1: print(c.name, bs[0].width()*l.dbu, bs[0].height()*l.dbu)\n')
        r = subprocess.run(['/usr/bin/python3', '-c', code, path], capture_output=True, text=True,
                           check=True)
        d = {}
        for line in r.stdout.split('\n'):
            f = line.split()
            if len(f) == 3:
                d[f[0]] = (float(f[1]), float(f[2]))
        _gds_cache[path] = d
    return _gds_cache[path]


def available_cells(library=STICK_LIBRARY):
    """Our cells of `library` that have a stick file and a GDS (own file or inside another)."""
    return [c for c in stick_cells(library) if gds_of(c)]


# the extractor: a netlist older than any of these (or than its GDS) is made again
EXTRACTOR = [os.path.join(ROOT, 'flow', f) for f in ('extract_rc', 'canon_spice.py', 'magic/extract_rc.tcl',
                                                  'rc_conserve.py', 'rc_nets.py', 'cap_check.py')]


def fresh(out, sources):
    return os.path.exists(out) and all(os.path.getmtime(out) > os.path.getmtime(s) for s in sources)


def extract(cell, outdir):
    gds = gds_of(cell)
    out = os.path.join(outdir, cell + '.spice')
    os.makedirs(outdir, exist_ok=True)
    if fresh(out, [gds] + EXTRACTOR):
        return out
    r = subprocess.run([os.path.join(ROOT, 'flow', 'extract_rc'), cell, gds, out],
                       capture_output=True, text=True, cwd=ROOT)
    if r.returncode:
        raise RuntimeError('extract_rc %s failed:\n%s%s' % (cell, r.stdout, r.stderr))
    return out


def verilog_of(cell):
    p = os.path.join(ROOT, 'cells', function_of(cell), cell + '.v')
    return p if os.path.exists(p) else None


def our_model(cell, workdir, verilog_dir=None):
    gds = gds_of(cell)
    if gds is None:
        raise FileNotFoundError('%s: no layout (build/cells/%s.gds, nor inside another cell\'s GDS): make cells'
                                % (cell, cell))
    w, h = gds_cells(gds)[cell]
    area = round(w * h, 6)
    rc = extract(cell, os.path.join(workdir, 'rc'))
    ports, net = spice.dut_netlist(rc, cell, cell + '__dut')
    func = function_of(cell)
    vf = None
    if verilog_dir:
        cand = os.path.join(verilog_dir, cell + '.v')
        vf = cand if os.path.exists(cand) else None
    vf = vf or verilog_of(cell)
    if func in cellcfg.NOLOGIC:
        vtext, vfiles = '', []
    else:
        if not vf:
            raise FileNotFoundError('%s: no Verilog model (cells/%s/%s.v)' % (cell, func, cell))
        with open(vf) as f:
            vtext = f.read()
        vfiles = [vf]
    m = _model_from_verilog(cell, vtext, vfiles, os.path.join(workdir, 'iverilog'), [],
                            ports, net, cell + '__dut', area, 'extract_rc of ' + gds)
    m.ndev = spice.count_devices(net)
    m.size = (w, h)
    m.verilog = vf
    return m
