# egret QA deck support

require "fileutils"
require "json"

module EgretQA

  # kit layers as GDS layer and datatype
  LAYERS = {
    "Activ" => [1, 0],
    "GatPoly" => [5, 0],
    "Cont" => [6, 0],
    "nSD" => [7, 0],
    "Metal1" => [8, 0],
    "Metal1 pin" => [8, 2],
    "Metal1 text" => [8, 25],
    "pSD" => [14, 0],
    "Via1" => [19, 0],
    "Metal2" => [10, 0],
    "Metal2 pin" => [10, 2],
    "Metal2 text" => [10, 25],
    "NWell" => [31, 0],
    "prBoundary" => [189, 4],
  }

  NUMBER = /\A[+-]?(\d+(\.\d*)?|\.\d+)\z/

  class DeckError < RuntimeError
  end

  # Distance from the interval [low, high] to the nearest track at
  # offset + pitch * k. Ends and result are in 1/scale database units.
  def self.track_distance(low, high, pitch, offset, scale)
    step = pitch * scale
    base = offset * scale
    track = base + -((base - low).div(step)) * step
    return 0 if track <= high
    [track - high, low - (track - step)].min
  end

  # Least x distance from a track to a legal Via1 centre in the pin, in
  # database units, or nil where no Via1 fits. The via is 'size' square with
  # 'side' enclosure on two opposite sides and 'cap' on the other two.
  #
  # Centres are searched at four times the database resolution and with the
  # enclosure one unit short, so that a pin that holds the via exactly still
  # leaves a region of legal centres instead of a zero-width one. Every legal
  # centre lies one unit inside the edges of that region.
  def self.access_offset(pin, size, side, cap, pitch, offset)
    scale = 4
    along = 2 * size + 4 * cap - 1
    across = 2 * size + 4 * side - 1
    scaled = RBA::Region.new(pin.transformed(RBA::ICplxTrans.new(scale.to_f)))
    centres = scaled.sized(-across, -along, 2) + scaled.sized(-along, -across, 2)
    distances = centres.each.map do |piece|
      track_distance(piece.bbox.left + 1, piece.bbox.right - 1, pitch, offset, scale)
    end
    distances.empty? ? nil : distances.min / scale.to_f
  end

  # A layout opened from a GDS file, with one cell picked out
  class Source
    attr_reader :path, :layout, :cell, :dbu

    def initialize(path, cell_name, what)
      File.file?(path) or raise DeckError, "#{what} GDS not found: #{path}"
      @path = path
      @layout = RBA::Layout.new
      begin
        @layout.read(path)
      rescue => error
        raise DeckError, "#{what} GDS #{path} cannot be read: #{error.message}"
      end
      @cell = @layout.cell(cell_name)
      @cell or raise DeckError, "#{what} GDS #{path} has no cell #{cell_name}"
      @dbu = @layout.dbu
    end

    # Flattened and merged shapes of one layer; text objects are left out.
    def region(name)
      layer, datatype = LAYERS.fetch(name)
      region_of(layer, datatype)
    end

    def region_of(layer, datatype)
      index = @layout.find_layer(layer, datatype)
      region = RBA::Region.new
      region.insert(@cell.begin_shapes_rec(index)) unless index.nil?
      region.merged
    end

    # Labels of one text layer as [string, point]
    def labels(name)
      layer, datatype = LAYERS.fetch(name)
      index = @layout.find_layer(layer, datatype)
      return [] if index.nil?
      found = []
      iterator = @cell.begin_shapes_rec(index)
      until iterator.at_end?
        shape = iterator.shape
        if shape.is_text?
          text = shape.text.transformed(iterator.trans)
          found << [text.string, text.trans.disp.to_p]
        end
        iterator.next
      end
      found
    end

    # Layers holding at least one shape other than a text, as [layer, datatype]
    def drawn_layers
      @layout.layer_indexes.map do |index|
        info = @layout.get_info(index)
        region = RBA::Region.new(@cell.begin_shapes_rec(index))
        region.is_empty? ? nil : [info.layer, info.datatype]
      end.compact.sort
    end
  end

  # Parameters, inputs and the report of one deck run
  class Deck
    attr_reader :rule, :source, :dbu

    def initialize(rule, categories)
      @rule = rule
      @report_path = text("report")
      File.delete(@report_path) if File.exist?(@report_path)
      @cell_name = text("cell")
      @source = Source.new(text("input"), @cell_name, "input")
      @dbu = @source.dbu

      # create every category up front, so an empty one is still listed
      @report = RBA::ReportDatabase.new("egret #{rule}")
      @report.generator = "decks/#{rule}.drc"
      @report.original_file = @source.path
      @report.top_cell_name = @cell_name
      @report_cell = @report.create_cell(@cell_name)
      @categories = {}
      @counts = {}
      categories.each do |name, description|
        category = @report.create_category(name)
        category.description = description
        @categories[name] = category
        @counts[name] = 0
      end
      puts "#{rule}: #{@cell_name} in #{@source.path}"
    end

    def text(name)
      value = eval("$#{name}")
      raise DeckError, "parameter #{name} is missing (-rd #{name}=...)" if value.nil?
      value = value.to_s.strip
      raise DeckError, "parameter #{name} is empty" if value.empty?
      value
    end

    def number(name, value)
      value =~ NUMBER or raise DeckError, "parameter #{name} is not a number: '#{value}'"
      value.to_f
    end

    # A length in um, returned in database units
    def length(name, positive: false)
      value = number(name, text(name))
      raise DeckError, "parameter #{name} must be positive: #{value}" if positive && value <= 0
      to_dbu(value, "parameter #{name}")
    end

    # Two lengths "low,high" in um, returned in database units
    def span(name)
      parts = text(name).split(",", -1).map(&:strip)
      parts.size == 2 or raise DeckError, "parameter #{name} needs two values low,high: '#{text(name)}'"
      low, high = parts.map { |part| to_dbu(number(name, part), "parameter #{name}") }
      low < high or raise DeckError, "parameter #{name} must rise from low to high: '#{text(name)}'"
      [low, high]
    end

    def to_dbu(value, what)
      units = value / @dbu
      (units - units.round).abs < 1e-6 or raise DeckError, "#{what} is off the #{@dbu} um grid: #{value}"
      units.round
    end

    # Rule values from the kit's JSON table, in database units
    def rules(*keys)
      path = text("rules")
      File.file?(path) or raise DeckError, "rule table not found: #{path}"
      begin
        table = JSON.parse(File.read(path))
      rescue JSON::ParserError => error
        raise DeckError, "rule table #{path} is not valid JSON: #{error.message.lines.first.strip}"
      end
      table = table["drc_rules"] if table.is_a?(Hash)
      table.is_a?(Hash) or raise DeckError, "rule table #{path} holds no drc_rules object"
      keys.map do |key|
        table.key?(key) or raise DeckError, "rule table #{path} has no rule #{key}"
        value = table[key]
        value.is_a?(Numeric) && value >= 0 or raise DeckError, "rule #{key} in #{path} is not a length: #{value.inspect}"
        [key, to_dbu(value.to_f, "rule #{key}")]
      end.to_h
    end

    def um(units)
      format("%.3f", units * @dbu)
    end

    # Record one marker with one shape and one text.
    def marker(category, shape, message)
      item = @report.create_item(@report_cell.rdb_id, @categories.fetch(category).rdb_id)
      item.add_value(shape.to_dtype(@dbu))
      item.add_value(message)
      @counts[category] += 1
      puts "#{@rule}: #{@cell_name}: #{category}: #{message}"
    end

    def save
      FileUtils.mkdir_p(File.dirname(@report_path))
      @report.save(@report_path)
      summary = @counts.map { |name, count| "#{name} #{count}" }.join(", ")
      puts "#{@rule}: #{@cell_name}: #{summary}"
      puts "#{@rule}: wrote #{@report_path}"
    end
  end
end
