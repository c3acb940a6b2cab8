# Stands in for block/nwell.py and prints a line that well_junction::measure must refuse
print("nwell area_um2 40.000000 perimeter_um 28,000 polygons 1")
