# ----------------------------------------------------------------------
#  tracks.rb               Metal2 tracks and Via1 from LEF and platform
# ----------------------------------------------------------------------

module Orthocheck
  # Values of a text file in um, as whole nm
  module Values
    def nm_of(text, what)
      unless text =~ /\A-?(\d+\.?\d*|\.\d+)\z/
        raise DeckError, "#{@path}: #{what} is #{text.inspect}, not a number"
      end
      scaled = text.to_f * 1000.0
      raise DeckError, "#{@path}: #{what} #{text} um is not a whole number of nm" if (scaled - scaled.round).abs > 1e-6
      scaled.round
    end

    def read_text(path, what)
      raise DeckError, "#{what}: no file given" if path.to_s.empty?
      raise DeckError, "#{path}: file missing" unless File.file?(path)
      text = File.read(path)
      raise DeckError, "#{path}: file is empty" if text.strip.empty?
      text
    end
  end

  # --------------------------------------------------------------------
  #  Technology LEF
  # --------------------------------------------------------------------

  # A vertical routing layer of the technology LEF
  Track = Struct.new(:layer, :pitch, :offset)

  class TechLef
    include Values

    def initialize(path)
      @path = path
      @text = read_text(path, 'technology LEF').gsub(/#.*$/, '')
      grid = statement(@text, 'MANUFACTURINGGRID', 'the file')
      @grid = nm_of(single(grid, 'MANUFACTURINGGRID'), 'MANUFACTURINGGRID')
      raise DeckError, "#{path}: MANUFACTURINGGRID is not positive" unless @grid > 0
    end

    attr_reader :path, :grid

    def vertical(layer)
      block = block(layer)
      direction = single(statement(block, 'DIRECTION', "LAYER #{layer}"), "#{layer} DIRECTION")
      unless direction == 'VERTICAL'
        raise DeckError, "#{@path}: #{layer} runs #{direction}; the deck reaches pins from vertical tracks"
      end
      pitch = nm_of(single(statement(block, 'PITCH', "LAYER #{layer}"), "#{layer} PITCH"), "#{layer} PITCH")
      offset = nm_of(single(statement(block, 'OFFSET', "LAYER #{layer}"), "#{layer} OFFSET"), "#{layer} OFFSET")
      raise DeckError, "#{@path}: #{layer} PITCH is not positive" unless pitch > 0
      Track.new(layer, pitch, offset)
    end

    # ENCLOSURE BELOW or ABOVE of a cut layer, as two nm values
    def enclosure(layer, side)
      found = statements(block(layer), 'ENCLOSURE').select { |words| words.first == side }
      raise DeckError, "#{@path}: LAYER #{layer} has no ENCLOSURE #{side}" if found.empty?
      raise DeckError, "#{@path}: LAYER #{layer} has #{found.size} ENCLOSURE #{side} statements" if found.size > 1
      words = found.first
      raise DeckError, "#{@path}: ENCLOSURE #{side} of #{layer} holds #{words.size - 1} values, not 2" unless words.size == 3
      words[1..2].map { |word| nm_of(word, "#{layer} ENCLOSURE #{side}") }
    end

    private

    def block(layer)
      match = @text.match(/^\s*LAYER\s+#{Regexp.escape(layer)}\s*$(.*?)^\s*END\s+#{Regexp.escape(layer)}\s*$/m)
      raise DeckError, "#{@path}: no LAYER #{layer}" if match.nil?
      match[1]
    end

    def statements(text, keyword)
      text.scan(/^\s*#{keyword}\s+([^;]*);/).map { |(words)| words.split }
    end

    def statement(text, keyword, where)
      found = statements(text, keyword)
      raise DeckError, "#{@path}: no #{keyword} in #{where}" if found.empty?
      raise DeckError, "#{@path}: #{found.size} #{keyword} statements in #{where}" if found.size > 1
      found.first
    end

    def single(words, what)
      raise DeckError, "#{@path}: #{what} holds #{words.size} values, not 1" unless words.size == 1
      words.first
    end
  end

  # --------------------------------------------------------------------
  #  Platform tracks of the flow
  # --------------------------------------------------------------------

  # The make_tracks line of one layer in an OpenROAD platform script
  class PlatformTracks
    include Values

    def initialize(path, layer)
      @path = path
      lines = read_text(path, 'platform tracks').lines.map(&:strip).select do |line|
        line.split[0] == 'make_tracks' && line.split[1] == layer
      end
      raise DeckError, "#{path}: no make_tracks line for #{layer}" if lines.empty?
      raise DeckError, "#{path}: #{lines.size} make_tracks lines for #{layer}" if lines.size > 1
      words = lines.first.split[2..]
      options = {}
      until words.empty?
        option, value = words.shift(2)
        raise DeckError, "#{path}: make_tracks #{layer}: #{option} has no value" if value.nil?
        options[option] = value
      end
      %w[-x_pitch -x_offset].each do |option|
        raise DeckError, "#{path}: make_tracks #{layer} has no #{option}" unless options.key?(option)
      end
      @track = Track.new(layer, nm_of(options['-x_pitch'], "#{layer} -x_pitch"), nm_of(options['-x_offset'], "#{layer} -x_offset"))
      raise DeckError, "#{path}: #{layer} -x_pitch is not positive" unless @track.pitch > 0
    end

    attr_reader :path, :track
  end
end
