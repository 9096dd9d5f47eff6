import sys

import pya

EDGE_SEAL = pya.LayerInfo(39, 0)

# the kit's filler fills only inside holes of EdgeSeal, which a block does not have, so a
# frame on that layer is drawn around the block for the fill and taken out again after it
try:
    mode, input_file, output_file
except NameError:
    print("usage: klayout -zz -rd mode=add|remove -rd input_file=IN -rd output_file=OUT -r seal_frame.py")
    sys.exit(1)

layout = pya.Layout()
layout.read(input_file)
tops = layout.top_cells()
if len(tops) != 1:
    print(f"seal_frame: {input_file} has {len(tops)} top cells")
    sys.exit(1)
top = tops[0]
index = layout.layer(EDGE_SEAL)

if mode == "add":
    if not top.begin_shapes_rec(index).at_end():
        print(f"seal_frame: {input_file} already holds EdgeSeal shapes")
        sys.exit(1)
    inside = pya.Region(top.bbox())
    top.shapes(index).insert(inside.sized(int(round(10.0 / layout.dbu))) - inside)
elif mode == "remove":
    if top.shapes(index).is_empty():
        print(f"seal_frame: {input_file} holds no frame")
        sys.exit(1)
    top.shapes(index).clear()
    if not top.begin_shapes_rec(index).at_end():
        print(f"seal_frame: {input_file} holds EdgeSeal shapes below the top cell")
        sys.exit(1)
else:
    print(f"seal_frame: unknown mode {mode}")
    sys.exit(1)

layout.write(output_file)
