# Spice reader delegate and MOS classes for zeox LVS

module Zeox

  MOS_MODELS = ["sg13_hv_nmos", "sg13_hv_pmos"]
  TIE_MODELS = ["ntap1", "ptap1"]

  # Parallel fingers: same gate, same L, same pair of diffusions (and body in MOS4).
  # The first device takes the sum of W and of M; the second is left unconnected.
  class MOSCombiner < RBA::GenericDeviceCombiner

    def combine_devices(a, b)
      cls = a.device_class
      # nets are told apart by name, as two handles of one net are not the same object
      terminal = lambda do |device, name|
        net = device.net_for_terminal(cls.terminal_id(name))
        net && net.expanded_name
      end
      return false if terminal.call(a, "G") != terminal.call(b, "G")
      if cls.has_terminal?("B")
        return false if terminal.call(a, "B") != terminal.call(b, "B")
      end
      ends_a = [terminal.call(a, "S"), terminal.call(a, "D")]
      ends_b = [terminal.call(b, "S"), terminal.call(b, "D")]
      return false unless ends_a == ends_b || ends_a == ends_b.reverse
      la = a.parameter("L")
      return false if (la - b.parameter("L")).abs > 1e-6 * la
      ["W", "M", "AS", "AD", "PS", "PD"].each do |name|
        a.set_parameter(name, a.parameter(name) + b.parameter(name))
      end
      cls.terminal_definitions.each { |t| b.disconnect_terminal(t.id) }
      true
    end

  end

  # Adds M (default 1, as each drawn finger is one device) and the parallel combiner.
  def self.setup_class(cls)
    cls.add_parameter(RBA::DeviceParameterDefinition::new("M", "multiplicity", 1.0, true))
    cls.combiner = MOSCombiner::new
    cls.supports_parallel_combination = true
    cls.supports_serial_combination = false
    cls
  end

  class MOS3 < RBA::DeviceClassMOS3Transistor
    def initialize
      super
      Zeox.setup_class(self)
    end
  end

  class MOS4 < RBA::DeviceClassMOS4Transistor
    def initialize
      super
      Zeox.setup_class(self)
    end
  end

  # M cards keep their body only in array and block mode. A card's m multiplies W and is kept
  # as M, so that W = 2 um with m = 1 and W = 1 um with m = 2 stay different. Tie cards join
  # their two nets and are counted per circuit.
  class MOSReader < RBA::NetlistSpiceReaderDelegate

    # four_terminals: true in array and block mode
    def initialize(four_terminals)
      super()
      @four_terminals = four_terminals
      @ties = {}
      @joins = []
    end

    # ntap1 and ptap1 cards per circuit name: { "hv_tap" => { "ntap1" => 1, "ptap1" => 1 } }
    attr_reader :ties

    # X cards of the tie models come to element; every other X card is a subcircuit call
    def wants_subcircuit(name)
      TIE_MODELS.include?(name.downcase)
    end

    # KLayout's reader gives a card without w or l a default W or L; zeox wants both written
    def parse_element(s, element)
      if element == "M"
        ["w", "l"].each do |key|
          error("an M card has no #{key}: '#{s.strip}'") if s !~ /(^|\s)#{key}\s*=/i
        end
      end
      super
    end

    # the Spice reader itself refuses an M card without four nets before it comes here
    def element(circuit, el, name, model, value, nets, params)
      if el == "X"
        return tie(circuit, name, model.downcase, nets)
      end
      return super if el != "M"
      model = model.downcase
      if !MOS_MODELS.include?(model)
        error("unknown device model #{model} on card #{el}#{name}; zeox knows #{MOS_MODELS.join(' and ')}")
      end
      ["W", "L", "M"].each do |key|
        value = params[key]
        next if !value
        if !value.is_a?(Numeric)
          error("card #{el}#{name} has #{key.downcase} = #{value.inspect}, which is not a number")
        end
      end
      ["W", "L"].each do |key|
        error("card #{el}#{name} has #{key.downcase} = #{params[key]}, not above zero") if params[key] <= 0.0
      end
      m = params["M"] || 1.0
      if m < 1.0 || m != m.round
        error("card #{el}#{name} has m = #{m}, where m is a whole number of at least 1")
      end
      cls = device_class(circuit.netlist, model)
      device = circuit.create_device(cls, el + name)
      terminals = @four_terminals ? ["D", "G", "S", "B"] : ["D", "G", "S"]
      terminals.each_with_index { |t, i| device.connect_terminal(t, nets[i]) }
      # cards give SI units; the classes count in um
      device.set_parameter("W", params["W"] * 1e6 * m)
      device.set_parameter("L", params["L"] * 1e6)
      device.set_parameter("M", m)
      true
    end

    private

    # Search the classes by name. In the reader's case-insensitive netlist device_class_by_name
    # finds no lower-case name, so each card would get a class of its own and parallel cards
    # would not combine.
    def device_class(netlist, model)
      cls = netlist.each_device_class.find { |c| c.name == model }
      if !cls
        cls = @four_terminals ? MOS4::new : MOS3::new
        cls.name = model
        netlist.add(cls)
      end
      cls
    end

    def tie(circuit, name, model, nets)
      if nets.size != 2
        error("tie card X#{name} has #{nets.size} nets, where #{model} has two")
      end
      counts = (@ties[circuit.name] ||= Hash.new(0))
      counts[model] += 1
      # a net joined into another is gone while later cards still name it, so joins wait
      names = nets.map(&:name)
      @joins << [circuit.name, names] if names[0] != names[1]
      true
    end

    public

    # joins the nets of each tie card: the nets of one circuit that ties link are grouped
    # first, all are found by name, and then each group is joined into its first net
    def finish(netlist)
      @joins.group_by(&:first).each do |circuit_name, joins|
        circuit = netlist.circuit_by_name(circuit_name)
        group = {}
        find = lambda { |n| group[n] ||= n; group[n] == n ? n : (group[n] = find.call(group[n])) }
        joins.each { |_, (a, b)| group[find.call(b)] = find.call(a) }
        groups = group.keys.group_by { |n| find.call(n) }.values.select { |g| g.size > 1 }
        groups.each do |names|
          nets = names.map do |n|
            circuit.net_by_name(n) || raise("zeox LVS: #{circuit_name} has no net #{n} to join")
          end
          first = nets.shift
          nets.each { |net| circuit.join_nets(first, net) }
        end
      end
    end

  end

end
