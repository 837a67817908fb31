# Layout XOR of every drawn cell against an earlier build, flattened, layer by layer
import sys
import klayout.db as db


def flat(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"{path}: {len(tops)} top cells")
    top = tops[0]
    top.flatten(-1, True)
    return layout, top


def layers(layout):
    return {(layout.get_info(i).layer, layout.get_info(i).datatype): i for i in layout.layer_indexes()}


def labels(layout, top):
    found = []
    for (number, datatype), index in layers(layout).items():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((number, datatype, shape.text.string, shape.text.x, shape.text.y))
    return sorted(found)


before_folder, after_folder, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
if not cells:
    sys.exit("usage: xor.py BEFORE AFTER CELL...")

differing = 0
for cell in cells:
    old_layout, old_top = flat(f"{before_folder}/{cell}.gds")
    new_layout, new_top = flat(f"{after_folder}/{cell}.gds")
    old_layers, new_layers = layers(old_layout), layers(new_layout)
    shapes = 0
    for key in sorted(set(old_layers) | set(new_layers)):
        old = db.Region(old_top.begin_shapes_rec(old_layers[key])) if key in old_layers else db.Region()
        new = db.Region(new_top.begin_shapes_rec(new_layers[key])) if key in new_layers else db.Region()
        count = (old ^ new).count()
        if count:
            print(f"  {cell} layer {key[0]}/{key[1]}: {count} shapes differ")
        shapes += count
    same_labels = labels(old_layout, old_top) == labels(new_layout, new_top)
    same_name = old_top.name == new_top.name
    print(f"{cell}: {shapes} shapes differ, labels {'equal' if same_labels else 'differ'}, "
          f"top cell {'equal' if same_name else 'differs'}")
    if shapes or not same_labels or not same_name:
        differing += 1

print(f"{differing} of {len(cells)} cells differ")
sys.exit(1 if differing else 0)
