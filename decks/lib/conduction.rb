# ----------------------------------------------------------------------
#  conduction.rb           Channel graph and the LVS-extras rules
# ----------------------------------------------------------------------

module Orthocheck
  PIN_ROLES = %w[clock data reset test output].freeze

  # Kit cells have no role table; their clock pin goes by name
  KIT_CLOCKS = [%w[CLK], %w[GATE], %w[GATE_N]].freeze

  # --------------------------------------------------------------------
  #  Ports and role table
  # --------------------------------------------------------------------

  # Ports as the .SUBCKT line gives them, continuation lines included,
  # because the kit's simplification drops a pin on no device
  def self.subcircuit_pins(path, cell)
    lines = File.readlines(path)
    start = lines.index { |line| line =~ /^\s*\.SUBCKT\s+#{Regexp.escape(cell)}(\s|$)/i }
    raise DeckError, "#{path}: no .SUBCKT #{cell}" if start.nil?
    words = lines[start].split.drop(2)
    lines[(start + 1)..].each do |line|
      break unless line =~ /^\s*\+/
      words.concat(line.sub(/^\s*\+/, '').split)
    end
    words.reject { |word| word.include?('=') }
  end

  class Roles
    Loop = Struct.new(:nodes, :clock, :hold)
    Entry = Struct.new(:pins, :loops)

    def initialize(path)
      raise DeckError, 'roles: no file given' if path.to_s.empty?
      raise DeckError, "#{path}: file missing" unless File.file?(path)
      begin
        @data = JSON.parse(File.read(path))
      rescue JSON::ParserError => error
        raise DeckError, "#{path}: not valid JSON (#{error.message.lines.first.to_s.strip})"
      end
      raise DeckError, "#{path}: not a JSON object" unless @data.is_a?(Hash)
      @path = path
    end

    def for_cell(name)
      entry = @data[name]
      return nil if entry.nil?
      where = "#{@path}: cell #{name}"
      pins = entry['pins']
      unless pins.is_a?(Hash) && pins.values.all? { |role| PIN_ROLES.include?(role) }
        raise DeckError, "#{where}: pins must map each pin to one of #{PIN_ROLES.join(', ')}"
      end
      loops = (entry['loops'] || []).map do |item|
        nodes, clock, hold = item.values_at('nodes', 'clock', 'hold')
        unless nodes.is_a?(Array) && !nodes.empty? && pins[clock] == 'clock' && [0, 1].include?(hold)
          raise DeckError, "#{where}: a loop needs nodes, a clock pin and a hold level of 0 or 1"
        end
        Loop.new(nodes, clock, hold)
      end
      Entry.new(pins, loops)
    end
  end

  # --------------------------------------------------------------------
  #  Channel graph of one extracted circuit
  # --------------------------------------------------------------------

  # Nets are keyed by their expanded name. Terminals are the rails and
  # the ports: a channel path ends there, and a port's value is known
  # only for a clock at a set level.
  class Channels
    Device = Struct.new(:name, :type, :gate, :ends, :bulk)

    attr_reader :devices, :gates, :ends, :nets

    def initialize(circuit)
      @devices = []
      @gates = Hash.new(0)
      @ends = Hash.new(0)
      circuit.each_device do |device|
        kind = device.device_class.name
        next unless kind =~ /nmos|pmos/i
        terminal = lambda do |name|
          definition = device.device_class.terminal_definitions.find { |item| item.name == name }
          net = definition && device.net_for_terminal(definition.id)
          net && net.expanded_name
        end
        source, gate, drain, bulk = %w[S G D B].map { |name| terminal.call(name) }
        next if gate.nil?
        ends = [source, drain].compact
        @devices << Device.new(device.expanded_name, kind =~ /pmos/i ? :p : :n, gate, ends, bulk)
        @gates[gate] += 1
        ends.each { |net| @ends[net] += 1 }
      end
      @nets = (@gates.keys + @ends.keys).uniq
      @by_end = Hash.new { |hash, key| hash[key] = [] }
      @devices.each { |device| device.ends.uniq.each { |net| @by_end[net] << device } }
    end

    # Values of every net for fixed terminals: 1, 0 or nil for unknown.
    # Inner nets start unknown and only ever settle, so the loop ends.
    def evaluate(fixed, terminals)
      values = fixed.dup
      inner = @nets.reject { |net| terminals.include?(net) }
      loop do
        changed = false
        inner.each do |net|
          next unless values[net].nil?
          value = settled(net, values, terminals)
          next if value.nil?
          values[net] = value
          changed = true
        end
        return values unless changed
      end
    end

    # Terminals reached from net through devices that are on, or not
    # known to be off
    def reach(net, values, terminals, definite)
      seen = { net => true }
      queue = [net]
      found = []
      until queue.empty?
        current = queue.shift
        @by_end[current].each do |device|
          state = state(device, values)
          next if state == :off || (definite && state != :on)
          device.ends.each do |other|
            next if seen[other]
            seen[other] = true
            if terminals.include?(other)
              found << other
            else
              queue << other
            end
          end
        end
      end
      found
    end

    def state(device, values)
      value = values[device.gate]
      return :unknown if value.nil?
      on = device.type == :n ? value == 1 : value == 0
      on ? :on : :off
    end

    # Driven by a terminal through devices that are on, or held through
    # possibly-on paths to a 1 and to a 0
    def held?(net, values, terminals)
      return true unless reach(net, values, terminals, true).empty?
      levels = reach(net, values, terminals, false).map { |terminal| values[terminal] }
      levels.include?(1) && levels.include?(0)
    end

    # A keeper holds at both levels through its own devices
    def kept?(net, values, terminals)
      levels = reach(net, values, terminals, false).map { |terminal| values[terminal] }
      definite = reach(net, values, terminals, true).map { |terminal| values[terminal] }
      (levels.include?(1) && levels.include?(0)) || (!definite.empty? && definite.none?(&:nil?))
    end

    # Channel-connected groups, split at the terminals
    def groups(terminals)
      parent = {}
      @nets.each { |net| parent[net] = net }
      root = lambda do |net|
        net = parent[net] while parent[net] != net
        net
      end
      @devices.each do |device|
        inner = device.ends.reject { |net| terminals.include?(net) }
        inner.each_cons(2) { |a, b| parent[root.call(a)] = root.call(b) }
      end
      members = Hash.new { |hash, key| hash[key] = [] }
      @nets.each { |net| members[root.call(net)] << net unless terminals.include?(net) }
      @devices.map do |device|
        inner = device.ends.reject { |net| terminals.include?(net) }
        outer = device.ends.select { |net| terminals.include?(net) }
        [device, inner.empty? ? outer.uniq : members[root.call(inner.first)] + outer.uniq]
      end.to_h
    end

    # Gate to channel group, the graph in whose cycles storage lives
    def edges(terminals, rails)
      graph = Hash.new { |hash, key| hash[key] = [] }
      groups(terminals).each do |device, group|
        next if rails.include?(device.gate)
        group.each { |net| graph[device.gate] << net unless rails.include?(net) }
      end
      graph.each_value(&:uniq!)
      graph
    end

    # Nets on a cycle of the graph, by Tarjan's method without recursion
    def cyclic(graph)
      index = {}
      low = {}
      stack = []
      on_stack = {}
      result = []
      counter = 0
      (graph.keys + graph.values.flatten).uniq.sort.each do |start|
        next if index.key?(start)
        work = [[start, 0]]
        index[start] = low[start] = counter
        counter += 1
        stack << start
        on_stack[start] = true
        until work.empty?
          node, position = work.last
          successors = graph[node]
          if position < successors.size
            work.last[1] += 1
            nxt = successors[position]
            if !index.key?(nxt)
              index[nxt] = low[nxt] = counter
              counter += 1
              stack << nxt
              on_stack[nxt] = true
              work << [nxt, 0]
            elsif on_stack[nxt]
              low[node] = [low[node], index[nxt]].min
            end
          else
            work.pop
            low[work.last[0]] = [low[work.last[0]], low[node]].min unless work.empty?
            next unless low[node] == index[node]
            component = []
            loop do
              member = stack.pop
              on_stack[member] = false
              component << member
              break if member == node
            end
            looped = component.size > 1 || graph[node].include?(node)
            result.concat(component) if looped
          end
        end
      end
      result
    end

    private

    def settled(net, values, terminals)
      definite = reach(net, values, terminals, true).map { |terminal| values[terminal] }
      possible = reach(net, values, terminals, false).map { |terminal| values[terminal] }
      return 1 if definite.include?(1) && possible.all? { |value| value == 1 }
      return 0 if definite.include?(0) && possible.all? { |value| value == 0 }
      nil
    end
  end

  # --------------------------------------------------------------------
  #  Rules of one cell
  # --------------------------------------------------------------------

  class LvsExtras
    def initialize(cell, layout, schematic, ports, xref, matched, roles, results, box)
      @cell = cell
      @schematic = schematic
      @xref = matched ? xref : nil
      @partners = partners(xref, layout)
      @roles = roles
      @results = results
      @box = box
      @pins = ports.map(&:upcase)
      @labels = Hash.new { |hash, key| hash[key] = [] }
      layout.each_net do |net|
        net.name.to_s.split(',').map(&:strip).reject(&:empty?).each { |label| @labels[label.upcase] << net }
      end
      @channels = Channels.new(layout)
      unlabelled = @pins.reject { |pin| @labels.key?(pin) }
      unless unlabelled.empty?
        raise DeckError, "#{cell}: CDL pins #{unlabelled.join(', ')} have no label in the layout, " \
                         'and a pin net is taken only from its label'
      end
      return unless roles
      unknown = roles.pins.keys.map(&:upcase) - @pins
      raise DeckError, "#{cell}: the role table names pins #{unknown.join(', ')}, which the CDL does not have" unless unknown.empty?
    end

    # ------------------------------------------------------------------
    #  LVSX.pin
    # ------------------------------------------------------------------

    def pins
      storage = @roles ? @roles.loops.flat_map(&:nodes).map(&:upcase) : []
      @pins.each do |pin|
        @labels[pin].each do |net|
          partner = @partners[net.expanded_name]
          next if partner.nil? && @xref.nil?
          next if partner && partner.name.to_s.upcase == pin
          finding('LVSX.pin', "label #{pin} sits on the net of schematic net #{partner ? partner.name : 'none'}")
        end
      end
      (@labels.keys - @pins).sort.each do |label|
        unless storage.include?(label)
          finding('LVSX.pin', "label #{label} is neither a pin of the CDL nor a named storage node")
          next
        end
        @labels[label].each do |net|
          partner = @partners[net.expanded_name]
          next if partner.nil? && @xref.nil?
          next if partner && partner.name.to_s.upcase == label
          finding('LVSX.pin', "storage label #{label} sits on the net of schematic net #{partner ? partner.name : 'none'}")
        end
      end
    end

    # ------------------------------------------------------------------
    #  LVSX.tap
    # ------------------------------------------------------------------

    def taps(nwell, ntap)
      nwell.merged.each do |polygon|
        next if ntap.interacting(RBA::Region.new(polygon)).count.positive?
        @results.finding('LVSX.tap', @cell, polygon.bbox, 'NWell region without an ntap')
      end
      vdd = port('VDD')
      vss = port('VSS')
      @channels.devices.map { |device| [device.type, device.bulk] }.uniq.each do |type, bulk|
        want = type == :p ? vdd : vss
        next if bulk == want
        well = type == :p ? 'NWell' : 'substrate'
        finding('LVSX.tap', "#{well} of the #{type}mos devices is net #{name(bulk)}, not #{type == :p ? 'VDD' : 'VSS'}")
      end
    end

    # ------------------------------------------------------------------
    #  LVSX.hold, LVSX.feedback, LVSX.float, LVSX.role
    # ------------------------------------------------------------------

    def conduction
      return if @channels.devices.empty?
      rails = { port('VDD') => 1, port('VSS') => 0 }
      raise DeckError, "#{@cell}: no VDD or VSS net" if rails.keys.any?(&:nil?)
      ports = @pins.map { |pin| port(pin) }.compact
      terminals = (rails.keys + ports).uniq
      clocks = clock_pins.map { |pin| [pin, port(pin)] }.reject { |_, net| net.nil? }
      combos = [0, 1].repeated_permutation(clocks.size).map { |levels| clocks.map(&:last).zip(levels).to_h }
      states = combos.map { |combo| [combo, @channels.evaluate(rails.merge(combo), terminals)] }

      hold(states, terminals, clocks)
      graph = @channels.edges(terminals, rails.keys)
      found = @channels.cyclic(graph).reject { |net| terminals.include?(net) }
      found.map { |net| name(net) }.sort.each { |node| @results.node(@cell, node) }
      named = named_nodes
      feedback(states, terminals, found, named, clocks)
      float(terminals)
      return unless @roles && @xref
      role(states, terminals, rails, clocks, graph, found, named)
    end

    private

    # Layout net to schematic net, for the pairs that the comparison matched
    def partners(xref, layout)
      result = {}
      pair = xref.each_circuit_pair.find { |item| item.first && item.first.name == layout.name }
      return result if pair.nil?
      good = [RBA::NetlistCrossReference::Match, RBA::NetlistCrossReference::MatchWithWarning]
      xref.each_net_pair(pair) do |item|
        next unless item.first && item.second && good.include?(item.status)
        result[item.first.expanded_name] = item.second
      end
      result
    end

    def finding(rule, message)
      @results.finding(rule, @cell, @box, message)
    end

    # A port's layout net is its label's
    def port(pin)
      net = @labels[pin].first
      net && net.expanded_name
    end

    def name(net)
      return 'none' if net.nil?
      partner = @partners[net]
      partner ? partner.name : net
    end

    def clock_pins
      return @roles.pins.select { |_, role| role == 'clock' }.keys.map(&:upcase) if @roles
      KIT_CLOCKS.map { |names| names & @pins }.find { |names| !names.empty? } || []
    end

    def levels(combo, clocks)
      clocks.map { |pin, net| "#{pin}=#{combo[net]}" }.join(' ')
    end

    def hold(states, terminals, clocks)
      loaded = @channels.gates.keys.reject { |net| terminals.include?(net) }
      loaded.sort.each do |net|
        failing = states.reject { |_, values| @channels.held?(net, values, terminals) }
        next if failing.empty?
        at = failing.map { |combo, _| levels(combo, clocks) }.reject(&:empty?)
        where = at.empty? ? '' : " at #{at.join(', ')}"
        finding('LVSX.hold', "net #{name(net)} is neither driven nor held#{where}")
      end
    end

    # Named storage nodes as layout nets, by loop
    def named_nodes
      return {} unless @roles && @xref
      @roles.loops.each_with_index.map do |item, index|
        nets = item.nodes.map do |node|
          schematic_net = @schematic.net_by_name(node.upcase) ||
                          @schematic.each_net.find { |net| net.name.to_s.upcase == node.upcase }
          raise DeckError, "#{@cell}: the role table names net #{node}, which the CDL does not have" if schematic_net.nil?
          partner = @xref.other_net_for(schematic_net)
          partner && partner.expanded_name
        end
        [index, nets.compact]
      end.to_h
    end

    def feedback(states, terminals, found, named, clocks)
      if @roles && @xref
        named_all = named.values.flatten
        @roles.loops.each_with_index do |item, index|
          item.nodes.zip(named[index]).each do |node, net|
            finding('LVSX.feedback', "named storage node #{node} is on no loop of the layout") unless net && found.include?(net)
          end
          clock = clocks.find { |pin, _| pin == item.clock.upcase }
          next if clock.nil?
          named[index].each do |net|
            states.each do |combo, values|
              next unless combo[clock.last] == item.hold
              next if @channels.kept?(net, values, terminals)
              finding('LVSX.feedback', "storage node #{name(net)} has no keeper path at #{levels(combo, clocks)}")
            end
          end
        end
        (found - named_all).sort.each do |net|
          finding('LVSX.feedback', "net #{name(net)} is on a loop but is not a named storage node")
        end
      end

      # What a cut feedback drain leaves
      @channels.ends.each do |net, count|
        next if count != 1 || @channels.gates[net].positive? || terminals.include?(net)
        finding('LVSX.feedback', "net #{name(net)} has a single source or drain and no gate")
      end
    end

    def float(terminals)
      @channels.gates.keys.sort.each do |net|
        next if terminals.include?(net) || @channels.ends[net].positive?
        finding('LVSX.float', "gate net #{name(net)} has no source or drain and is not a port")
      end
    end

    def role(states, terminals, rails, clocks, graph, found, named)
      storage = found | named.values.flatten
      switched = @channels.nets.select do |net|
        levels = states.map { |_, values| values[net] }
        levels.none?(&:nil?) && levels.uniq.size > 1
      end
      groups = @channels.groups(terminals)
      @roles.loops.each_with_index do |item, index|
        clock = clocks.find { |pin, _| pin == item.clock.upcase }
        next if clock.nil?
        chain = chain(clock.last, rails, terminals)
        nodes = named[index]
        groups.each do |device, group|
          next unless (group & nodes).any? && switched.include?(device.gate) && !chain.include?(device.gate)
          finding('LVSX.role', "device #{device.name} of the loop of #{item.nodes.join(', ')} is switched by " \
                               "net #{name(device.gate)}, not by #{item.clock}'s inverter chain")
        end
      end
      @roles.pins.select { |_, kind| kind == 'data' }.each_key do |pin|
        net = port(pin.upcase)
        next if net.nil?
        reached = reached(net, graph, groups, rails.keys)
        next if (reached & storage).any?
        finding('LVSX.role', "data pin #{pin} reaches no storage node through a channel")
      end
    end

    # Nets that follow one clock alone, every other input unknown
    def chain(net, rails, terminals)
      low = @channels.evaluate(rails.merge(net => 0), terminals)
      high = @channels.evaluate(rails.merge(net => 1), terminals)
      @channels.nets.select { |item| !low[item].nil? && !high[item].nil? && low[item] != high[item] }
    end

    # Through gates into channel groups, and through channels from a port
    def reached(start, graph, groups, rails)
      seen = { start => true }
      queue = [start]
      until queue.empty?
        net = queue.shift
        following = graph[net].dup
        groups.each { |device, group| following.concat(group) if device.ends.include?(net) }
        following.each do |other|
          next if seen[other] || rails.include?(other)
          seen[other] = true
          queue << other
        end
      end
      seen.keys
    end
  end
end
