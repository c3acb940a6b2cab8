# Tie count per placed cell for zeox LVS

module Zeox

  BOUNDARY = [189, 4]
  TIE_WORDS = { "ntap1" => "N+ well", "ptap1" => "P+ substrate" }

  # Ties are regions of the layers, never text labels. A tie belongs to the cell whose
  # prBoundary holds its centre.
  class Ties

    attr_reader :lines, :mismatches

    # mode: cell counts in the top cell, array and block in each placed cell
    # ties: { "ntap1" => RBA::Region, "ptap1" => RBA::Region }, in database units
    # cards: { circuit name => { "ntap1" => count, "ptap1" => count } } from the reader
    def initialize(layout, top, mode, ties, cards)
      @lines = []
      @mismatches = 0
      boxes = Hash[ties.map { |model, region| [model, region.each.map(&:bbox)] }]
      cards = Hash[cards.map { |name, counts| [name.downcase, counts] }]
      places = mode == "cell" ? [[top.name, top.bbox]] : placed_cells(layout, top, mode == "block")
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

    # the routed block also places vias, which have no prBoundary
    def placed_cells(layout, top, vias)
      layer = layout.find_layer(*BOUNDARY)
      places = top.each_inst.map do |inst|
        box = inst.cell.bbox_per_layer(layer) if layer
        if !box || box.empty?
          next nil if vias
          raise "zeox LVS: #{inst.cell.name} has no prBoundary (#{BOUNDARY.join('/')})"
        end
        [inst.cell.name, box.transformed(inst.cplx_trans)]
      end
      places.compact
    end

  end

end
