layers = [["Metal1", $metal1], ["Activ", $activ], ["NWell", $nwell], ["pSD", $psd]]
full_width = { "Metal1" => "rail", "Activ" => "tap strip" }
edges = ["left", "right"]

# SECTIONS
region_of = lambda do |layout, cell, spec|
  index = layout.find_layer(RBA::LayerInfo.from_string(spec))
  region = index ? RBA::Region.new(cell.begin_shapes_rec(index)) : RBA::Region.new
  region.merged
end

boundary_of = lambda do |layout, cell, file|
  region = region_of.call(layout, cell, $boundary)
  raise "#{file}: cell #{cell.name} has no prBoundary" if region.is_empty?
  pieces = region.each.to_a
  unless pieces.size == 1 && pieces[0].is_box?
    raise "#{file}: the prBoundary of cell #{cell.name} is no single rectangle"
  end
  region.bbox
end

# The y intervals, above the boundary's bottom, that each layer has in the first database unit
# inside the left and the right edge.
section_of = lambda do |layout, cell, boundary|
  section = {}
  layers.each do |name, spec|
    region = region_of.call(layout, cell, spec)
    reach = region.bbox + boundary
    section[name] = edges.map do |edge|
      x = edge == "left" ? boundary.left : boundary.right - 1
      cut = (region & RBA::Region.new(RBA::Box.new(x, reach.bottom, x + 1, reach.top))).merged
      cut.each.map { |piece| [piece.bbox.bottom - boundary.bottom, piece.bbox.top - boundary.bottom] }.sort
    end
  end
  section
end

# KIT ROW
# Every kit cell must share the reference cell's section at both edges, so that the reference
# gives the positions that all kit cells use. A kit cell without a prBoundary sits in no row.
kit = RBA::Layout.new
kit.read($kit)
reference = kit.cell($reference)
raise "#{$kit}: no cell #{$reference} to take the row from" unless reference
row = section_of.call(kit, reference, boundary_of.call(kit, reference, $kit))
full_width.each do |name, kind|
  edges.each_with_index do |edge, side|
    next if row[name][side].size == 2
    raise "#{$kit}: #{$reference} has #{row[name][side].size} #{name} pieces at its #{edge} edge, " \
          "and a row has one #{kind} at each rail"
  end
end
kit.each_cell do |cell|
  next if region_of.call(kit, cell, $boundary).is_empty?
  other = section_of.call(kit, cell, boundary_of.call(kit, cell, $kit))
  layers.each do |name, _|
    edges.each_with_index do |edge, side|
      next if other[name][side] == row[name][side]
      raise "#{$kit}: kit cell #{cell.name} has other #{name} at its #{edge} edge than #{$reference}, " \
            "so the kit gives no one row"
    end
  end
end

# CELL
layout = RBA::Layout.new
layout.read($gds)
cell = layout.cell($cell)
raise "#{$gds}: no cell #{$cell}" unless cell
raise "#{$gds}: database unit #{layout.dbu} um, and the kit's is #{kit.dbu} um" unless layout.dbu == kit.dbu
unit = layout.dbu
boundary = boundary_of.call(layout, cell, $gds)
section = section_of.call(layout, cell, boundary)

# REPORT
report = RBA::ReportDatabase.new("EH.ROW")
report.original_file = $gds
report.top_cell_name = $cell
report_cell = report.create_cell($cell)
category = report.create_category("EH.ROW")
category.description = "edges #{edges.size}, layers #{layers.size}"
subject_tag = report.user_tag_id("subject")
measured_tag = report.user_tag_id("measured")

microns = lambda do |value|
  text = format("%.3f", value * unit)
  text.end_with?("0") ? text[0..-2] : text
end
spans = lambda do |intervals|
  return "none" if intervals.empty?
  intervals.map { |bottom, top| "#{microns.call(bottom + boundary.bottom)} to #{microns.call(top + boundary.bottom)}" }
           .join(" and ")
end
strip = lambda do |intervals, x|
  region = RBA::Region.new
  intervals.each do |bottom, top|
    region.insert(RBA::Box.new(x, bottom + boundary.bottom, x + 1, top + boundary.bottom))
  end
  region
end
add = lambda do |subject, measured, markers|
  item = report.create_item(report_cell.rdb_id, category.rdb_id)
  value = RBA::RdbItemValue.new(subject)
  value.tag_id = subject_tag
  item.add_value(value)
  value = RBA::RdbItemValue.new(measured)
  value.tag_id = measured_tag
  item.add_value(value)
  markers.each { |marker| item.add_value(RBA::RdbItemValue.new(marker.to_dtype(unit))) }
end

# EDGES
layers.each do |name, _|
  edges.each_with_index do |edge, side|
    found = section[name][side]
    wanted = row[name][side]
    next if found == wanted
    x = edge == "left" ? boundary.left : boundary.right - 1
    differences = (strip.call(found, x) ^ strip.call(wanted, x)).merged
    add.call("#{name} at the #{edge} edge", "y #{spans.call(found)} um, kit #{spans.call(wanted)} um",
             differences.each.map { |piece| piece.bbox })
  end
end

# RAILS AND TAPS ACROSS THE CELL
full_width.each do |name, kind|
  region = region_of.call(layout, cell, layers.assoc(name)[1])
  row[name][0].each do |bottom, top|
    span = RBA::Box.new(boundary.left, bottom + boundary.bottom, boundary.right, top + boundary.bottom)
    gaps = (RBA::Region.new(span) - region).merged
    next if gaps.is_empty?
    shadow = RBA::Region.new
    gaps.each { |gap| shadow.insert(RBA::Box.new(gap.bbox.left, 0, gap.bbox.right, 1)) }
    length = boundary.width - shadow.merged.each.sum { |piece| piece.bbox.width }
    add.call("#{name} #{kind} at y #{spans.call([[bottom, top]])} um",
             "full height over #{microns.call(length)} um < #{microns.call(boundary.width)} um",
             gaps.each.map { |gap| gap.bbox })
  end
end

report.save($report)
