# Relaxed-rule report of cell GDS files (run by ucharge/signoff/relaxed.py).
#
#   klayout -b -r relaxed.rb -rd list=JOBS.txt -rd rules=RULES.txt \
#           -rd layers=diff=65/20,poly=66/20,...
#
# JOBS.txt: one "CELL.gds<TAB>REPORT.txt" a line; each GDS must have one top cell.
# RULES.txt: one rule a line, tab-separated: name kind layer other kit_um relaxed_um onedir
# (other is "-" when absent, onedir is 1 for one-direction enclosures). Every figure
# below the relaxed value is written as a "below" line; each rule gets a "rule" line
# with its count of figures and of polygons on its layers; the last line is "done".
# A layer that is neither drawn nor derived below gives an "error" line.
#
# Derived layers (thick-oxide devices sit under hvi):
#   gate = diff & poly            mvndiff = diff & nsdm & hvi
#   mvpdiff = (diff & psdm & hvi) polygons overlapping nwell
#   mvnsd = tap & nsdm & hvi      mvpsd = tap & psdm & hvi
#   polycont = licon1 & poly      diffcont = licon1 & (diff | tap)
# One-direction enclosure (as the kit's li.5 / m1.5): a cut is flagged only where two
# adjacent edges are both enclosed by less than the value; its figure is
# max(min(left, right), min(bottom, top)) over the short sides.
# Extension of layer past other (poly endcap, S/D extension): the gate is layer & other;
# from each gate edge on other's boundary (where layer crosses other) outwards to layer's
# boundary, projection metrics. A gate edge where layer stops too is flagged as 0.

def check(gds, report)
  DRC::DRCEngine.new.instance_eval do
    out = File.open(report, "w")
    begin
      src = source(gds)
    rescue => e
      out.puts "error\treason=cannot read #{gds}: #{e.message.lines.first.to_s.strip.tr("\t", " ")}"
      out.close
      next
    end
    tops = []
    src.layout.each_top_cell { |ci| tops << ci }
    if tops.size != 1
      out.puts "error\treason=#{tops.size} top cells in #{gds}"
      out.close
      next
    end
    dbu = src.layout.dbu
    out.puts "# input=#{gds} top=#{src.cell_name} dbu=#{dbu}"

    drawn = {}
    $layers.split(",").each do |s|
      name, ld = s.split("=")
      l, d = ld.split("/").map(&:to_i)
      drawn[name] = input(l, d)
    end
    derived = {
      "gate" => -> { drawn["diff"] & drawn["poly"] },
      "mvndiff" => -> { drawn["diff"] & drawn["nsdm"] & drawn["hvi"] },
      "mvpdiff" => -> { (drawn["diff"] & drawn["psdm"] & drawn["hvi"]).overlapping(drawn["nwell"]) },
      "mvnsd" => -> { drawn["tap"] & drawn["nsdm"] & drawn["hvi"] },
      "mvpsd" => -> { drawn["tap"] & drawn["psdm"] & drawn["hvi"] },
      "polycont" => -> { drawn["licon1"] & drawn["poly"] },
      "diffcont" => -> { drawn["licon1"] & (drawn["diff"] | drawn["tap"]) },
    }
    cache = {}
    layer = lambda do |name|
      cache[name] ||= drawn[name] || (derived[name] && derived[name].call)
    end

    um = ->(v) { "%.4f" % (v * dbu) }
    rules = File.readlines($rules).map(&:chomp).reject { |l| l.empty? || l.start_with?("#") }
    rules.each do |line|
      name, kind, lname, oname, kit_um, relaxed_um, onedir = line.split("\t")
      kit_v = kit_um.to_f
      v = relaxed_um.to_f
      a = layer.call(lname)
      b = oname == "-" ? nil : layer.call(oname)
      if a.nil? || (oname != "-" && b.nil?)
        out.puts "error\trule=#{name}\treason=unknown layer #{a.nil? ? lname : oname}"
        next
      end
      figures = []   # [x, y, value] in dbu
      if kind == "width"
        a.width(v, euclidian).data.each { |ep| c = ep.bbox.center; figures << [c.x, c.y, ep.distance] }
      elsif kind == "spacing" && b.nil?
        a.space(v, euclidian).data.each { |ep| c = ep.bbox.center; figures << [c.x, c.y, ep.distance] }
      elsif kind == "spacing"
        a.separation(b, v, euclidian).data.each { |ep| c = ep.bbox.center; figures << [c.x, c.y, ep.distance] }
      elsif kind == "enclosure" && onedir == "1"
        short = a.enclosing(b, v, projection)
        corners = short.second_edges.width(angle_limit(100.0), 1.dbu)
        cuts = b.interacting(corners.polygons(1.dbu))
        pairs = []
        short.data.each { |ep| pairs << ep }
        cuts.data.each do |cut|
          box = cut.bbox
          mine = pairs.select { |ep| box.contains?(ep.second.p1) && box.contains?(ep.second.p2) }
          across = mine.select { |ep| ep.second.dx == 0 }.map(&:distance).min   # left / right sides
          updown = mine.select { |ep| ep.second.dy == 0 }.map(&:distance).min   # bottom / top sides
          worst = [across, updown].compact.max
          figures << [box.center.x, box.center.y, worst]
        end
      elsif kind == "extension"
        ends = (a & b).edges & b.edges        # gate edges on other's boundary
        flush = ends & a.edges                # layer stops there too: 0
        flush.data.each { |e| c = e.bbox.center; figures << [c.x, c.y, 0] }
        a.edges.enclosing(ends - a.edges, v, projection).data.each { |ep| c = ep.bbox.center; figures << [c.x, c.y, ep.distance] }
      elsif kind == "enclosure"
        a.enclosing(b, v, euclidian).data.each { |ep| c = ep.bbox.center; figures << [c.x, c.y, ep.distance] }
      else
        out.puts "error\trule=#{name}\treason=kind #{kind} is not checked here"
        next
      end
      figures.each do |x, y, d|
        below_kit = d * dbu < kit_v - 1e-9 ? "yes" : "no"
        out.puts ["below", "rule=#{name}", "x_um=#{um.call(x)}", "y_um=#{um.call(y)}",
                  "value_um=#{um.call(d)}", "relaxed_um=#{relaxed_um}", "below_kit=#{below_kit}"].join("\t")
      end
      out.puts ["rule", "name=#{name}", "kind=#{kind}", "layer=#{lname}", "other=#{oname}",
                "relaxed_um=#{relaxed_um}", "figures=#{figures.size}",
                "shapes=#{a.count}", "other_shapes=#{b.nil? ? '-' : b.count}"].join("\t")
    end
    out.puts "done\trules=#{rules.size}"
    out.close
  end
end

File.readlines($list).map(&:chomp).reject(&:empty?).each do |line|
  gds, report = line.split("\t")
  check(gds, report)
end
