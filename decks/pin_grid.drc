# Pin grid deck

load File.join(File.dirname(File.expand_path(__FILE__)), "qa.rb")

deck = EgretQA::Deck.new("pin_grid", {
  "metal2_off_track" => "Metal2 pin whose centre line is off a Metal2 track",
  "metal1_no_access" => "Metal1 pin that holds no Via1 access point on a Metal2 track",
})

# read the parameters and rules
pitch = deck.length("metal2_pitch", positive: true)
track_offset = deck.length("metal2_offset")
rails = [deck.span("vss_rail"), deck.span("vdd_rail")]
rule = deck.rules("V1_a", "V1_c", "V1_c1")
layout_source = deck.source
dbu = deck.dbu

pin_name = lambda do |pin, labels|
  names = labels.select { |_, point| pin.inside?(point) }.map(&:first).uniq.sort
  names.empty? ? "?" : names.join(",")
end

# check Metal2 pin centre lines
metal2_labels = layout_source.labels("Metal2 text")
layout_source.region("Metal2 pin").each do |pin|
  box = pin.bbox
  centre = box.left + box.right
  distance = EgretQA.track_distance(centre, centre, pitch, track_offset, 2)
  next if distance == 0
  name = pin_name.call(pin, metal2_labels)
  deck.marker("metal2_off_track", pin, format("pin %s offset %.3f", name, distance * dbu / 2))
end

# check Metal1 pins for a Via1 access point on a track
metal1_labels = layout_source.labels("Metal1 text")
layout_source.region("Metal1 pin").each do |pin|
  box = pin.bbox
  next if rails.any? { |low, high| box.bottom >= low && box.top <= high }

  distance = EgretQA.access_offset(pin, rule["V1_a"], rule["V1_c"], rule["V1_c1"], pitch, track_offset)
  next if distance == 0

  name = pin_name.call(pin, metal1_labels)
  offset = distance.nil? ? "none" : format("%.3f", distance * dbu)
  deck.marker("metal1_no_access", pin, "pin #{name} offset #{offset}")
end

deck.save
