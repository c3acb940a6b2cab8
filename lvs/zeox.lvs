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
zeox_fail("mode is #{$mode}, where cell and array are known") if !["cell", "array"].include?($mode)
zeox_fail("no layout at #{$layout}") if !File.file?($layout)
zeox_fail("no reference at #{$reference}") if !File.file?($reference)
array_mode = ($mode == "array")

source(File.expand_path($layout), $cell)
zeox_fail("#{$layout} holds no cell #{$cell}") if source.cell_obj.nil? || source.cell_obj.name != $cell

# ---- layers (SG13G2 GDS numbers)
activ       = input(1, 0)
gatpoly     = input(5, 0)
cont        = input(6, 0)
metal1      = input(8, 0)
metal1_text = labels(8, 25)
metal2      = input(10, 0)
metal2_text = labels(10, 25)
if $mode == "array"
  # the instance labels that lvs/array.py writes in the top cell, and the rails; the cells'
  # own signal labels would give each net of a kind the same name in every cell
  metal1_text = metal1_text.texts("r[0-9]*_*") + metal1_text.texts("V[DS][DS]")
  metal2_text = metal2_text.texts("r[0-9]*_*") + metal2_text.texts("V[DS][DS]")
end
psd         = input(14, 0)
via1        = input(19, 0)
nwell       = input(31, 0)
thickgateox = input(44, 0)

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
substrate = extent   # the wafer under the layout, the NMOS body in array mode

# gates that no device here describes
stray = [
  [gate - thickgateox, "gate without ThickGateOx (a thin-oxide device)"],
  [(gate & nactiv) & nwell, "N+ gate inside NWell"],
  [(gate & pactiv) - nwell, "P+ gate outside NWell"],
]

# ---- devices
if array_mode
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
connect(metal1, via1)
connect(via1, metal2)
connect(metal1, metal1_text)
connect(metal2, metal2_text)
if array_mode
  connect(nwell, ntie)
  connect(substrate, ptie)
  connect_global(substrate, "substrate")
end

# ---- reference
reader = Zeox::MOSReader::new(array_mode)
schematic(File.expand_path($reference), RBA::NetlistSpiceReader::new(reader))
schematic.flatten if array_mode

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
ties = Zeox::Ties::new(source.layout, source.cell_obj, array_mode,
                       { "ntap1" => ntie.data, "ptap1" => ptie.data }, reader.ties)
device_count = lambda { |nl| nl.each_circuit.map { |c| c.each_device.count }.sum }
strays = stray.map { |region, what| [region.data.count, what] }.select { |count, _| count > 0 }

lines = []
lines << "# zeox LVS report, written by lvs/zeox.lvs"
lines << "mode #{$mode}"
lines << "layout #{$layout} cell #{$cell}"
lines << "reference #{$reference}"
lines << "tolerance W #{W_TOLERANCE * 100} %, L #{L_TOLERANCE * 100} %, M exact"
lines << "devices after combining: layout #{device_count.call(netlist)}, reference #{device_count.call(schematic)}"
lines += strays.map { |count, what| "layer: #{count} #{what}" }
lines += ties.lines
lines += Zeox::Bodies::new(netlist, schematic).lines if array_mode
lines += report.lines
lines << "matched after resolving an ambiguity: #{report.ambiguous}"

good = matched && report.mismatches == 0 && ties.mismatches == 0 && strays.empty?
lines << "result #{good ? 'MATCH' : 'MISMATCH'}"
FileUtils.mkdir_p(File.dirname(File.expand_path($report)))
File.open(File.expand_path($report), "w") { |f| f.puts(lines) }
puts lines
exit(1) if !good
