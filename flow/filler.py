# Filler of the final layout

import pya

SEAL = (39, 0)
RING_UM = 2.0

layout = pya.CellView.active().layout()
top = layout.top_cell()
outline = top.bbox()
if outline.empty():
    raise RuntimeError(f"{in_gds}: empty layout")  # noqa: F821

# Frame the block with a temporary seal ring
# The kit's filler macros fill the hole of the seal ring, and a block has none.
seal = layout.layer(*SEAL)
if not top.shapes(seal).is_empty():
    raise RuntimeError(f"{in_gds}: the layout already holds a seal ring")  # noqa: F821
ring = pya.Region(outline.enlarged(int(RING_UM / layout.dbu))) - pya.Region(outline)
top.shapes(seal).insert(ring)

# Run the fillers
for path in macros.split(","):  # noqa: F821
    print(f"running {path}", flush=True)
    pya.Macro(path).run()

# Drop the ring and write
layout.clear_layer(seal)
if top.bbox() != outline:
    raise RuntimeError("the fill reaches outside the block outline")
layout.write(out_gds)  # noqa: F821
print(f"wrote {out_gds}", flush=True)  # noqa: F821
