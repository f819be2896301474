# ----------------------------------------------------------------------
#  pin_access.drc          Via1 reach of Metal1 pins from Metal2 tracks
# ----------------------------------------------------------------------

load File.join(File.dirname(File.expand_path(__FILE__)), 'lib', 'deck.rb')
load File.join(File.dirname(File.expand_path(__FILE__)), 'lib', 'tracks.rb')

METAL1       = [8, 0]
METAL1_PIN   = [8, 2]
METAL1_LABEL = [8, 25]
VIA1         = [19, 0]
METAL2       = [10, 0]

SUPPLIES     = %w[VDD VSS]
LIMIT        = 100_000

# ----------------------------------------------------------------------
#  Via and landing sizes
# ----------------------------------------------------------------------

# Everything the search needs in nm: the cut, its Metal1 enclosures, the
# Metal2 landing on a vertical track and the spacings between nets.
class Via
  def initialize(rules, lef, template)
    @cut      = rules.nm('V1_a')
    @half     = @cut / 2
    raise Orthocheck::DeckError, "V1_a #{@cut} nm is odd, so a cut cannot centre on a track" if @cut.odd?

    below = lef.enclosure('Via1', 'BELOW')
    above = lef.enclosure('Via1', 'ABOVE')
    agree(lef, 'ENCLOSURE BELOW', below.min, rules, 'V1_c')
    agree(lef, 'ENCLOSURE BELOW', below.max, rules, 'V1_c1')
    agree(lef, 'ENCLOSURE ABOVE', above.min, rules, 'Mn_c')
    @metal1_side = below.min
    @metal1_end  = below.max
    @metal2_side = above.min
    @metal2_end  = above.max

    @width       = [rules.nm('Mn_a'), @cut + 2 * @metal2_side].max
    area         = rules.nm2('Mn_d')
    @length      = [@cut + 2 * @metal2_end, ceiling(area, @width, lef.grid)].max
    @metal2_space = rules.nm('Mn_b')
    @via_space   = rules.nm('V1_b')
    @edge_keep   = rules.half('Mn_b')
    @grid        = lef.grid
    @site        = template.nm('site_width')

    # Metal1 rules that the patch must keep
    @metal1_width      = rules.nm('M1_a')
    @metal1_space      = rules.nm('M1_b')
    @metal1_area       = rules.nm2('M1_d')
    @metal1_wide_space = rules.nm('M1_e')
    @metal1_wide       = rules.nm('M1_e_w')
    @metal1_run        = rules.nm('M1_e_cr')
    @patch_keep        = rules.half('M1_b')

    # Two landings on one track that keep Mn_b hold their cuts at least
    # Mn_b plus both end enclosures apart; below V1_b the packing would
    # have to track cuts as well.
    if @metal2_space + 2 * @metal2_end < @via_space
      raise Orthocheck::DeckError, "Mn_b #{@metal2_space} nm and the Metal2 end enclosure #{@metal2_end} nm " \
                                   "do not keep Via1 #{@via_space} nm apart on one track"
    end

    # Patches of two pins then keep M1_b on their own: on one track the
    # stacked landings hold the cuts apart, on the next the pitch does.
    if @metal2_space + 2 * @metal2_end - 2 * @metal1_end < @metal1_space
      raise Orthocheck::DeckError, "stacked landings leave two Metal1 patches closer than M1_b #{@metal1_space} nm"
    end
  end

  # Patch boxes of a cut centred at x, y: end enclosure across, then along
  def patches(x, y)
    [[@metal1_end, @metal1_side], [@metal1_side, @metal1_end]].map do |across, along|
      RBA::Box.new(x - @half - across, y - @half - along, x + @half + across, y + @half + along)
    end
  end

  def patch_reach
    @half + @metal1_end
  end

  attr_reader :cut, :half, :metal1_side, :metal1_end, :metal2_end, :width, :length, :metal2_space,
              :via_space, :edge_keep, :grid, :site, :metal1_width, :metal1_space, :metal1_area,
              :metal1_wide_space, :metal1_wide, :metal1_run, :patch_keep

  # Tracks closer than this meet through their landings or cuts
  def independent?(pitch)
    pitch - @width >= @metal2_space && pitch - @cut >= @via_space
  end

  def snap_up(value)
    -((-value).div(@grid)) * @grid
  end

  def snap_down(value)
    value.div(@grid) * @grid
  end

  private

  def agree(lef, statement, value, rules, key)
    return if value == rules.nm(key)
    raise Orthocheck::DeckError, "#{lef.path}: Via1 #{statement} gives #{Orthocheck.um(value)} um, " \
                                 "#{key} in #{rules.path} gives #{Orthocheck.um(rules.nm(key))} um"
  end

  def ceiling(area, width, grid)
    length = (area + width - 1) / width
    ((length + grid - 1) / grid) * grid
  end
end

# ----------------------------------------------------------------------
#  Closed intervals of whole nm
# ----------------------------------------------------------------------

module Span
  module_function

  def merge(list)
    result = []
    list.sort.each do |low, high|
      next if low > high
      if !result.empty? && low <= result[-1][1]
        result[-1][1] = [result[-1][1], high].max
      else
        result << [low, high]
      end
    end
    result
  end

  # Takes away the open interval (low, high), and with a via snaps what
  # is left to its grid
  def cut(list, low, high, via = nil)
    below = via ? via.snap_down(low) : low
    above = via ? via.snap_up(high) : high
    list.flat_map do |first, last|
      pieces = []
      pieces << [first, [last, below].min] if first <= low
      pieces << [[first, above].max, last] if last >= high
      pieces.select { |a, b| a <= b }
    end
  end

  # Lowest point of the list at or above value, or its lowest with none
  def first_at_least(list, value)
    return list.empty? ? nil : list[0][0] if value.nil?
    list.each do |low, high|
      return [low, value].max if high >= value
    end
    nil
  end
end

# ----------------------------------------------------------------------
#  Pins of one cell
# ----------------------------------------------------------------------

Pin = Struct.new(:name, :shapes, :metal1, :metal2_near, :vias_near)

module Pins
  module_function

  # Every Metal1 pin shape must hold one label. A label on Metal1 but on
  # no pin shape names an inner net, such as a latch's storage node, and
  # a label on neither is refused. The supplies are dropped afterwards.
  def read(cell)
    shapes = cell.region(METAL1_PIN)
    labels = cell.texts(METAL1_LABEL)
    metal1 = cell.region(METAL1)
    owner = {}
    shapes.each do |polygon|
      names = labels.select { |_, point| polygon.inside(point) }.map(&:first).uniq
      where = "#{cell.name}: Metal1 pin shape at (#{Orthocheck.um(polygon.bbox.left)} #{Orthocheck.um(polygon.bbox.bottom)})"
      raise Orthocheck::DeckError, "#{where} has no label (8/25)" if names.empty?
      raise Orthocheck::DeckError, "#{where} has #{names.size} labels (#{names.join(', ')})" if names.size > 1
      (owner[names.first] ||= RBA::Region.new).insert(polygon)
    end
    signal = owner.keys.reject { |name| SUPPLIES.include?(name) }
    inner = labels.map(&:first).uniq.reject { |name| owner.key?(name) || SUPPLIES.include?(name) }
    if signal.empty? && !inner.empty?
      raise Orthocheck::DeckError, "#{cell.name}: labels #{inner.sort.join(', ')} but no signal pin shape (8/2)"
    end
    labels.each do |name, point|
      next if owner.key?(name) && owner[name].each.any? { |polygon| polygon.inside(point) }
      next if metal1.each.any? { |polygon| polygon.inside(point) }
      raise Orthocheck::DeckError, "#{cell.name}: label #{name} at (#{Orthocheck.um(point.x)} #{Orthocheck.um(point.y)}) " \
                                   "lies on no Metal1 pin shape (8/2) and on no Metal1 (8/0)"
    end

    via1 = cell.region(VIA1)
    metal2 = cell.region(METAL2)
    owner.keys.sort.reject { |name| SUPPLIES.include?(name) }.map do |name|
      own_metal1 = metal1.interacting(owner[name])
      own_via1, own_metal2 = connected(own_metal1, metal1, via1, metal2)
      Pin.new(name, owner[name], own_metal1,
              boxes(metal2.not_interacting(own_metal2), cell.name, 'Metal2'),
              boxes(via1.not_interacting(own_via1), cell.name, 'Via1'))
    end
  end

  # Via1 and Metal2 of the pin's net, through any number of hops
  def connected(own_metal1, metal1, via1, metal2)
    vias = RBA::Region.new
    wires = RBA::Region.new
    loop do
      more_vias = (via1.interacting(own_metal1) + via1.interacting(wires)).merged
      more_wires = metal2.interacting(more_vias).merged
      more_metal1 = (metal1.interacting(more_vias) + own_metal1).merged
      settled = (more_vias ^ vias).is_empty? && (more_wires ^ wires).is_empty? && (more_metal1 ^ own_metal1).is_empty?
      vias, wires, own_metal1 = more_vias, more_wires, more_metal1
      break if settled
    end
    [vias, wires]
  end

  def boxes(region, cell, layer)
    region.decompose_trapezoids_to_region(RBA::Polygon::TD_simple).each.map do |polygon|
      raise Orthocheck::DeckError, "#{cell}: #{layer} is not Manhattan near #{polygon.bbox}" unless polygon.is_box?
      polygon.bbox
    end
  end
end

# ----------------------------------------------------------------------
#  Via positions of one pin on one track
# ----------------------------------------------------------------------

class Access
  def initialize(via, box, metal1)
    @via = via
    @box = box
    @metal1 = metal1
    @bottom = box.bottom + via.edge_keep
    @top = box.top - via.edge_keep
    @windows = {}
    @others = {}
  end

  # Via centres on the track whose cut and Metal1 enclosure lie inside the
  # pin's Metal1: one pair of opposite sides takes the end enclosure, the
  # other pair the side enclosure.
  def enclosed(pin, x)
    spans = [[@via.metal1_end, @via.metal1_side], [@via.metal1_side, @via.metal1_end]].flat_map do |across, along|
      covered(pin.metal1, x - @via.half - across, x + @via.half + across).map do |low, high|
        [@via.snap_up(low + @via.half + along), @via.snap_down(high - @via.half - along)]
      end
    end
    Span.merge(spans.select { |low, high| low <= high })
  end

  # Legal positions on track x: the count of via centres, the landing
  # bottoms they allow and the count that needs no Metal1 patch. With
  # stop, the first legal position ends the scan; with found, each legal
  # centre's y is added to it.
  def on_track(pin, x, stop = false, found = nil)
    centres = touching(pin, x)
    return [0, [], 0] if centres.empty?
    inside = enclosed(pin, x)

    near_vias(pin, x).each do |box, need|
      centres = Span.cut(centres, box.bottom - need - @via.half, box.top + need + @via.half, @via)
    end
    walls = near_wires(pin, x)

    # The platform share asks only for one position without a patch
    if stop
      inside.each do |low, high|
        (low..high).step(@via.grid) do |y|
          next unless centres.any? { |a, b| a <= y && y <= b }
          return [1, [], 1] unless landing(y, walls).empty?
        end
      end
      return [0, [], 0]
    end

    count = 0
    plain = 0
    landings = []
    centres.each do |low, high|
      (low..high).step(@via.grid) do |y|
        span = landing(y, walls)
        next if span.empty?
        bare = inside.any? { |a, b| a <= y && y <= b }
        kinds = bare ? [] : patch_kinds(pin, x, y)
        next unless bare || !kinds.empty?
        count += 1
        plain += 1 if bare
        found << [y, bare ? 'none' : kinds.join, span[0][0]] if found
        landings.concat(span)
      end
    end
    [count, Span.merge(landings), plain]
  end

  # Centres on track x whose patch, in either orientation, overlaps the
  # pin's Metal1 and stays inside the row less half of M1_b
  def touching(pin, x)
    low = @box.bottom + @via.patch_keep
    high = @box.top - @via.patch_keep
    spans = [[@via.metal1_end, @via.metal1_side], [@via.metal1_side, @via.metal1_end]].flat_map do |across, along|
      half_x = @via.half + across
      half_y = @via.half + along
      strip = pin.metal1 & RBA::Region.new(RBA::Box.new(x - half_x, low, x + half_x, high))
      strip.each.map do |polygon|
        bbox = polygon.bbox
        next nil if bbox.width.zero? || bbox.height.zero?
        first = [bbox.bottom - half_y + 1, low + half_y].max
        last = [bbox.top + half_y - 1, high - half_y].min
        [@via.snap_up(first), @via.snap_down(last)]
      end.compact
    end
    Span.merge(spans.select { |a, b| a <= b })
  end

  # Patch orientations that hold: x when the end enclosure lies across
  # the track, y when along it. A patch that adds Metal1 must leave the
  # merged Metal1 of the cell clean under M1.a, M1.b, M1.e and M1.d
  # wherever the patch changed it.
  def patch_kinds(pin, x, y)
    # The column keeps the rails whole, which reach past the boundary and
    # are wide lines under M1.e
    margin = @via.metal1_run + @via.metal1_wide
    column = (@windows[x] ||= @metal1 & RBA::Region.new(RBA::Box.new(x - 2 * margin, @box.bottom - 2 * margin,
                                                                       x + 2 * margin, @box.top + 2 * margin)))
    others = (@others[[pin.name, x]] ||= column - pin.metal1)
    @via.patches(x, y).zip(%w[x y]).select do |patch, _|
      next false if patch.bottom < @box.bottom + @via.patch_keep || patch.top > @box.top - @via.patch_keep
      shape = RBA::Region.new(patch)
      next false if (pin.metal1 & shape).is_empty?

      # A patch on or against another net's Metal1 shorts the two nets
      next false unless others.interacting(shape).is_empty?

      # Metal1 beyond the run of M1.e from the patch cannot change a marker on it
      window = column & RBA::Region.new(patch.enlarged(margin, margin))
      clean?((window + shape).merged, patch)
    end.map(&:last)
  end

  def clean?(merged, patch)
    return false if on_patch?(merged.width_check(@via.metal1_width), patch)
    return false if on_patch?(merged.space_check(@via.metal1_space), patch)
    half = @via.metal1_wide / 2
    wide = merged.sized(-half).sized(half)
    unless wide.is_empty?
      run = merged.separation_check(wide, @via.metal1_wide_space, false, RBA::Region::Euclidian, nil,
                                    @via.metal1_run + 1, nil)
      return false if on_patch?(run, patch)
    end
    merged.interacting(RBA::Region.new(patch)).each.all? { |polygon| polygon.area >= @via.metal1_area }
  end

  # A marker that the patch caused has an edge along the patch's outline
  def on_patch?(pairs, patch)
    pairs.each.any? { |pair| along?(pair.first, patch) || along?(pair.second, patch) }
  end

  def along?(edge, box)
    if edge.p1.x == edge.p2.x
      return false unless edge.p1.x == box.left || edge.p1.x == box.right
      low, high = [edge.p1.y, edge.p2.y].minmax
      [high, box.top].min > [low, box.bottom].max
    elsif edge.p1.y == edge.p2.y
      return false unless edge.p1.y == box.bottom || edge.p1.y == box.top
      low, high = [edge.p1.x, edge.p2.x].minmax
      [high, box.right].min > [low, box.left].max
    else
      false
    end
  end

  private

  # y ranges over which the strip from x1 to x2 lies wholly inside region
  def covered(region, x1, x2)
    strip = region & RBA::Region.new(RBA::Box.new(x1, @bottom - 1_000_000, x2, @top + 1_000_000))
    return [] if strip.is_empty?
    box = strip.bbox
    holes = (RBA::Region.new(RBA::Box.new(x1, box.bottom, x2, box.top)) - strip).each.map do |polygon|
      [polygon.bbox.bottom, polygon.bbox.top]
    end
    Span.merge(holes).reduce([[box.bottom, box.top]]) { |spans, (low, high)| Span.cut(spans, low, high) }
  end

  # Landing bottoms for a cut centred at y: the landing holds the cut with
  # the end enclosure, stays inside the row less half of Mn_b, and keeps
  # Mn_b from the Metal2 of other nets.
  def landing(y, walls)
    length = @via.length
    low = [@bottom, y + @via.half + @via.metal2_end - length].max
    high = [y - @via.half - @via.metal2_end, @top - length].min
    span = [[@via.snap_up(low), @via.snap_down(high)]].select { |a, b| a <= b }
    walls.each do |box, need|
      span = Span.cut(span, box.bottom - need - length, box.top + need, @via)
      break if span.empty?
    end
    span
  end

  def near_vias(pin, x)
    nearby(pin.vias_near, x - @via.half, x + @via.half, @via.via_space)
  end

  def near_wires(pin, x)
    nearby(pin.metal2_near, x - @via.width / 2, x + @via.width / 2, @via.metal2_space)
  end

  # Shapes within the spacing of the column from x1 to x2, each with the
  # vertical gap it needs: Euclidean, as the kit's space checks measure.
  def nearby(boxes, x1, x2, space)
    boxes.map do |box|
      gap = [box.left - x2, x1 - box.right, 0].max
      next if gap >= space
      rest = space * space - gap * gap
      root = Integer.sqrt(rest)
      [box, root * root == rest ? root : root + 1]
    end.compact
  end
end

# ----------------------------------------------------------------------
#  Track grids of a placed cell
# ----------------------------------------------------------------------

module Grid
  module_function

  # The cell's left edge sits on a multiple of the site. Each placement,
  # normal or mirrored about the cell, puts the tracks at one residue of
  # x in the cell's own coordinates.
  def residues(track, site, box, mirrored)
    count = track.pitch / track.pitch.gcd(site)
    (0...count).map do |index|
      edge = index * site
      value = mirrored ? edge + box.right - track.offset : box.left + track.offset - edge
      value % track.pitch
    end
  end

  def tracks(residue, pitch, low, high)
    first = low + (residue - low) % pitch
    (first..high).step(pitch).to_a
  end
end

# ----------------------------------------------------------------------
#  All pins at once
# ----------------------------------------------------------------------

# One landing per pin. Tracks at the LEF pitch never interact, so pins
# meet only on a shared track, where landings stack in some order, each
# as low as its own positions and the one below allow.
class Together
  class LimitReached < StandardError
  end

  def initialize(via, choices, limit)
    @via = via
    @choices = choices
    @limit = limit
    @count = 0
    @fits = {}
  end

  def solve(names)
    order = names.sort_by { |name| [@choices[name].size, name] }
    place(order, 0, Hash.new { |hash, key| hash[key] = [] })
  end

  # Drops pins one by one while the rest still cannot all be reached
  def smallest_conflict(names)
    names.reduce(names) do |kept, name|
      trial = kept - [name]
      !trial.empty? && !solve(trial) ? trial : kept
    end
  end

  private

  def choice!
    @count += 1
    raise LimitReached if @count > @limit
  end

  def place(order, index, stacks)
    return true if index == order.size
    name = order[index]
    @choices[name].each_key do |x|
      choice!
      stack = stacks[x] + [name]
      next unless fits?(x, stack)
      stacks[x] = stack
      return true if place(order, index + 1, stacks)
      stacks[x] = stack[0...-1]
    end
    false
  end

  def fits?(x, stack)
    key = [x, stack.sort]
    return @fits[key] if @fits.key?(key)
    @fits[key] = stack.permutation.any? do |order|
      choice!
      stacked?(x, order)
    end
  end

  def stacked?(x, order)
    floor = nil
    order.all? do |name|
      bottom = Span.first_at_least(@choices[name][x], floor)
      floor = @via.snap_up(bottom + @via.length + @via.metal2_space) unless bottom.nil?
      bottom
    end
  end
end

# ----------------------------------------------------------------------
#  Legal via centres, for a second method
# ----------------------------------------------------------------------

# Each legal cut centre of each signal pin at the placement whose left
# edge sits on a track, in nm from the cell's lower left corner, with the
# patch orientations that hold (none without a patch) and the lowest
# legal landing bottom. The block's pin-access comparison reads this file.
class Positions
  def initialize(path)
    @path = path
    @lines = []
    @count = 0
  end

  def cell(name, box, residues)
    @lines << ['cell', name, box.width, box.height, residues].join("\t")
  end

  def position(cell, pin, x, y, patch, landing)
    @count += 1
    @lines << ['position', cell, pin, x, y, patch, landing].join("\t")
  end

  # Written last, so that a run that broke off has no end line
  def finish
    @lines << ['end', @count].join("\t")
    File.write(@path, @lines.join("\n") + "\n")
  end
end

# ----------------------------------------------------------------------
#  Deck
# ----------------------------------------------------------------------

class PinAccess
  def initialize(via, track, platform, limit, results, positions)
    @via = via
    @track = track
    @platform = platform
    @limit = limit
    @results = results
    @positions = positions
  end

  def check(cell)
    box = cell.box
    access = Access.new(@via, box, cell.region(METAL1))
    pins = Pins.read(cell)
    return if pins.empty?

    # One judgement for each distinct track residue of the LEF grid
    placements = { 'normal' => Grid.residues(@track, @via.site, box, false),
                   'mirrored' => Grid.residues(@track, @via.site, box, true) }
    residues = placements.values.flatten.uniq
    figures = nil
    @positions&.cell(cell.name, box, residues.size)
    residues.each_with_index do |residue, index|
      where = residues.size == 1 ? '' : " at track residue #{Orthocheck.um(residue)} um (#{names_of(placements, residue)})"
      choices = {}
      counts = {}
      pins.each do |pin|
        choices[pin.name] = {}
        counts[pin.name] = [0, 0]
        reach(pin, residue, @track.pitch).each do |x|
          found = @positions && index.zero? ? [] : nil
          count, landings, plain = access.on_track(pin, x, false, found)
          found&.each do |y, patch, landing|
            @positions.position(cell.name, pin.name, x - box.left, y - box.bottom, patch, landing - box.bottom)
          end
          next if count.zero?
          counts[pin.name][0] += count
          counts[pin.name][1] += plain
          choices[pin.name][x] = landings
        end
        if choices[pin.name].empty?
          @results.finding('PIN.access', cell.name, pin.shapes.bbox,
                           "pin #{pin.name} has no legal Via1 on a Metal2 track#{where}")
        end
      end
      figures ||= counts
      together(cell, pins, choices, where)
    end

    # Platform grid: the share of placements that reach each pin without
    # a patch, a figure that the patch search would cost ten times over
    shares = Grid.residues(@platform, @via.site, box, false)
    pins.each do |pin|
      reached = shares.count do |residue|
        reach(pin, residue, @platform.pitch).any? { |x| access.on_track(pin, x, true)[0] > 0 }
      end
      @results.pin(cell.name, pin.name, figures[pin.name][0], figures[pin.name][1], reached)
    end
  end

  private

  def names_of(placements, residue)
    placements.select { |_, values| values.include?(residue) }.keys.join(' and ')
  end

  # Tracks close enough to the pin's Metal1 for a patch to meet it
  def reach(pin, residue, pitch)
    return [] if pin.metal1.is_empty?
    bbox = pin.metal1.bbox
    Grid.tracks(residue, pitch, bbox.left - @via.patch_reach + 1, bbox.right + @via.patch_reach - 1)
  end

  def together(cell, pins, choices, where)
    reachable = pins.map(&:name).reject { |name| choices[name].empty? }
    return if reachable.size < 2
    search = Together.new(@via, choices, @limit)
    begin
      return if search.solve(reachable)
      conflict = search.smallest_conflict(reachable)
    rescue Together::LimitReached
      raise Orthocheck::DeckError, "#{cell.name}: PIN.together search reached its limit of #{@limit} choices, " \
                                   'so the cell is not judged'
    end
    region = RBA::Region.new
    pins.select { |pin| conflict.include?(pin.name) }.each { |pin| region += pin.shapes }
    @results.finding('PIN.together', cell.name, region.bbox,
                     "pins #{conflict.join(', ')} each reach a track, but not all at once#{where}")
  end
end

# ----------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------

rules = Orthocheck::Rules.new($rules)
template = Orthocheck::Template.new($template)
lef = Orthocheck::TechLef.new($lef)
track = lef.vertical('Metal2')
platform = Orthocheck::PlatformTracks.new($tracks, 'Metal2')
via = Via.new(rules, lef, template)
unless via.independent?(track.pitch)
  raise Orthocheck::DeckError, "#{lef.path}: Metal2 pitch #{Orthocheck.um(track.pitch)} um lets landings on " \
                               'neighbouring tracks meet, and the search takes tracks one at a time'
end

limit = LIMIT
unless $limit.to_s.empty?
  raise Orthocheck::DeckError, "choice limit #{$limit.inspect} is not a positive count" unless $limit.to_s =~ /\A[1-9]\d*\z/
  limit = $limit.to_i
end

results = Orthocheck::Results.new('pin_access', $results, $rdb)
results.rule('PIN.access', 'each signal pin takes a legal Via1 and Metal2 landing on some Metal2 track')
results.rule('PIN.together', 'all signal pins of a cell take their vias and landings at once')
results.grid('lef', lef.path, track.pitch, track.offset, track.pitch / track.pitch.gcd(via.site))
results.grid('platform', platform.path, platform.track.pitch, platform.track.offset,
             platform.track.pitch / platform.track.pitch.gcd(via.site))

positions = $positions.to_s.empty? ? nil : Positions.new($positions)
deck = PinAccess.new(via, track, platform.track, limit, results, positions)
Orthocheck.each_cell($list, results) { |cell| deck.check(cell) }
results.finish
positions&.finish
