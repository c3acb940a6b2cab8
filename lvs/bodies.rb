# Body nets per device model for zeox LVS in array and block mode

module Zeox

  # When the substrate floats, the comparer may pair it with VSS, so that no single device
  # shows the fault. These lines show it in any case; they explain and decide nothing.
  class Bodies

    attr_reader :lines

    def initialize(layout, reference)
      @lines = []
      sides = [count(layout), count(reference)]
      sides.map(&:keys).flatten.uniq.sort.each do |model|
        text = sides.map { |side| words(side[model] || {}) }
        @lines << "bodies: #{model}: layout #{text[0]}; reference #{text[1]}"
      end
    end

    private

    # { model => { net name => count } }, over every circuit
    def count(netlist)
      counts = {}
      netlist.each_circuit do |circuit|
        circuit.each_device do |device|
          cls = device.device_class
          next if !cls.has_terminal?("B")
          net = device.net_for_terminal(cls.terminal_id("B"))
          name = net ? net.expanded_name.upcase : "nothing"
          by_net = (counts[cls.name] ||= Hash.new(0))
          by_net[name] += 1
        end
      end
      counts
    end

    def words(by_net)
      return "none" if by_net.empty?
      by_net.keys.sort.map { |name| "#{by_net[name]} on #{name}" }.join(", ")
    end

  end

end
