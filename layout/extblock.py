"""Adds EXTBlock (111/0) over every PolyRes (128/0) shape of a GDS written by Magic, in place.

Magic writes the kit's rppd without the EXTBlock marker that the kit's LVS deck needs to recognise the resistor
(Magic's IHP output style has no rule for it). Run with $PYTHON_EXE (klayout module): python extblock.py FILE.gds
"""
import sys
import klayout.db as db

path = sys.argv[1]
ly = db.Layout()
ly.read(path)
polyres = ly.find_layer(128, 0)
if polyres is None:
    sys.exit(f"{path}: no PolyRes (128/0) shapes: is this the drawn amplifier?")
extblock = ly.layer(111, 0)
count = 0
for cell in ly.each_cell():
    for shape in cell.shapes(polyres).each():
        cell.shapes(extblock).insert(shape)
        count += 1
ly.write(path)
print(f"{path}: EXTBlock over {count} PolyRes shapes")
