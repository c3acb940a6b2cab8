# Prints what the reader delegate makes of a netlist: klayout -b -r tests/lvs_reader.rb -rd mode=cell|array -rd netlist=FILE

require File.join(File.dirname(File.dirname(File.expand_path(__FILE__))), "lvs", "mos_reader.rb")

reader = Zeox::MOSReader::new($mode == "array")
netlist = RBA::Netlist::new
netlist.read($netlist, RBA::NetlistSpiceReader::new(reader))
netlist.each_circuit do |circuit|
  circuit.each_device do |device|
    cls = device.device_class
    nets = cls.terminal_definitions.map do |t|
      net = device.net_for_terminal(t.id)
      "#{t.name}=#{net ? net.expanded_name : '-'}"
    end
    values = ["W", "L", "M"].map { |p| "#{p}=#{'%.4g' % device.parameter(p)}" }
    puts "#{circuit.name} #{device.expanded_name} #{cls.name} #{nets.join(' ')} #{values.join(' ')}"
  end
end
reader.ties.keys.sort.each do |name|
  counts = reader.ties[name]
  puts "#{name} ties #{counts.keys.sort.map { |m| "#{m}=#{counts[m]}" }.join(' ')}"
end
