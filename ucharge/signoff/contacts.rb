# Contacts and vias per terminal of cell GDS files (run by ucharge/signoff/contacts.py).
#
#   klayout -b -r contacts.rb -rd list=JOBS.txt -rd rules=RULES.txt \
#           -rd layers=diff=65/20,...,li1.label=67/5,...
#
# JOBS.txt: one "CELL.gds<TAB>REPORT.txt" a line; each GDS must have one top cell.
# RULES.txt: one "name<TAB>value_nm" a line (the relaxed column of the rule table).
#
# A terminal is a connected piece of conductor that holds at least one cut:
#   diff  licon1 on diffusion between gates (diff not poly)
#   tap   licon1 on a tap shape
#   poly  licon1 on poly outside diffusion
#   mcon  mcon on the overlap of li1 and met1
#   via   via on the overlap of met1 and met2
# Its room is the number of cuts that fit where a cut centre is legal:
#   - inside the terminal's own layers by their enclosures: all round (e) and, on two
#     opposite sides, the one-direction value (e1);
#   - licon1 terminals also clear of their keep-outs: gates (licon.11), n and p diffusion
#     (poly contacts: licon.14, licon.9) and li1 of every other net (li.3: a cut needs li1
#     over it, so it cannot land where that li1 would come within li_space of another's).
# A licon1 terminal's own li1 may grow over its room; a via terminal's two layers are
# taken as drawn. Lengths are in nm, so the GDS unit must be 1 nm.
# The legal region is drawn 1 nm generous on every side (so an exact fit stays a region)
# and measured 2 nm smaller. Room: two wherever two legal centres lie a pitch apart
# (size + space) in x or y; more counted on one grid in one rectangle of the region cut
# into slabs at its vertices, along x or along y.
#
# Report lines are tab-separated key=value fields: one "terminal" line per terminal
# (kind, cut layer, net, box, cuts, room), the last line "done".

def rule(name)
  v = $rule_values[name]
  raise "rule #{name} missing from #{$rules}" if v.nil?
  v
end

def specs(text)
  text.to_s.split(",").map { |s| n, ld = s.split("="); [n, ld.split("/").map(&:to_i)] }.to_h
end

# Cut centres inside `region` with enclosure e all round and e1 on two opposite sides.
def inside(region, e, e1, h)
  a = region.sized(-(e1 + h - 1), -(e + h - 1), 2)     # mode 2 given: two numbers alone are (d, mode)
  b = region.sized(-(e + h - 1), -(e1 + h - 1), 2)
  (a + b).merged
end

def grown(region, d)
  region.sized(d - 1, d - 1, 2)
end

# The rectangles of a manhattan region cut at every vertex along x (vertical slabs) or y.
def slabs(region, axis)
  coords = []
  region.each do |p|
    p.each_point_hull { |pt| coords << pt.send(axis) }
    p.holes.times { |k| p.each_point_hole(k) { |pt| coords << pt.send(axis) } }
  end
  bb = region.bbox
  coords.uniq.sort.each_cons(2).flat_map do |a, b|
    clip = axis == :x ? RBA::Box.new(a, bb.bottom, b, bb.top) : RBA::Box.new(bb.left, a, bb.right, b)
    (region & RBA::Region.new(clip)).each.map(&:bbox)
  end
end

def room(legal, pitch)
  return 0 if legal.is_empty?
  fit = ->(len) { (len - 2) / pitch + 1 }
  best = (slabs(legal, :x) + slabs(legal, :y)).map { |b| fit.call(b.width) * fit.call(b.height) }.max || 1
  bb = legal.bbox
  best = [best, 2].max if [bb.width, bb.height].max - 2 >= pitch
  best
end

def um(v, dbu)
  "%.3f" % (v * dbu)
end

def net_name(l2n, layer, cut)
  net = l2n.probe_net(layer, cut.bbox.center)
  return "-" if net.nil?
  net.name.to_s.empty? ? net.expanded_name : net.name
end

def check(path, report, lay_specs)
  out = File.open(report, "w")
  ly = RBA::Layout.new
  begin
    ly.read(path)
  rescue => e
    out.puts "error\tgds=#{path}\treason=cannot read: #{e.message.lines.first.to_s.strip.tr("\t", " ")}"
    out.close
    return
  end
  tops = []
  ly.each_top_cell { |ci| tops << ly.cell(ci) }
  if tops.size != 1
    out.puts "error\tgds=#{path}\treason=#{tops.size} top cells"
    out.close
    return
  end
  top = tops[0]
  dbu = ly.dbu
  if (dbu - 0.001).abs > 1e-12
    out.puts "error\tgds=#{path}\treason=database unit #{dbu} um, not 1 nm"
    out.close
    return
  end
  idx = lay_specs.transform_values { |(l, d)| ly.layer(l, d) }
  flat = ->(n) { RBA::Region.new(top.begin_shapes_rec(idx[n])).merged }
  g = %w[diff tap poly psdm licon1 li1 mcon met1 via met2].map { |n| [n, flat.call(n)] }.to_h

  # nets, named by the labels of li1, met1 and met2
  l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(ly, top, []))
  d = %w[diff tap poly licon1 li1 mcon met1 via met2].map { |n| [n, l2n.make_layer(idx[n], n)] }.to_h
  sd = d["diff"] - d["poly"]
  l2n.register(sd, "sd")
  conductors = [sd, d["tap"], d["poly"], d["li1"], d["met1"], d["met2"]]
  conductors.each { |r| l2n.connect(r) }
  [sd, d["tap"], d["poly"]].each { |r| l2n.connect(r, d["licon1"]) }
  l2n.connect(d["licon1"], d["li1"])
  l2n.connect(d["li1"], d["mcon"])
  l2n.connect(d["mcon"], d["met1"])
  l2n.connect(d["met1"], d["via"])
  l2n.connect(d["via"], d["met2"])
  %w[li1 met1 met2].each do |n|
    t = l2n.make_text_layer(idx["#{n}.label"], "#{n}.label")
    l2n.connect(d[n], t)
  end
  l2n.extract_netlist

  h_lic = rule("licon_size") / 2
  pdiff = g["diff"] & g["psdm"]
  ndiff = g["diff"] - pdiff
  gate = g["diff"] & g["poly"]
  li_keep = rule("li_space") + h_lic
  kinds = [
    ["diff", "licon1", (g["diff"] - g["poly"]).merged, rule("diff_licon_encl"), rule("diff_licon_encl_1d"),
     [[gate, rule("licon_gate_space")]]],
    ["tap", "licon1", g["tap"], 0, rule("tap_licon_encl_1d"), []],
    ["poly", "licon1", (g["poly"] - g["diff"]).merged, rule("poly_licon_encl"), rule("poly_licon_encl_1d"),
     [[ndiff, rule("polycon_diff_space")], [pdiff, rule("polycon_pdiff_space")]]],
  ]
  pitch = { "licon1" => rule("licon_size") + rule("licon_space"),
            "mcon" => rule("mcon_size") + rule("mcon_space"),
            "via" => rule("via_size") + rule("via_space") }
  count = 0
  line = lambda do |kind, cut, piece, cuts, legal, net_layer|
    b = piece.bbox
    out.puts ["terminal", "kind=#{kind}", "cut=#{cut}", "net=#{net_name(l2n, net_layer, cuts[0])}",
              "box_um=#{[b.left, b.bottom, b.right, b.top].map { |v| um(v, dbu) }.join(',')}",
              "cuts=#{cuts.size}", "room=#{room(legal, pitch[cut])}"].join("\t")
    count += 1
  end

  kinds.each do |kind, cut, lower, e, e1, keepouts|
    h = h_lic
    lower.each do |poly|
      piece = RBA::Region.new(poly)
      cuts = g[cut].overlapping(piece).each.to_a
      next if cuts.empty?
      cut_reg = RBA::Region.new
      cuts.each { |c| cut_reg.insert(c) }
      legal = inside(piece, e, e1, h)
      keepouts.each { |k, s| legal -= grown(k, s + h) }
      others = g["li1"].not_interacting(cut_reg)
      legal -= grown(others, li_keep) unless others.is_empty?
      line.call(kind, cut, piece, cuts, legal, d[cut])
    end
  end

  vias = [
    ["mcon", "mcon", g["li1"], 0, 0, g["met1"], rule("m1_mcon_encl"), rule("m1_mcon_encl_1d"), "mcon_size"],
    ["via", "via", g["met1"], rule("m1_via_encl"), rule("m1_via_encl_1d"), g["met2"],
     rule("m2_via_encl"), rule("m2_via_encl_1d"), "via_size"],
  ]
  vias.each do |kind, cut, lo, lo_e, lo_e1, up, up_e, up_e1, size|
    h = rule(size) / 2
    legal_all = inside(lo, lo_e, lo_e1, h) & inside(up, up_e, up_e1, h)
    (lo & up).merged.each do |poly|
      piece = RBA::Region.new(poly)
      cuts = g[cut].overlapping(piece).each.to_a
      next if cuts.empty?
      line.call(kind, cut, piece, cuts, legal_all & piece, d[cut])
    end
  end
  out.puts "done\tgds=#{path}\ttop=#{top.name}\tterminals=#{count}"
  out.close
end

$rule_values = {}
File.readlines($rules).map(&:chomp).reject { |l| l.empty? || l.start_with?("#") }.each do |l|
  n, v = l.split("\t")
  $rule_values[n] = v.to_i
end
lay_specs = specs($layers)
File.readlines($list).map(&:chomp).reject(&:empty?).each do |l|
  path, report = l.split("\t")
  check(path, report, lay_specs)
end
