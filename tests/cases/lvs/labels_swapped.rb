# Writes a deliberately wrong layout for a test: a copy of a GDS in which the top cell's first
# two port labels by name, VDD and VSS aside, carry each other's name.
# klayout -b -r tests/cases/lvs/labels_swapped.rb -rd in=IN_GDS -rd out=OUT_GDS

TEXT_LAYERS = [[8, 25], [10, 25], [30, 25], [50, 25], [67, 25], [126, 25], [134, 25]]

def fail(message)
  STDERR.puts("labels_swapped: #{message}")
  exit(1)
end

fail("usage: klayout -b -r tests/cases/lvs/labels_swapped.rb -rd in=IN_GDS -rd out=OUT_GDS") if !$in || !$out
fail("no GDS at #{$in}") if !File.file?($in)
layout = RBA::Layout::new
layout.read($in)
fail("#{$in} has #{layout.top_cells.size} top cells, where the swap needs one") if layout.top_cells.size != 1
top = layout.top_cell

# the top cell's labels on the pin text layers
labels = []
TEXT_LAYERS.each do |number, datatype|
  index = layout.find_layer(number, datatype)
  next if !index
  top.shapes(index).each { |shape| labels << shape if shape.is_text? }
end
ports = labels.map { |shape| shape.text_string }.uniq.reject { |name| ["VDD", "VSS"].include?(name) }.sort
fail("#{$in} has #{ports.size} port label(s), where the swap needs two") if ports.size < 2

# both names at once, so that the first renamed label is not renamed back
one, two = ports[0], ports[1]
labels.each do |shape|
  if shape.text_string == one
    shape.text_string = two
  elsif shape.text_string == two
    shape.text_string = one
  end
end
layout.write($out)
puts("swapped #{one} and #{two}")
