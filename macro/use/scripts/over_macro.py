#!/usr/bin/python3
"""What the block put over the hard macro: the shapes of the merged GDS that lie inside
the macro's placed boundary but do not belong to the macro's own cell tree, per layer
(router wires and vias, PDN stripes and vias).  Informational (the DRC decks judge them).

  over_macro.py FINAL.gds TOP MACROCELL OUT.json
"""
import json
import sys
import klayout.db as db

NAMES = {(67, 20): "li1", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via1", (69, 20): "met2",
         (69, 44): "via2", (70, 20): "met3", (70, 44): "via3", (71, 20): "met4", (71, 44): "via4",
         (72, 20): "met5"}


def main():
    gds, top, mcell, out = sys.argv[1:5]
    ly = db.Layout()
    ly.read(gds)
    t = ly.cell(top)
    mci = ly.cell(mcell).cell_index()
    boxes = [i.bbox() for i in t.each_inst() if i.cell_index == mci]
    if len(boxes) != 1:
        sys.exit("over_macro.py: expected one instance of %s in %s, found %d" % (mcell, top, len(boxes)))
    mb = boxes[0]
    res = {"macro_bbox_um": [v * ly.dbu for v in (mb.left, mb.bottom, mb.right, mb.top)], "layers": {}}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = NAMES.get((info.layer, info.datatype))
        if not name:
            continue
        reg = db.Region()
        it = t.begin_shapes_rec_touching(li, mb)
        while not it.at_end():
            path = [e.cell_inst().cell_index for e in it.path()]
            s = it.shape()
            if (not path or path[0] != mci) and (s.is_box() or s.is_polygon() or s.is_path()):
                reg.insert(s.polygon.transformed(it.trans()))
            it.next()
        reg = (reg.merged() & db.Region(mb)).merged()
        if reg.is_empty():
            continue
        res["layers"][name] = {
            "pieces": reg.count(),
            "area_um2": round(reg.area() * ly.dbu ** 2, 3),
            "first": [[round(v * ly.dbu, 3) for v in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]
                      for p in list(reg.each())[:6]],
        }
    json.dump(res, open(out, "w"), indent=1)
    for k, v in res["layers"].items():
        print(k, v["pieces"], v["area_um2"])


if __name__ == "__main__":
    main()
