# ----------------------------------------------------------------------
#  abutment.drc            Half-spacing keep-out at the cell boundary
# ----------------------------------------------------------------------

load File.join(File.dirname(File.expand_path(__FILE__)), 'lib', 'deck.rb')

ACTIV    = [1, 0]
GATPOLY  = [5, 0]
CONT     = [6, 0]
METAL1   = [8, 0]
METAL2   = [10, 0]
VIA1     = [19, 0]
NWELL    = [31, 0]
PSD      = [14, 0]

# Pins and labels repeat their drawing layer, TEXT and Recog.diode carry
# no spacing rule, and the boundary is the reference itself.
IGNORED  = [[8, 2], [8, 25], [10, 2], [10, 25], [63, 0], [99, 31], Orthocheck::BOUNDARY]

EDGES    = %w[left right bottom top]

# Shapes far outside the cell still count; this box holds them all.
REACH    = 1_000_000

# ----------------------------------------------------------------------
#  Geometry
# ----------------------------------------------------------------------

module Geometry
  module_function

  # Distance from the box's edge to the nearest point of a shape's box,
  # negative past the edge
  def distance(box, shape, edge)
    case edge
    when 'left'   then shape.left - box.left
    when 'right'  then box.right - shape.right
    when 'bottom' then shape.bottom - box.bottom
    when 'top'    then box.top - shape.top
    end
  end

  # Everything closer to the edge than the keep-out, outside included
  def band(box, edge, keep)
    outer = box.enlarged(REACH, REACH)
    case edge
    when 'left'   then RBA::Box.new(outer.left, outer.bottom, box.left + keep, outer.top)
    when 'right'  then RBA::Box.new(box.right - keep, outer.bottom, outer.right, outer.top)
    when 'bottom' then RBA::Box.new(outer.left, outer.bottom, outer.right, box.bottom + keep)
    when 'top'    then RBA::Box.new(outer.left, box.top - keep, outer.right, outer.top)
    end
  end

  # Edges of a region that face the given boundary edge; polygon hulls run
  # clockwise, so the inside lies to the right of each edge.
  def facing(edges, edge)
    edges.each.select do |item|
      dx = item.p2.x - item.p1.x
      dy = item.p2.y - item.p1.y
      case edge
      when 'left'   then dx == 0 && dy > 0
      when 'right'  then dx == 0 && dy < 0
      when 'bottom' then dy == 0 && dx < 0
      when 'top'    then dy == 0 && dx > 0
      end
    end
  end

  # A full-width band of the template, taken out of a layer only where the
  # layer covers all of it
  def shared(region, rects)
    result = RBA::Region.new
    rects.each { |rect| result.insert(rect) if (RBA::Region.new(rect) - region).is_empty? }
    result
  end

  def row_box(box, range)
    RBA::Box.new(box.left, box.bottom + range[0], box.right, box.bottom + range[1])
  end
end

# ----------------------------------------------------------------------
#  Checks
# ----------------------------------------------------------------------

class Abutment
  include Geometry

  def initialize(rules, template, results)
    @results = results

    # Every key is read once, so that a missing one stops the run at once.
    # Rows of cuts keep more than half of the array spacing, because the
    # kit's deck joins two arrays whose gap equals it into one.
    @keep = {
      act:      rules.half('Act_b'),
      gat:      rules.half('Gat_b'),
      cnt:      rules.half('Cnt_b'),
      cnt_b1:   rules.nm('Cnt_b1') / 2 + 1,
      m1:       rules.half('M1_b'),
      m1_e:     rules.nm('M1_e') - rules.half('M1_b'),
      m1_i:     rules.nm('M1_i') - rules.half('M1_b'),
      v1:       rules.half('V1_b'),
      v1_b1:    rules.nm('V1_b1') / 2 + 1,
      m2:       rules.half('Mn_b'),
      m2_e:     rules.nm('Mn_e') - rules.half('Mn_b'),
      m2_i:     rules.nm('Mn_i') - rules.half('Mn_b'),
      nw:       rules.half('NW_b'),
      nw_b1:    rules.half('NW_b1'),
      psd:      rules.half('pSD_b'),
      psd_j:    rules.nm('pSD_j') - rules.half('pSD_b')
    }
    @cnt_b1 = [rules.nm('Cnt_b1'), rules.count('Cnt_b1_nr') + 1]
    @v1_b1 = [rules.nm('V1_b1'), rules.count('V1_b1_nr') + 1]
    @m1_e = [rules.nm('M1_e_w'), rules.nm('M1_e_cr')]
    @m2_e = [rules.nm('Mn_e_w'), rules.nm('Mn_e_cr')]
    [@m1_e, @m2_e].each do |width, _|
      raise Orthocheck::DeckError, "wide-line width #{width} nm is odd, so half of it is not whole nm" if width.odd?
    end

    @site = [template.nm('site_width'), template.nm('site_height')]
    @rails = [template.band('vss_rail'), template.band('vdd_rail')]
    @taps = [template.band('ptap_band'), template.band('ntap_band')]
    @rail_contact = [template.nm('rail_contact_size'), template.nm('rail_contact_pitch'), template.nm('rail_contact_left')]
    @well = [template.nm('nwell_overhang'), template.band('nwell_band')]
    @implant = [template.nm('psd_overhang'), template.bands('psd_bands')]
  end

  def um(value)
    Orthocheck.um(value)
  end

  def report(rule, cell, box, message)
    @results.finding(rule, cell.name, box, message)
  end

  # Each shape closer to an edge than keep
  def keep_out(rule, cell, region, keep, what, edges = EDGES)
    region.each do |polygon|
      shape = polygon.bbox
      edges.each do |edge|
        gap = distance(cell.box, shape, edge)
        next if gap >= keep
        report(rule, cell, shape, "#{what} #{um(gap)} um from the #{edge} edge, limit #{um(keep)} um")
      end
    end
  end

  # Inside the keep-out the layer must be exactly the template's
  def template_edge(rule, cell, region, template, keep, what)
    EDGES.each do |edge|
      zone = RBA::Region.new(band(cell.box, edge, keep))
      drawn = region & zone
      expected = template & zone
      { 'outside the template' => drawn - expected, 'of the template missing' => expected - drawn }.each do |kind, pieces|
        pieces.merged.each do |polygon|
          shape = polygon.bbox
          gap = distance(cell.box, shape, edge)
          report(rule, cell, shape, "#{what} #{kind} #{um(gap)} um from the #{edge} edge, limit #{um(keep)} um")
        end
      end
    end
  end

  # A line wider than width that runs along an edge for more than run
  def wide_lines(rule, cell, region, exempt, width, run, keep, what)
    wide = region.sized(-width / 2).sized(width / 2) - exempt
    edges = wide.edges
    EDGES.each do |edge|
      facing(edges, edge).each do |item|
        length = item.length
        next if length <= run
        shape = item.bbox
        gap = distance(cell.box, shape, edge)
        next if gap >= keep
        report(rule, cell, shape,
               "#{what} wider than #{um(width)} um runs #{um(length)} um along the #{edge} edge " \
               "#{um(gap)} um from it, limit #{um(keep)} um")
      end
    end
  end

  # 45-degree edges
  def bent_lines(rule, cell, region, keep, what)
    region.edges.each do |item|
      next if item.p1.x == item.p2.x || item.p1.y == item.p2.y
      shape = item.bbox
      EDGES.each do |edge|
        gap = distance(cell.box, shape, edge)
        next if gap >= keep
        report(rule, cell, shape, "#{what} 45-degree edge #{um(gap)} um from the #{edge} edge, limit #{um(keep)} um")
      end
    end
  end

  # Cuts in a row along an edge, each gap under spacing, that could form
  # an array with the neighbour's cuts
  def cut_rows(rule, cell, cuts, spacing, rows, keep, what)
    EDGES.each do |edge|
      near = cuts.select { |cut| distance(cell.box, cut, edge) < keep }
      along = %w[left right].include?(edge) ? ->(cut) { [cut.bottom, cut.top] } : ->(cut) { [cut.left, cut.right] }
      runs = []
      near.sort_by { |cut| along.call(cut) }.each do |cut|
        start, stop = along.call(cut)
        if runs.empty? || start - runs.last[:stop] >= spacing
          runs << { cuts: [cut], stop: stop }
        else
          runs.last[:cuts] << cut
          runs.last[:stop] = [runs.last[:stop], stop].max
        end
      end
      runs.each do |row|
        next if row[:cuts].size < rows
        shape = row[:cuts].inject(:+)
        gap = row[:cuts].map { |cut| distance(cell.box, cut, edge) }.min
        report(rule, cell, shape,
               "#{row[:cuts].size} #{what} under #{um(spacing)} um apart along the #{edge} edge " \
               "#{um(gap)} um from it, limit #{um(keep)} um")
      end
    end
  end

  def check(cell)
    box = cell.box
    width = box.width
    site, height = @site

    unknown = cell.layers - [ACTIV, GATPOLY, CONT, METAL1, METAL2, VIA1, NWELL, PSD] - IGNORED
    unless unknown.empty?
      raise Orthocheck::DeckError,
            "#{cell.file}: cell #{cell.name}: layer #{unknown.map { |layer| layer.join('/') }.join(', ')} not judged by the abutment deck"
    end

    # Site
    if box.height != height || width % site != 0
      report('ABUT.site', cell, box,
             "boundary #{um(width)} by #{um(box.height)} um is not whole sites of #{um(site)} by #{um(height)} um")
    end

    activ = cell.region(ACTIV)
    gatpoly = cell.region(GATPOLY)
    cont = cell.region(CONT)
    metal1 = cell.region(METAL1)
    via1 = cell.region(VIA1)
    metal2 = cell.region(METAL2)
    nwell = cell.region(NWELL)
    psd = cell.region(PSD)

    rail_region = shared(metal1, @rails.map { |range| row_box(box, range) })
    tap_region = shared(activ, @taps.map { |range| row_box(box, range) })

    # Activ
    keep_out('ABUT.Act', cell, (activ - tap_region).merged, @keep[:act], 'Activ')

    # GatPoly
    keep_out('ABUT.Gat', cell, gatpoly, @keep[:gat], 'GatPoly')

    # Cont: a rail contact on the template's grid meets its flipped
    # neighbour's exactly, so only the side edges see it
    size, pitch, first = @rail_contact
    lines = [box.bottom, box.top]
    rail_contacts = RBA::Region.new
    cont.each do |polygon|
      shape = polygon.bbox
      next unless polygon.is_box? && shape.width == size && shape.height == size
      next unless lines.include?(shape.center.y) && shape.left >= box.left && shape.right <= box.right
      rail_contacts.insert(polygon) if (shape.left - box.left - first) % pitch == 0
    end
    keep_out('ABUT.Cnt', cell, cont, @keep[:cnt], 'Cont', %w[left right])
    keep_out('ABUT.Cnt', cell, cont - rail_contacts, @keep[:cnt], 'Cont', %w[bottom top])

    # Cont arrays
    spacing, rows = @cnt_b1
    cut_rows('ABUT.Cnt.b1', cell, (cont - rail_contacts).each.map(&:bbox), spacing, rows, @keep[:cnt_b1], 'contacts')

    # Metal1
    keep_out('ABUT.M1', cell, (metal1 - rail_region).merged, @keep[:m1], 'Metal1')

    # Metal1 wide lines
    wide_lines('ABUT.M1.e', cell, metal1, rail_region, *@m1_e, @keep[:m1_e], 'Metal1')

    # Metal1 bent lines
    bent_lines('ABUT.M1.i', cell, metal1, @keep[:m1_i], 'Metal1')

    # Via1
    keep_out('ABUT.V1', cell, via1, @keep[:v1], 'Via1')

    # Via1 arrays
    spacing, rows = @v1_b1
    cut_rows('ABUT.V1.b1', cell, via1.each.map(&:bbox), spacing, rows, @keep[:v1_b1], 'vias')

    # Metal2
    keep_out('ABUT.M2', cell, metal2, @keep[:m2], 'Metal2')

    # Metal2 wide lines
    wide_lines('ABUT.M2.e', cell, metal2, RBA::Region.new, *@m2_e, @keep[:m2_e], 'Metal2')

    # Metal2 bent lines
    bent_lines('ABUT.M2.i', cell, metal2, @keep[:m2_i], 'Metal2')

    # NWell
    overhang, range = @well
    template_well = RBA::Region.new(RBA::Box.new(box.left - overhang, box.bottom + range[0],
                                                 box.right + overhang, box.bottom + range[1]))
    template_edge('ABUT.NW', cell, nwell, template_well, @keep[:nw], 'NWell')

    # NWell islands may sit on another net
    keep_out('ABUT.NW.b1', cell, nwell.not_interacting(template_well), @keep[:nw_b1], 'NWell island')

    # pSD
    overhang, ranges = @implant
    template_psd = RBA::Region.new
    ranges.each do |range|
      template_psd.insert(RBA::Box.new(box.left - overhang, box.bottom + range[0], box.right + overhang, box.bottom + range[1]))
    end
    template_edge('ABUT.pSD', cell, psd, template_psd.merged, @keep[:psd], 'pSD')

    # NFET gates against the neighbour's pSD
    keep_out('ABUT.pSD.j', cell, ((gatpoly & activ) - psd).merged, @keep[:psd_j], 'NFET gate')
  end
end

# ----------------------------------------------------------------------
#  Run
# ----------------------------------------------------------------------

rules = Orthocheck::Rules.new($rules)
template = Orthocheck::Template.new($template)
results = Orthocheck::Results.new('abutment', $results, $rdb)

[
  ['ABUT.site',   'boundary is whole sites of the template'],
  ['ABUT.Act',    'Activ keeps half of Act_b from the boundary; full-width taps are shared'],
  ['ABUT.Gat',    'GatPoly keeps half of Gat_b'],
  ['ABUT.Cnt',    'Cont keeps half of Cnt_b; rail contacts on the template grid are shared'],
  ['ABUT.Cnt.b1', 'a row of Cnt_b1_nr + 1 contacts along an edge keeps more than half of Cnt_b1'],
  ['ABUT.M1',     'Metal1 keeps half of M1_b; full-width rails are shared'],
  ['ABUT.M1.e',   'Metal1 wider than M1_e_w along an edge for more than M1_e_cr keeps M1_e less half of M1_b'],
  ['ABUT.M1.i',   'a 45-degree Metal1 edge keeps M1_i less half of M1_b'],
  ['ABUT.V1',     'Via1 keeps half of V1_b'],
  ['ABUT.V1.b1',  'a row of V1_b1_nr + 1 vias along an edge keeps more than half of V1_b1'],
  ['ABUT.M2',     'Metal2 keeps half of Mn_b'],
  ['ABUT.M2.e',   'Metal2 wider than Mn_e_w along an edge for more than Mn_e_cr keeps Mn_e less half of Mn_b'],
  ['ABUT.M2.i',   'a 45-degree Metal2 edge keeps Mn_i less half of Mn_b'],
  ['ABUT.NW',     'NWell within half of NW_b equals the template'],
  ['ABUT.NW.b1',  'an NWell island keeps half of NW_b1'],
  ['ABUT.pSD',    'pSD within half of pSD_b equals the template'],
  ['ABUT.pSD.j',  'an NFET gate keeps pSD_j less half of pSD_b']
].each { |name, text| results.rule(name, text) }

deck = Abutment.new(rules, template, results)
Orthocheck.each_cell($list, results) { |cell| deck.check(cell) }
results.finish
