# XOR of library cells against every cell of a kit library (run by ucharge/signoff/xor.py).
#
#   klayout -b -r xor.rb -rd kit=KIT.gds -rd list=CELLS.txt -rd layers=65/20,66/20,68/20 \
#           -rd reported=67/20 -rd report=OUT.txt
#
# CELLS.txt holds one library GDS per line; each must have exactly one top cell.
# `layers` decide: a cell's box is the bounding box of their union (flattened); a kit cell
# is placed on the library cell in each orientation (R0, MX, MY, R180) with the lower-left
# corners of the two boxes aligned, and it is equal when the XOR of every one of these
# layers is empty. Distance = XOR area / union area over these layers (0 = equal).
# `reported` layers are XORed at the same placement and their area is reported; they
# neither move the box nor enter the verdict.
# Report lines are tab-separated key=value fields; the last line is "done".

ORIENTS = [["R0", RBA::Trans::R0], ["MX", RBA::Trans::M0],
           ["MY", RBA::Trans::M90], ["R180", RBA::Trans::R180]]

def specs_of(text)
  text.to_s.split(",").map { |s| s.split("/").map(&:to_i) }
end

def layer_regions(layout, cell, specs, mag)
  specs.map do |l, d|
    li = layout.find_layer(RBA::LayerInfo.new(l, d))
    r = li.nil? ? RBA::Region.new : RBA::Region.new(cell.begin_shapes_rec(li))
    r = r.transformed(RBA::ICplxTrans.new(mag)) if mag != 1.0
    r.merged
  end
end

def union_box(regions)
  regions.inject(RBA::Box.new) { |b, r| b + r.bbox }
end

def xor_area(regions, others, t)
  regions.each_with_index.sum { |a, i| (a ^ others[i].transformed(t)).area }
end

# The closest orientation of a kit cell: [orientation, distance, xor area, transformation,
# equal]. Areas come from one AND per layer (xor = a + b - 2 and, union = a + b - and); an
# orientation whose XOR area is zero is confirmed by the XOR itself.
def compare(lib, lib_areas, lbox, kit, kit_areas, kbox)
  best = nil
  same = lbox.width == kbox.width && lbox.height == kbox.height
  ORIENTS.each do |name, rot|
    obox = kbox.transformed(rot)
    t = RBA::Trans.new(lbox.p1 - obox.p1) * RBA::Trans.new(rot)
    xor = 0
    union = 0
    lib.each_with_index do |a, i|
      both = (a & kit[i].transformed(t)).area
      xor += lib_areas[i] + kit_areas[i] - both * 2
      union += lib_areas[i] + kit_areas[i] - both
    end
    dist = union > 0 ? xor.to_f / union : 0.0
    best = [name, dist, xor, t] if best.nil? || dist < best[1]
    if xor == 0 && same && xor_area(lib, kit, t) == 0
      return [name, 0.0, 0, t, true]
    end
  end
  best + [false]
end

specs = specs_of($layers)
also = specs_of($reported)
kit_ly = RBA::Layout.new
kit_ly.read($kit)
dbu = kit_ly.dbu
kit_cells = []
kit_ly.each_cell do |c|
  regs = layer_regions(kit_ly, c, specs, 1.0)
  kit_cells << [c.name, regs, regs.map(&:area), union_box(regs), layer_regions(kit_ly, c, also, 1.0)]
end

out = File.open($report, "w")
out.puts "# kit=#{$kit} kit_cells=#{kit_cells.size} layers=#{$layers} reported=#{$reported} " \
         "orientations=R0,MX,MY,R180"
count = 0
File.readlines($list).map(&:strip).reject(&:empty?).each do |path|
  ly = RBA::Layout.new
  begin
    ly.read(path)
  rescue => e
    out.puts "error\tgds=#{path}\treason=cannot read: #{e.message.lines.first.to_s.strip.tr("\t", " ")}"
    next
  end
  tops = []
  ly.each_top_cell { |ci| tops << ly.cell(ci) }
  if tops.size != 1
    out.puts "error\tgds=#{path}\treason=#{tops.size} top cells"
    next
  end
  top = tops[0]
  regs = layer_regions(ly, top, specs, ly.dbu / dbu)
  regs_also = layer_regions(ly, top, also, ly.dbu / dbu)
  areas = regs.map(&:area)
  lbox = union_box(regs)
  same_box = 0
  best = nil
  equal = []
  kit_cells.each do |name, kregs, kareas, kbox, kregs_also|
    same = !lbox.empty? && !kbox.empty? && lbox.width == kbox.width && lbox.height == kbox.height
    same_box += 1 if same
    orient, dist, xor, t, eq = compare(regs, areas, lbox, kregs, kareas, kbox)
    equal << "#{name}@#{orient}" if eq
    if best.nil? || dist < best[2]
      best = [name, orient, dist, xor, xor_area(regs_also, kregs_also, t)]
    end
  end
  fields = ["cell", "name=#{top.name}", "gds=#{path}",
            "box_um=%.3fx%.3f" % [lbox.width * dbu, lbox.height * dbu], "same_box=#{same_box}",
            "closest=#{best[0]}", "orient=#{best[1]}", "distance=%.6f" % best[2],
            "xor_um2=%.6f" % (best[3] * dbu * dbu), "reported_xor_um2=%.6f" % (best[4] * dbu * dbu),
            "equal=#{equal.empty? ? '-' : equal.join(',')}"]
  out.puts fields.join("\t")
  count += 1
end
out.puts "done\tcells=#{count}"
out.close
