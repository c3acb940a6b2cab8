# zeox LVS deck for sg13_hv_nmos and sg13_hv_pmos cells, run by lvs/run.tcl

require "fileutils"
["mos_reader.rb", "report.rb", "ties.rb", "bodies.rb"].each do |part|
  require File.join(File.dirname(File.expand_path(__FILE__)), part)
end

# W and L within 1 % of their mean, M exactly
W_TOLERANCE = 0.01
L_TOLERANCE = 0.01

def zeox_fail(message)
  raise "zeox LVS: #{message}"
end

["mode", "layout", "cell", "reference", "report"].each do |name|
  value = eval("$#{name}")
  zeox_fail("no -rd #{name}=... given") if !value || value.empty?
end
MODES = ["cell", "array", "block"]
zeox_fail("mode is #{$mode}, where cell, array and block are known") if !MODES.include?($mode)
zeox_fail("no layout at #{$layout}") if !File.file?($layout)
zeox_fail("no reference at #{$reference}") if !File.file?($reference)
array_mode = ($mode == "array")
block_mode = ($mode == "block")
four_terminals = ($mode != "cell")

# hierarchical extraction of the routed block
if block_mode
  deep
  threads(4)
end

source(File.expand_path($layout), $cell)
zeox_fail("#{$layout} holds no cell #{$cell}") if source.cell_obj.nil? || source.cell_obj.name != $cell

# ---- labels of the top cell alone in block mode
TEXT_LAYERS = [[8, 25], [10, 25], [30, 25], [50, 25], [67, 25], [126, 25], [134, 25]]
if block_mode
  # Each cell's own pin labels (A, Y, ...) would give each net of a kind the same name in
  # every cell. Deep mode allows one layout source, so they are deleted from the layout as
  # read, where array mode filters them.
  layout = source.layout
  TEXT_LAYERS.each do |number, datatype|
    index = layout.find_layer(number, datatype)
    next if !index
    layout.each_cell do |cell|
      cell.shapes(index).clear(RBA::Shapes::STexts) if cell.cell_index != source.cell_obj.cell_index
    end
  end
end

# ---- layers (SG13G2 GDS numbers)
activ       = input(1, 0)
gatpoly     = input(5, 0)
cont        = input(6, 0)
psd         = input(14, 0)
nwell       = input(31, 0)
thickgateox = input(44, 0)

# metals and vias, bottom up
metal1    = input(8, 0)
via1      = input(19, 0)
metal2    = input(10, 0)
via2      = input(29, 0)
metal3    = input(30, 0)
via3      = input(49, 0)
metal4    = input(50, 0)
via4      = input(66, 0)
metal5    = input(67, 0)
topvia1   = input(125, 0)
topmetal1 = input(126, 0)
topvia2   = input(133, 0)
topmetal2 = input(134, 0)
stack = [metal1, via1, metal2, via2, metal3, via3, metal4, via4, metal5,
         topvia1, topmetal1, topvia2, topmetal2]
metals = [metal1, metal2, metal3, metal4, metal5, topmetal1, topmetal2]

texts = TEXT_LAYERS.map { |number, datatype| labels(number, datatype) }
if array_mode
  # the instance labels that lvs/array.py writes in the top cell, and the rails; the cells'
  # own signal labels would give each net of a kind the same name in every cell
  texts = texts.map { |text| text.texts("r[0-9]*_*") + text.texts("V[DS][DS]") }
end

# ---- derived regions
pactiv  = activ & psd
nactiv  = activ - psd
gate    = gatpoly & activ
hv_ngate = (gate & nactiv & thickgateox) - nwell
hv_pgate = gate & pactiv & thickgateox & nwell
nsd     = (nactiv - gatpoly) - nwell
psd_fet = (pactiv - gatpoly) & nwell
ntie    = ((nactiv - gatpoly) & nwell).interacting(cont)
ptie    = ((pactiv - gatpoly) - nwell).interacting(cont)
substrate = extent   # the wafer under the layout, the NMOS body in four terminals

# gates that no device here describes
stray = [
  [gate - thickgateox, "gate without ThickGateOx (a thin-oxide device)"],
  [(gate & nactiv) & nwell, "N+ gate inside NWell"],
  [(gate & pactiv) - nwell, "P+ gate outside NWell"],
]

# ---- devices
if four_terminals
  extract_devices(mos4("sg13_hv_nmos", Zeox::MOS4), { "SD" => nsd, "G" => hv_ngate, "tG" => gatpoly, "W" => substrate })
  extract_devices(mos4("sg13_hv_pmos", Zeox::MOS4), { "SD" => psd_fet, "G" => hv_pgate, "tG" => gatpoly, "W" => nwell })
else
  extract_devices(mos3("sg13_hv_nmos", Zeox::MOS3), { "SD" => nsd, "G" => hv_ngate, "tG" => gatpoly })
  extract_devices(mos3("sg13_hv_pmos", Zeox::MOS3), { "SD" => psd_fet, "G" => hv_pgate, "tG" => gatpoly })
end

# ---- connections
connect(gatpoly, cont)
connect(nsd, cont)
connect(psd_fet, cont)
connect(ntie, cont)
connect(ptie, cont)
connect(cont, metal1)
stack.each_cons(2) { |below, above| connect(below, above) }
metals.zip(texts).each { |metal, text| connect(metal, text) }
if four_terminals
  connect(nwell, ntie)
  connect(substrate, ptie)
  connect_global(substrate, "substrate")
end

# ---- reference
reader = Zeox::MOSReader::new(four_terminals)
reference = File.expand_path($reference)
if block_mode
  # Include every cell's CDL with the reference, in NAME.reference.cdl beside the report.
  # OpenROAD's write_cdl calls the cells without their subcircuits, and KLayout's reader
  # would take each cell it has not read for an empty circuit.
  cells_folder = File.expand_path("../cells", File.dirname(File.expand_path(__FILE__)))
  cells = Dir.glob(File.join(cells_folder, "*.cdl")).sort
  report_path = File.expand_path($report)
  reference = File.join(File.dirname(report_path), File.basename(report_path, ".*") + ".reference.cdl")
  FileUtils.mkdir_p(File.dirname(reference))
  File.open(reference, "w") do |f|
    f.puts("* #{$reference} with the cells' CDL, written by lvs/zeox.lvs")
    (cells + [File.expand_path($reference)]).each { |path| f.puts(".INCLUDE \"#{path}\"") }
  end
end
schematic(reference, RBA::NetlistSpiceReader::new(reader))

# ---- flattening
if block_mode
  zeox_fail("#{$reference} has no subcircuit #{$cell}") if !schematic.circuit_by_name($cell)
  netlist.flatten
end
schematic.flatten if four_terminals
if block_mode
  # the cells the block does not use stay behind as top circuits of their own
  schematic.each_circuit.to_a.each { |c| schematic.remove(c) if c.name.downcase != $cell.downcase }
end

# ---- comparison
["sg13_hv_nmos", "sg13_hv_pmos"].each do |model|
  tolerance(model, "W", :relative => W_TOLERANCE)
  tolerance(model, "L", :relative => L_TOLERANCE)
end
netlist.simplify
schematic.simplify
matched = compare

# ---- report
report = Zeox::Report::new(lvs_data.xref, { "W" => W_TOLERANCE, "L" => L_TOLERANCE })
ties = Zeox::Ties::new(source.layout, source.cell_obj, $mode,
                       { "ntap1" => ntie.data, "ptap1" => ptie.data }, reader.ties)
device_count = lambda { |nl| nl.each_circuit.map { |c| c.each_device.count }.sum }
strays = stray.map { |region, what| [region.data.count, what] }.select { |count, _| count > 0 }

lines = []
lines << "# zeox LVS report, written by lvs/zeox.lvs"
lines << "mode #{$mode}"
lines << "layout #{$layout} cell #{$cell}"
lines << "reference #{$reference}"
lines << "cells' CDL #{cells.map { |path| File.basename(path) }.join(' ')}" if block_mode
lines << "tolerance W #{W_TOLERANCE * 100} %, L #{L_TOLERANCE * 100} %, M exact"
lines << "devices after combining: layout #{device_count.call(netlist)}, reference #{device_count.call(schematic)}"
lines += strays.map { |count, what| "layer: #{count} #{what}" }
lines += ties.lines
lines += Zeox::Bodies::new(netlist, schematic).lines if four_terminals
lines += report.lines
lines << "matched after resolving an ambiguity: #{report.ambiguous}"

good = matched && report.mismatches == 0 && ties.mismatches == 0 && strays.empty?
lines << "result #{good ? 'MATCH' : 'MISMATCH'}"
FileUtils.mkdir_p(File.dirname(File.expand_path($report)))
File.open(File.expand_path($report), "w") { |f| f.puts(lines) }
puts lines
exit(1) if !good
