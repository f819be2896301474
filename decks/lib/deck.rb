# ----------------------------------------------------------------------
#  deck.rb                 Shared input and results of the decks
# ----------------------------------------------------------------------

require 'json'

module Orthocheck
  BOUNDARY = [189, 4]

  class DeckError < RuntimeError
  end

  # --------------------------------------------------------------------
  #  Rule values and template, by key
  # --------------------------------------------------------------------

  class Table
    def initialize(path, what)
      raise DeckError, "#{what}: no file given" if path.to_s.empty?
      raise DeckError, "#{path}: file missing" unless File.file?(path)
      begin
        data = JSON.parse(File.read(path))
      rescue JSON::ParserError => error
        raise DeckError, "#{path}: not valid JSON (#{error.message.lines.first.to_s.strip})"
      end
      raise DeckError, "#{path}: not a JSON object" unless data.is_a?(Hash)
      @path = path
      @data = data
    end

    attr_reader :path

    def fetch(key)
      raise DeckError, "key #{key} not in #{@path}" unless @data.key?(key)
      @data[key]
    end
  end

  # The kit's rule file gives um; the decks work in integer nm.
  class Rules < Table
    def initialize(path)
      super(path, 'rules')
      @data = fetch('drc_rules')
      raise DeckError, "#{path}: drc_rules is not an object" unless @data.is_a?(Hash)
    end

    def nm(key)
      whole(key, 1000.0, 'um', 'nm')
    end

    def count(key)
      value = fetch(key)
      raise DeckError, "key #{key} in #{@path} is not a whole count (#{value.inspect})" unless value.is_a?(Integer)
      value
    end

    # An area in um2, as whole nm2
    def nm2(key)
      whole(key, 1_000_000.0, 'um2', 'nm2')
    end

    # Half a spacing, rounded up to whole nm
    def half(key)
      (nm(key) + 1) / 2
    end

    private

    def whole(key, scale, unit, target)
      value = fetch(key)
      raise DeckError, "key #{key} in #{@path} is not a number (#{value.inspect})" unless value.is_a?(Numeric)
      scaled = value * scale
      if (scaled - scaled.round).abs > 1e-3
        raise DeckError, "key #{key} in #{@path} (#{value} #{unit}) is not a whole number of #{target}"
      end
      scaled.round
    end
  end

  class Template < Table
    def initialize(path)
      super(path, 'template')
    end

    def nm(key)
      value = fetch(key)
      raise DeckError, "key #{key} in #{@path} is not an integer (#{value.inspect})" unless value.is_a?(Integer)
      value
    end

    def band(key)
      band_of(key, fetch(key))
    end

    def bands(key)
      value = fetch(key)
      raise DeckError, "key #{key} in #{@path} is not a list of y ranges" unless value.is_a?(Array) && !value.empty?
      value.map { |item| band_of(key, item) }
    end

    private

    def band_of(key, value)
      unless value.is_a?(Array) && value.size == 2 && value.all? { |item| item.is_a?(Integer) } && value[0] < value[1]
        raise DeckError, "key #{key} in #{@path} holds #{value.inspect}, not a y range"
      end
      value
    end
  end

  # --------------------------------------------------------------------
  #  Cells with a boundary
  # --------------------------------------------------------------------

  class Cell
    def initialize(layout, cell, file, box)
      @layout = layout
      @cell = cell
      @file = file
      @box = box
    end

    attr_reader :file, :box

    def name
      @cell.name
    end

    # Shapes of the cell and everything below it, merged
    def region(layer)
      index = @layout.find_layer(layer[0], layer[1])
      return RBA::Region.new if index.nil?
      RBA::Region.new(@cell.begin_shapes_rec(index)).merged
    end

    # Labels on a text layer as [string, point] pairs
    def texts(layer)
      index = @layout.find_layer(layer[0], layer[1])
      return [] if index.nil?
      RBA::Texts.new(@cell.begin_shapes_rec(index)).each.map { |text| [text.string, text.trans.disp] }
    end

    # Every layer with a shape in the cell or below it
    def layers
      @layout.layer_indexes.select { |index| !@cell.bbox_per_layer(index).empty? }.map do |index|
        info = @layout.get_info(index)
        [info.layer, info.datatype]
      end
    end
  end

  # Reads the files named one per line in the list file, and yields every
  # cell that holds its own prBoundary.
  def self.each_cell(list, results)
    raise DeckError, 'no file list given' if list.to_s.empty?
    raise DeckError, "#{list}: file missing" unless File.file?(list)
    files = File.readlines(list).map(&:strip).reject(&:empty?)
    raise DeckError, "#{list}: no GDS file named" if files.empty?

    seen = {}
    files.each do |file|
      raise DeckError, "#{file}: file missing" unless File.file?(file)
      raise DeckError, "#{file}: file is empty" if File.zero?(file)
      layout = RBA::Layout.new
      begin
        layout.read(file)
      rescue StandardError => error
        raise DeckError, "#{file}: cannot read (#{error.message.sub(/ in Layout::read$/, '')})"
      end
      raise DeckError, "#{file}: database unit #{layout.dbu} um, expected 0.001" if (layout.dbu - 0.001).abs > 1e-9
      boundary = layout.find_layer(*BOUNDARY)

      judged = []
      layout.each_cell do |cell|
        shapes = boundary.nil? ? nil : cell.shapes(boundary)
        if shapes.nil? || shapes.is_empty?
          results.skip(cell.name, file)
          next
        end
        region = RBA::Region.new(shapes).merged
        unless region.count == 1 && region.is_box?
          raise DeckError, "#{file}: cell #{cell.name}: prBoundary is not one box (#{region})"
        end
        if seen.key?(cell.name)
          raise DeckError, "cell #{cell.name} is in both #{seen[cell.name]} and #{file}"
        end
        seen[cell.name] = file
        judged << Cell.new(layout, cell, file, region.bbox)
      end
      raise DeckError, "#{file}: no cell has a prBoundary (189/4)" if judged.empty?

      results.file(file, judged.size)
      judged.sort_by(&:name).each do |cell|
        results.cell(cell.name, file)
        yield cell
      end
    end
  end

  # --------------------------------------------------------------------
  #  Results for bin/orthocheck, and the marker database
  # --------------------------------------------------------------------

  class Results
    def initialize(deck, path, rdb_path, script = "decks/#{deck}.drc")
      raise DeckError, 'no results file given' if path.to_s.empty?
      @path = path
      @rdb_path = rdb_path
      @lines = []
      @findings = 0
      @cells = 0
      @rdb = RBA::ReportDatabase.new(deck)
      @rdb.description = "orthocheck #{deck} deck"
      @rdb.generator = script
      @categories = {}
      @rdb_cells = {}
    end

    def rule(name, text)
      @lines << ['rule', name, text].join("\t")
      @categories[name] = @rdb.create_category(name)
      @categories[name].description = text
    end

    def file(path, count)
      @lines << ['file', path, count].join("\t")
    end

    # A track grid the deck used: its file, pitch, offset and placements
    def grid(name, path, pitch, offset, placements)
      @lines << ['grid', name, path, pitch, offset, placements].join("\t")
    end

    # A figure of one pin: legal via positions, those of them without a
    # Metal1 patch, and platform placements reached
    def pin(cell, name, positions, plain, reached)
      @lines << ['pin', cell, name, positions, plain, reached].join("\t")
    end

    # A storage node that the LVS-extras deck found
    def node(cell, name)
      @lines << ['node', cell, name].join("\t")
    end

    def skip(name, path)
      @lines << ['skip', name, path].join("\t")
    end

    def cell(name, path)
      @cells += 1
      @lines << ['cell', name, path].join("\t")
    end

    def finding(rule, cell, box, message)
      category = @categories[rule]
      raise DeckError, "finding of an unlisted rule #{rule}" if category.nil?
      @findings += 1
      @lines << ['finding', rule, cell, box.left, box.bottom, box.right, box.top, message].join("\t")
      rdb_cell = (@rdb_cells[cell] ||= @rdb.create_cell(cell))
      item = @rdb.create_item(rdb_cell.rdb_id, category.rdb_id)
      item.add_value(RBA::DBox.new(box.left / 1000.0, box.bottom / 1000.0, box.right / 1000.0, box.top / 1000.0))
      item.add_value(message)
    end

    # Written last, so that a run that broke off has no end line
    def finish
      @lines << ['end', @cells, @findings].join("\t")
      @rdb.save(@rdb_path) unless @rdb_path.to_s.empty?
      File.write(@path, @lines.join("\n") + "\n")
    end
  end

  def self.um(value)
    format('%.3f', value / 1000.0)
  end
end
