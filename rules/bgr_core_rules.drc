# INPUT
raise "no layout given (-rd input=FILE.gds)" unless $input
raise "no report file given (-rd report=FILE)" unless $report
raise "no layout file #{$input}" unless File.file?($input)
if $top && !$top.empty?
  source($input, $top)
else
  source($input)
end
layout = source.layout
top = source.cell_obj
dbu = layout.dbu

flat
threads(1)

# KIT LAYERS
activ = input(1, 0)
nsd_block = input(7, 21)
psd = input(14, 0)
nwell = input(31, 0)
pwell_block = input(46, 21)
digisub = input(60, 0)
ind = input(27, 0)
metal1 = input(8, 0)
metal2 = input(10, 0)
metal3 = input(30, 0)
metal4 = input(50, 0)
metal5 = input(67, 0)
topmetal2 = input(134, 0)

shape_count = 0
layout.layer_indexes.each do |index|
  shapes = top.begin_shapes_rec(index)
  until shapes.at_end?
    shape_count += 1
    shapes.next
  end
end

# DERIVED LAYERS
# As in the kit's KLayout DRC deck: PWell is the layout's extent less NWell, PWell:block
# and the DigiSub boundary, N+Activ is Activ without pSD or nSD:block, and a substrate tie
# is P+Activ in PWell.
digisub_gap = digisub.not(digisub.sized(-1.nm))
pwell = extent.sized(0.0).not(pwell_block).not(nwell).not(digisub_gap)
nactiv = activ.not(psd.join(nsd_block))
nplus = nactiv.and(pwell).data.merged
ties = activ.and(psd).and(pwell).data.merged

lines = []
violations = []
um = lambda { |value| format("%.3f", value * dbu) }
where = lambda { |box| "#{um.call(box.left)} #{um.call(box.bottom)} #{um.call(box.right)} #{um.call(box.top)}" }

# LU.B (SG13G2 LAYOUT RULES, 7.2 LATCH-UP)
# Ties grown by a radius are the ties, a disk on every vertex and a band along every edge.
# The disk has 256 sides inscribed in the circle, so a distance is never read short
# (1.5 nm at 20 um); along an edge the band is exact.
directions = (0...256).map do |step|
  angle = 2 * Math::PI * step / 256
  [Math.cos(angle), Math.sin(angle)]
end
grown = lambda do |radius|
  disk = directions.map { |cosine, sine| [(radius * cosine).round, (radius * sine).round] }
  region = ties.dup
  ties.each do |polygon|
    polygon.each_edge do |edge|
      region.insert(RBA::Polygon.new(disk.map { |x, y| RBA::Point.new(edge.p1.x + x, edge.p1.y + y) }))
      length = Math.sqrt(edge.dx.to_f**2 + edge.dy.to_f**2)
      next if length == 0
      normal_x = (-edge.dy * radius / length).round
      normal_y = (edge.dx * radius / length).round
      band = [[edge.p1, 1], [edge.p2, 1], [edge.p2, -1], [edge.p1, -1]].map do |point, side|
        RBA::Point.new(point.x + side * normal_x, point.y + side * normal_y)
      end
      region.insert(RBA::Polygon.new(band))
    end
  end
  region
end
beyond = lambda { |radius| nplus - grown.call(radius) }

# exact distance from a point to the nearest tie edge
tie_edges = []
ties.each { |polygon| polygon.each_edge { |edge| tie_edges << [edge.p1.x, edge.p1.y, edge.dx, edge.dy] } }
edge_distance = lambda do |x, y|
  tie_edges.map do |x1, y1, dx, dy|
    square = dx * dx + dy * dy
    t = square == 0 ? 0.0 : [[((x - x1) * dx + (y - y1) * dy).to_f / square, 0.0].max, 1.0].min
    Math.sqrt((x - x1 - t * dx)**2 + (y - y1 - t * dy)**2)
  end.min
end

tie_limit = (20.0 / dbu).round
if nplus.is_empty?
  lines << "absent tie_distance_um LU.b no N+ area outside a well"
elsif ties.is_empty?
  lines << "absent tie_distance_um LU.b no substrate tie in the layout"
  nplus.each { |piece| violations << "violation LU.b #{where.call(piece.bbox)} N+ area with no substrate tie" }
else
  # The farthest N+ vertex bounds the distance from below, the centre of each N+ area plus
  # half its diagonal from above. The farthest point is most often a vertex, so the
  # bisection first tries a bracket just above it.
  farthest = 0.0
  bound = 0.0
  nplus.each do |polygon|
    polygon.each_point_hull { |point| farthest = [farthest, edge_distance.call(point.x, point.y)].max }
    box = polygon.bbox
    half_diagonal = Math.sqrt(box.width.to_f**2 + box.height.to_f**2) / 2
    bound = [bound, edge_distance.call(box.center.x, box.center.y) + half_diagonal].max
  end
  low = [farthest.floor - 1, 0].max
  high = (farthest * 1.0001).ceil + 1
  unless beyond.call(high).is_empty?
    low = high
    high = (bound * 1.0001).ceil + 1
    raise "LU.b: ties grown by #{high} dbu leave N+ uncovered" unless beyond.call(high).is_empty?
  end
  while high - low > 1
    middle = (low + high) / 2
    if beyond.call(middle).is_empty?
      high = middle
    else
      low = middle
    end
  end
  lines << "figure tie_distance_um LU.b max 20.000 #{um.call(high)}"
  if high > tie_limit
    beyond.call(tie_limit).merged.each do |piece|
      violations << "violation LU.b #{where.call(piece.bbox)} N+ area more than 20.000 um from a substrate tie"
    end
  end
end

# WIDE-LINE SPACING (M1.E, M1.F IN 5.16; MN.E, MN.F IN 5.17; TM2.BR IN 5.25)
# A wide line is what survives shrinking and regrowing by half the width, as in the kit's
# deck. The check runs transparent: with shielding on, the metal edge that coincides with
# the wide line's own edge hides the space between two wide lines.
WideClass = Struct.new(:name, :rule, :label, :layer, :width, :run, :space)
classes = [
  WideClass.new("m1_wide_space_um", "M1.e", "Metal1", metal1, 0.3, 1.0, 0.22),
  WideClass.new("m1_wide10_space_um", "M1.f", "Metal1", metal1, 10.0, 10.0, 0.6)
]
[[2, metal2], [3, metal3], [4, metal4], [5, metal5]].each do |number, layer|
  classes << WideClass.new("m#{number}_wide_space_um", "M#{number}.e", "Metal#{number}", layer, 0.39, 1.0, 0.24)
  classes << WideClass.new("m#{number}_wide10_space_um", "M#{number}.f", "Metal#{number}", layer, 10.0, 10.0, 0.6)
end
classes << WideClass.new("tm2_wide_space_um", "TM2.bR", "TopMetal2", topmetal2, 5.0, 50.0, 5.0)

classes.each do |wide_class|
  search = 5 * wide_class.space
  line = "#{wide_class.label} line wider than #{wide_class.width} um"
  source_layer = wide_class.rule == "TM2.bR" ? wide_class.layer.not(ind) : wide_class.layer
  wide = source_layer.sized((-wide_class.width / 2).um).sized((wide_class.width / 2).um)
  if wide.is_empty?
    lines << "absent #{wide_class.name} #{wide_class.rule} no #{line}"
    next
  end

  run = ((wide_class.run / dbu).round + 1) * dbu
  pairs = wide_class.layer.sep(wide, search.um, projection, transparent, projection_limits(run.um, nil)).data
  if pairs.is_empty?
    lines << "absent #{wide_class.name} #{wide_class.rule} no space under #{format('%.3f', search)} um over a run above #{wide_class.run} um beside a #{line}"
    next
  end

  found = []
  pairs.each { |pair| found << pair }
  closest = found.map(&:distance).min
  lines << "figure #{wide_class.name} #{wide_class.rule} min #{format('%.3f', wide_class.space)} #{um.call(closest)}"

  # one marker for each gap: the two directions of a gap between wide lines merge
  limit = (wide_class.space / dbu).round
  narrow = found.select { |pair| pair.distance < limit }
  markers = RBA::Region.new
  narrow.each { |pair| markers.insert(pair.polygon(0)) }
  markers.merged.each do |marker|
    outline = RBA::Region.new(marker)
    space = narrow.select { |pair| !RBA::Region.new(pair.polygon(0)).interacting(outline).is_empty? }.map(&:distance).min
    violations << "violation #{wide_class.rule} #{where.call(marker.bbox)} space #{um.call(space)} um beside a #{line}"
  end
end

# REPORT
# written whole, then renamed, so that a run cut short leaves no report
partial = "#{$report}.part"
File.open(partial, "w") do |file|
  file.puts "input #{File.expand_path($input)}"
  file.puts "top #{top.name}"
  file.puts "dbu #{dbu}"
  file.puts "shapes #{shape_count}"
  lines.each { |text| file.puts text }
  violations.each { |text| file.puts text }
  file.puts "violations #{violations.size}"
  file.puts "end"
end
File.rename(partial, $report)
