# EXTBlock for poly resistors

import sys

import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Kit rule values in um
ENCLOSURE = 0.18  # Rppd.d and Rhi.e, EXTBlock enclosure of GatPoly
SPACE = 0.31      # EXTB.b, EXTBlock space; closer shapes are merged


# Magic writes rppd and rhigh bodies without EXTBlock, which the kit's DRC deck
# and Magic's own GDS reader both need to see a resistor, so draw it over the
# body and heads of every resistor in the top cell.
def add_extblock(path):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Find every resistor, its body on PolyRes and its heads on GatPoly
    def region(pair):
        return pya.Region(top.begin_shapes_rec(layout.layer(*pair)))
    bodies = region(POLYRES)
    resistors = (region(GATPOLY) + bodies).merged().interacting(bodies)

    # Refuse a file without a resistor
    # KLayout exits with status 0 from sys.exit with a message string. Print the
    # message and pass the status as a number instead.
    if resistors.is_empty():
        print(f"extblock: {path} has no poly resistor", file=sys.stderr)
        sys.exit(1)

    # Grow it by the enclosure and close gaps under the space rule
    grow = round(ENCLOSURE / layout.dbu)
    close = round(SPACE / 2 / layout.dbu) + 1
    block = resistors.sized(grow).sized(close).sized(-close)
    block = (block + region(EXTBLOCK)).merged()

    # Write it back into the top cell
    target = layout.layer(*EXTBLOCK)
    top.shapes(target).clear()
    top.shapes(target).insert(block)
    layout.write(path)
    print(f"extblock: {path} has {block.count()} EXTBlock shapes over {resistors.count()} resistors")


# Treat each file that klayout -b -r names in -rd gds="a.gds b.gds"
paths = gds.split()
if not paths:
    print("extblock: no GDS file given in -rd gds", file=sys.stderr)
    sys.exit(1)
for path in paths:
    add_extblock(path)
