# Mismatch lines of the zeox LVS report

module Zeox

  class Report

    attr_reader :lines, :mismatches, :ambiguous

    # tolerances: { "W" => relative, "L" => relative }; M is compared exactly, and a labelled
    # layout net must carry the name of its partner
    def initialize(xref, tolerances)
      @xref = xref
      @tolerances = tolerances
      @lines = []
      @mismatches = 0
      @ambiguous = 0
      xref.each_circuit_pair { |circuits| circuit(circuits) }
    end

    private

    # For a net or a pin, a match with a warning is an ambiguity the comparer resolved, which
    # we count. For a device it means the parameters differ, and that is a mismatch.
    def matched?(pair)
      @ambiguous += 1 if pair.status == RBA::NetlistCrossReference::MatchWithWarning
      [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning].include?(pair.status)
    end

    def add(line)
      @mismatches += 1
      @lines << line
    end

    def circuit(circuits)
      names = [circuits.first, circuits.second].map { |c| c ? c.name : "-" }
      if matched?(circuits)
        @lines << "circuit #{names[0]} against #{names[1]}: #{circuits.status}"
      else
        add("circuit #{names[0]} against #{names[1]}: #{circuits.status}")
      end
      @xref.each_device_pair(circuits) do |pair|
        device(pair) if pair.status != RBA::NetlistCrossReference::Match
      end
      @xref.each_net_pair(circuits) do |pair|
        if !matched?(pair)
          other("net", pair)
        else
          name(pair)
        end
      end
      @xref.each_pin_pair(circuits) { |pair| other("pin", pair) unless matched?(pair) }
    end

    def device(pair)
      a, b = pair.first, pair.second
      if !a || !b
        d = a || b
        add("device #{d.expanded_name} (#{d.device_class.name}, #{params(d)}) of the " \
            "#{a ? 'layout' : 'reference'} has no partner")
        return
      end
      head = "device #{b.expanded_name} (#{b.device_class.name})"
      differ = parameter_diffs(a, b)
      terminals = terminal_diffs(a, b)
      if differ.empty? && terminals.empty?
        add("#{head}: #{pair.status}, layout #{a.expanded_name}")
      end
      if !differ.empty?
        add("#{head} differs in #{differ.join(' and ')}: layout #{a.expanded_name} #{params(a)}; " \
            "reference #{params(b)}")
      end
      terminals.each do |t, on_layout, on_reference|
        add("#{head} differs at #{t}: layout #{a.expanded_name} on #{on_layout}, reference on #{on_reference}")
      end
    end

    def other(kind, pair)
      a, b = pair.first, pair.second
      add("#{kind} #{a ? a.expanded_name : '-'} of the layout against #{b ? b.expanded_name : '-'} " \
          "of the reference: #{pair.status}")
    end

    # The comparer pairs nets by what they connect and takes names only as a hint, so a port
    # label on the wrong net still matches.
    def name(pair)
      a, b = pair.first.name, pair.second.name
      return if !a || a.empty? || a.upcase == b.to_s.upcase
      add("net #{a} of the layout against #{b} of the reference: named differently")
    end

    def params(device)
      ["W", "L", "M"].map { |p| "#{p} #{'%.4g' % device.parameter(p)}" }.join(", ")
    end

    # the comparer's own rule: the difference against the tolerance times the mean
    def parameter_diffs(a, b)
      diffs = @tolerances.keys.select do |p|
        va, vb = a.parameter(p), b.parameter(p)
        (va - vb).abs > @tolerances[p] * 0.5 * (va.abs + vb.abs)
      end
      diffs << "M" if a.parameter("M") != b.parameter("M")
      diffs
    end

    # terminals whose layout net is not the partner of the reference net; S and D may swap.
    # A layout net that the comparer left unpaired stands for the reference net of its
    # name, if it has one (Spice names are upper case).
    def terminal_diffs(a, b)
      name = lambda { |net| net ? net.expanded_name : "nothing" }
      net = lambda { |device, t| device.net_for_terminal(device.device_class.terminal_id(t)) }
      mapped = lambda do |t|
        n = net.call(a, t)
        partner = n && @xref.other_net_for(n)
        name.call(partner || n).upcase
      end
      wanted = lambda { |t| name.call(net.call(b, t)).upcase }
      entry = lambda { |t| [t, name.call(net.call(a, t)), name.call(net.call(b, t))] }
      diffs = []
      if [mapped.call("S"), mapped.call("D")].sort != [wanted.call("S"), wanted.call("D")].sort
        diffs += ["S", "D"].map(&entry)
      end
      others = a.device_class.terminal_definitions.map(&:name) - ["S", "D"]
      diffs + others.select { |t| mapped.call(t) != wanted.call(t) }.map(&entry)
    end

  end

end
