# Tie count per placed cell for zeox LVS

module Zeox

  BOUNDARY = [189, 4]
  TIE_WORDS = { "ntap1" => "N+ well", "ptap1" => "P+ substrate" }

  # Ties are regions of the layers, never text labels. A tie belongs to the cell whose
  # prBoundary holds its centre.
  class Ties

    attr_reader :lines, :mismatches

    # ties: { "ntap1" => RBA::Region, "ptap1" => RBA::Region }, flat, in database units
    # cards: { circuit name => { "ntap1" => count, "ptap1" => count } } from the reader
    def initialize(layout, top, array_mode, ties, cards)
      @lines = []
      @mismatches = 0
      boxes = Hash[ties.map { |model, region| [model, region.each.map(&:bbox)] }]
      cards = Hash[cards.map { |name, counts| [name.downcase, counts] }]
      places = array_mode ? placed_cells(layout, top) : [[top.name, top.bbox]]
      places.each do |name, box|
        boxes.each do |model, tie_boxes|
          count = tie_boxes.count { |b| box.contains?(b.center) }
          want = (cards[name.downcase] || {})[model] || 0
          next if count == want
          @mismatches += 1
          at = "%.2f, %.2f" % [box.left * layout.dbu, box.bottom * layout.dbu]
          @lines << "ties: #{name} at (#{at}) has #{count} #{TIE_WORDS[model]} tie(s) in the layout " \
                    "and #{want} #{model} card(s) in the reference"
        end
      end
      counted = boxes.map { |model, b| "#{model} #{b.size}" }.join(", ")
      @lines << "ties counted in #{places.size} cell(s): #{counted}"
    end

    private

    def placed_cells(layout, top)
      layer = layout.find_layer(*BOUNDARY)
      top.each_inst.map do |inst|
        box = inst.cell.bbox_per_layer(layer) if layer
        if !box || box.empty?
          raise "zeox LVS: #{inst.cell.name} has no prBoundary (#{BOUNDARY.join('/')})"
        end
        [inst.cell.name, box.transformed(inst.cplx_trans)]
      end
    end

  end

end
