# Abutment deck

load File.join(File.dirname(File.expand_path(__FILE__)), "qa.rb")

deck = EgretQA::Deck.new("abutment", {
  "width" => "prBoundary width that is no whole number of sites, or no single prBoundary rectangle",
  "height" => "prBoundary not from y = 0 to the row height, or not starting at x = 0",
  "vss_rail" => "VSS rail band not wholly covered by Metal1",
  "vdd_rail" => "VDD rail band not wholly covered by Metal1",
  "nwell" => "NWell at or past a side edge that differs from the template NWell",
  "edge_clearance" => "shape within half its layer's spacing of the left or right edge",
  "unknown_layer" => "shape on a layer with no spacing rule in this deck",
})

# Edge clearance is half the spacing rule of each layer.
spacing_layers = [
  ["Activ", "Act_b"],
  ["GatPoly", "Gat_b"],
  ["Cont", "Cnt_b"],
  ["nSD", "pSD_b"],
  ["pSD", "pSD_b"],
  ["Metal1", "M1_b"],
  ["Metal1 pin", "M1_b"],
  ["Via1", "V1_b"],
  ["Metal2", "Mn_b"],
  ["Metal2 pin", "Mn_b"],
]
unjudged_layers = ["NWell", "prBoundary", "Metal1 text", "Metal2 text"]

# read the parameters and rules
site = deck.length("site", positive: true)
row_height = deck.length("row_height", positive: true)
rail_bands = { "vss_rail" => deck.span("vss_rail"), "vdd_rail" => deck.span("vdd_rail") }
spacing = deck.rules(*spacing_layers.map(&:last).uniq)
reference = EgretQA::Source.new(deck.text("reference"), deck.text("reference_cell"), "reference")
layout_source = deck.source
dbu = deck.dbu

# Reference lengths are converted through um, in case its database unit differs.
from_reference = lambda do |value|
  deck.to_dbu(value * reference.dbu, "reference length")
end

# measure the reference cell's boundary
reference_boundary = reference.region("prBoundary")
unless reference_boundary.count == 1 && reference_boundary[0].is_box?
  raise EgretQA::DeckError, "reference cell #{reference.cell.name} has no single prBoundary rectangle"
end
reference_box = reference_boundary.bbox

# Template NWell: y range of the reference NWell that crosses both side edges,
# and how far it reaches past each edge.
crossing = reference.region("NWell").each.select do |polygon|
  polygon.bbox.left < reference_box.left && polygon.bbox.right > reference_box.right
end
if crossing.empty?
  raise EgretQA::DeckError, "reference cell #{reference.cell.name} has no NWell across both side edges"
end
nwell_band = crossing.map(&:bbox).inject(:+)
nwell_bottom = from_reference.call(nwell_band.bottom - reference_box.bottom)
nwell_top = from_reference.call(nwell_band.top - reference_box.bottom)
nwell_left_overhang = from_reference.call(reference_box.left - nwell_band.left)
nwell_right_overhang = from_reference.call(nwell_band.right - reference_box.right)

# Implant bands: reference pSD and nSD shapes that reach a side edge, with
# their y range and their overhang past each edge.
implant_bands = { "pSD" => [], "nSD" => [] }
implant_bands.each_key do |layer|
  reference.region(layer).each do |polygon|
    box = polygon.bbox
    next unless box.left <= reference_box.left || box.right >= reference_box.right
    implant_bands[layer] << [
      from_reference.call(box.bottom - reference_box.bottom),
      from_reference.call(box.top - reference_box.bottom),
      from_reference.call([reference_box.left - box.left, 0].max),
      from_reference.call([box.right - reference_box.right, 0].max),
    ]
  end
end

puts "abutment: template from #{reference.cell.name}: NWell y #{deck.um(nwell_bottom)} to #{deck.um(nwell_top)}, " \
     "#{deck.um(nwell_left_overhang)} past the left edge and #{deck.um(nwell_right_overhang)} past the right"
implant_bands.each do |layer, bands|
  bands.each do |bottom, top, left, right|
    puts "abutment: template from #{reference.cell.name}: #{layer} band y #{deck.um(bottom)} to #{deck.um(top)}, " \
         "#{deck.um(left)} past the left edge and #{deck.um(right)} past the right"
  end
end

# check the boundary
boundary = layout_source.region("prBoundary")
cell_box = layout_source.cell.bbox
edges = nil
if boundary.count == 1 && boundary[0].is_box?
  edges = boundary.bbox
  if edges.width % site != 0
    deck.marker("width", edges, format("width %s is %.3f sites of %s", deck.um(edges.width), edges.width.to_f / site, deck.um(site)))
  end
  if edges.left != 0 || edges.bottom != 0 || edges.top != row_height
    deck.marker("height", edges, "boundary x from #{deck.um(edges.left)}, y #{deck.um(edges.bottom)} to #{deck.um(edges.top)}, " \
                                 "not x from 0.000, y 0.000 to #{deck.um(row_height)}")
  end
else
  if boundary.is_empty?
    deck.marker("width", cell_box, "no prBoundary")
  else
    edges = boundary.bbox
    deck.marker("width", edges, "prBoundary is #{boundary.count} merged shapes, not one rectangle")
  end
end

# The side edges come from the boundary. Without one, only the width marker
# above can be given.
if edges
  left = edges.left
  right = edges.right
  margin = 1000 + [spacing.values.max, nwell_left_overhang, nwell_right_overhang].max
  reach = cell_box + edges
  bottom_end = [reach.bottom, nwell_bottom].min - margin
  top_end = [reach.top, nwell_top].max + margin
  left_end = [reach.left, left - nwell_left_overhang].min - margin
  right_end = [reach.right, right + nwell_right_overhang].max + margin

  metal1 = layout_source.region("Metal1")
  rails = RBA::Region.new
  rail_bands.each_value { |low, high| rails.insert(RBA::Box.new(left, low, right, high)) }

  # check the rails
  rail_bands.each do |category, (low, high)|
    band = RBA::Region.new(RBA::Box.new(left, low, right, high))
    (band - metal1).each do |gap|
      box = gap.bbox
      deck.marker(category, gap, "rail band y #{deck.um(low)} to #{deck.um(high)} not covered by Metal1 " \
                                 "at x #{deck.um(box.left)} to #{deck.um(box.right)}, y #{deck.um(box.bottom)} to #{deck.um(box.top)}")
    end
  end

  # Compare the NWell with the template from the overhang's width inside each
  # edge outwards. NWell past the template's overhang would reach into the
  # neighbour, so it is compared as well.
  template = RBA::Region.new(RBA::Box.new(left - nwell_left_overhang, nwell_bottom, right + nwell_right_overhang, nwell_top))
  nwell = layout_source.region("NWell")
  strips = {
    "left" => RBA::Box.new(left_end, bottom_end, left + nwell_left_overhang, top_end),
    "right" => RBA::Box.new(right - nwell_right_overhang, bottom_end, right_end, top_end),
  }
  strips.each do |side, strip|
    strip_region = RBA::Region.new(strip)
    [["missing from", template - nwell], ["beyond", nwell - template]].each do |how, difference|
      (difference & strip_region).each do |piece|
        box = piece.bbox
        deck.marker("nwell", piece, "NWell #{how} template at #{side} edge, " \
                                    "x #{deck.um(box.left - left)} to #{deck.um(box.right - left)}, y #{deck.um(box.bottom)} to #{deck.um(box.top)}")
      end
    end
  end

  # exempt parts: rails and taps in the rail bands, implants in the template bands
  exempt = Hash.new { RBA::Region.new }
  exempt["Metal1"] = rails
  exempt["Metal1 pin"] = rails
  exempt["Activ"] = rails
  implant_bands.each do |layer, bands|
    region = RBA::Region.new
    bands.each { |bottom, top, over_left, over_right| region.insert(RBA::Box.new(left - over_left, bottom, right + over_right, top)) }
    exempt[layer] = region
  end

  # check the edge clearance of every judged layer
  spacing_layers.each do |layer, key|
    clearance = (spacing[key] + 1) / 2
    shapes = layout_source.region(layer) - exempt[layer]
    zones = {
      "left" => RBA::Box.new(left_end, bottom_end, left + clearance, top_end),
      "right" => RBA::Box.new(right - clearance, bottom_end, right_end, top_end),
    }
    zones.each do |side, zone|
      (shapes & RBA::Region.new(zone)).each do |piece|
        box = piece.bbox
        distance = side == "left" ? box.left - left : right - box.right
        where = distance >= 0 ? "#{deck.um(distance)} from" : "#{deck.um(-distance)} past"
        deck.marker("edge_clearance", piece, format("%s %s %s edge at y %s to %s, clearance %.3f", layer, where, side, deck.um(box.bottom), deck.um(box.top), spacing[key] * dbu / 2))
      end
    end
  end
end

# flag shapes on layers that this deck cannot judge
judged = (spacing_layers.map(&:first) + unjudged_layers).map { |name| EgretQA::LAYERS.fetch(name) }
layout_source.drawn_layers.each do |layer, datatype|
  next if judged.include?([layer, datatype])
  layout_source.region_of(layer, datatype).each do |piece|
    box = piece.bbox
    deck.marker("unknown_layer", piece, "shape on layer #{layer}/#{datatype} at y #{deck.um(box.bottom)} to #{deck.um(box.top)}, which has no spacing rule here")
  end
end

deck.save
