source($gds, $cell)
unit = dbu
limit = ($gat_c.to_f / unit).round
raise "gat_c #{$gat_c.inspect} is no positive length in um" unless limit > 0

# INPUTS
poly = input($gatpoly).data.merged
activ = input($activ).data.merged
contacts = input($cont).data.merged
gates = (poly & activ).merged
frame = (poly.bbox + activ.bbox).enlarged(1, 1)

# REPORT
report = RBA::ReportDatabase.new("EH.GATE")
report.original_file = $gds
report.top_cell_name = $cell
report_cell = report.create_cell($cell)
category = report.create_category("EH.GATE")
category.description = "gates #{gates.count}"
subject_tag = report.user_tag_id("subject")
measured_tag = report.user_tag_id("measured")
findings = []

microns = lambda do |value|
  text = format("%.3f", value * unit)
  text.end_with?("0") ? text[0..-2] : text
end
point = lambda { |at| "(#{microns.call(at.x)}, #{microns.call(at.y)})" }
covered = lambda { |region, box| (RBA::Region.new(box) - region).is_empty? }

# GATES
# A gate that is no straight vertical crossing keeps its whole poly piece out of the bend search,
# so that one fault gives one finding.
stripes = RBA::Region.new
gates.each do |gate|
  piece = poly.interacting(RBA::Region.new(gate))
  box = gate.bbox
  at = point.call(box.center)
  unless gate.is_box?
    findings << [box.center, "gate at #{at}", "bent (#{gate.num_points} corners), straight only", [gate]]
    stripes += piece
    next
  end
  crossing = covered.call(poly, RBA::Box.new(box.left, box.bottom - 1, box.right, box.bottom)) &&
             covered.call(poly, RBA::Box.new(box.left, box.top, box.right, box.top + 1)) &&
             covered.call(activ, RBA::Box.new(box.left - 1, box.bottom, box.left, box.top)) &&
             covered.call(activ, RBA::Box.new(box.right, box.bottom, box.right + 1, box.top))
  if crossing
    stripes += piece & RBA::Region.new(RBA::Box.new(box.left, frame.bottom, box.right, frame.top))
    next
  end
  sideways = covered.call(poly, RBA::Box.new(box.left - 1, box.bottom, box.left, box.top)) &&
             covered.call(poly, RBA::Box.new(box.right, box.bottom, box.right + 1, box.top)) &&
             covered.call(activ, RBA::Box.new(box.left, box.bottom - 1, box.right, box.bottom)) &&
             covered.call(activ, RBA::Box.new(box.left, box.top, box.right, box.top + 1))
  measured = sideways ? "horizontal, vertical only" : "poly and active do not cross, straight only"
  findings << [box.center, "gate at #{at}", measured, [gate]]
  stripes += piece
end
stripes.merge

# POLY OFF THE STRIPES
off = (poly - stripes).merged
pieces = off.each.to_a

# CONTACT PADS
# A pad is two boxes of one height on either side of one stripe, with a contact between them.
pads = []
pieces.each do |left|
  pieces.each do |right|
    next unless left.is_box? && right.is_box?
    a = left.bbox
    b = right.bbox
    next unless a.bottom == b.bottom && a.top == b.top && b.left > a.right
    next unless covered.call(stripes, RBA::Box.new(a.right, a.bottom, b.left, a.top))
    next unless stripes.overlapping(RBA::Region.new(RBA::Box.new(a.left - 1, a.bottom, a.left, a.top))).is_empty?
    next unless stripes.overlapping(RBA::Region.new(RBA::Box.new(b.right, b.bottom, b.right + 1, b.top))).is_empty?
    next if contacts.overlapping(RBA::Region.new(RBA::Box.new(a.left, a.bottom, b.right, a.top))).is_empty?
    pads << left << right
  end
end

# BENDS
pieces.each do |piece|
  next if pads.include?(piece)
  box = piece.bbox
  attached = !stripes.interacting(RBA::Region.new(piece)).is_empty?
  if attached
    name = box.height > box.width ? "poly jog" : "horizontal poly"
  elsif !piece.is_box?
    name = "poly bend"
  elsif box.width >= box.height
    name = "horizontal poly"
  else
    # A free vertical run goes the way of the gates, so it is no bend.
    next
  end
  region = RBA::Region.new(piece)
  if !region.interacting(activ).is_empty?
    nearest = nil
    distance = 0
    at = box.center
  else
    pairs = region.separation_check(activ, limit, false, RBA::Region::Euclidian)
    next if pairs.is_empty?
    nearest = pairs.each.min_by { |pair| [pair.distance, pair.first.p1.y, pair.first.p1.x] }
    distance = nearest.distance
    at = RBA::Point.new((nearest.first.p1.x + nearest.first.p2.x) / 2, (nearest.first.p1.y + nearest.first.p2.y) / 2)
  end
  markers = [piece]
  markers << nearest if nearest
  findings << [at, "#{name} at #{point.call(at)}", "#{microns.call(distance)} um < #{microns.call(limit)} um", markers]
end

# WRITE
findings.sort_by { |at, _, _, _| [at.y, at.x] }.each do |_, subject, measured, markers|
  item = report.create_item(report_cell.rdb_id, category.rdb_id)
  value = RBA::RdbItemValue.new(subject)
  value.tag_id = subject_tag
  item.add_value(value)
  value = RBA::RdbItemValue.new(measured)
  value.tag_id = measured_tag
  item.add_value(value)
  markers.each { |marker| item.add_value(RBA::RdbItemValue.new(marker.to_dtype(unit))) }
end
report.save($report)
