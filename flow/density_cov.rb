# KLayout batch script for flow/density.tcl: covered area per layer in every step cell of a grid.
#   klayout -b -r flow/density_cov.rb -rd gds="a.gds b.gds ..." -rd top=tile -rd step=70
#           -rd box="x1 y1 x2 y2" (um, the grid's extent) -rd out=cov.txt
# The first GDS holds the top cell; the others (fill) are read into the same layout and their
# top cells placed in it at the origin.  Per layer (drawn + fill, as the kit's Magic "density"
# style takes them), the shapes are merged and the covered area in each step cell is written:
#   SRC LAYER n     (n: how many of the layer's GDS layers the layout holds; 0: the layer is absent)
#   LAYER ix iy area_um2
# and END after the last line (flow/density.tcl holds the file to all of these).  A merged shape
# outside the grid (none can be: the shapes are clipped to its extent) stops the script (exit 1).
# The drawn layer sets are the GDS layers of the kit's Magic tech (sky130A.tech "density" style
# templayers: alldiff, allpoly, allli, allm1..allm5) and the fill layers its "wafflefill" writes.
layers = {
  "FOM"  => [[65, 20], [65, 44], [23, 28]],
  "POLY" => [[66, 20], [28, 28]],
  "LI1"  => [[67, 20], [56, 28]],
  "MET1" => [[68, 20], [36, 28]],
  "MET2" => [[69, 20], [41, 28]],
  "MET3" => [[70, 20], [34, 28]],
  "MET4" => [[71, 20], [51, 28]],
  "MET5" => [[72, 20], [59, 28]],
}
files = $gds.split
ly = RBA::Layout.new
ly.read(files[0])
top = ly.cell($top)
raise "no top cell #{$top}" unless top
files[1..-1].each do |f|
  l2 = RBA::Layout.new
  l2.read(f)
  t2 = l2.top_cell
  c = ly.create_cell(File.basename(f, ".gds"))
  c.copy_tree(t2)
  top.insert(RBA::CellInstArray.new(c.cell_index, RBA::Trans.new))
end
dbu = ly.dbu
step = ($step || "70").to_f
x1, y1, x2, y2 = $box.split.map(&:to_f)
nx = ((x2 - x1) / step).ceil
ny = ((y2 - y1) / step).ceil
s = (step / dbu).round
ox = (x1 / dbu).round
oy = (y1 / dbu).round
ext = RBA::Box.new(ox, oy, (x2 / dbu).round, (y2 / dbu).round)
File.open($out, "w") do |fh|
  fh.puts "GRID #{nx} #{ny} #{step} #{x1} #{y1} #{x2} #{y2}"
  layers.each do |name, lds|
    r = RBA::Region.new
    nsrc = 0
    lds.each do |ln, dt|
      li = ly.find_layer(ln, dt)
      next unless li
      nsrc += 1
      r += RBA::Region.new(top.begin_shapes_rec(li))
    end
    fh.puts "SRC #{name} #{nsrc}"
    r.merge
    r &= RBA::Region.new(ext)
    acc = Array.new(nx * ny, 0.0)
    r.each do |p|
      b = p.bbox
      ix1 = (b.left - ox) / s; ix2 = (b.right - 1 - ox) / s
      iy1 = (b.bottom - oy) / s; iy2 = (b.top - 1 - oy) / s
      # the region is clipped to the grid: a shape outside it is a broken grid, never clamped
      # into an edge cell (nor, by a negative index, into a cell at the other end)
      if ix1 < 0 || iy1 < 0 || ix2 > nx - 1 || iy2 > ny - 1
        raise "shape #{b} outside the #{nx} x #{ny} grid of #{$box}"
      end
      if ix1 == ix2 && iy1 == iy2
        acc[iy1 * nx + ix1] += p.area.to_f
      else
        pr = RBA::Region.new(p)
        (iy1..iy2).each do |iy|
          (ix1..ix2).each do |ix|
            cb = RBA::Box.new(ox + ix * s, oy + iy * s, ox + (ix + 1) * s, oy + (iy + 1) * s)
            acc[iy * nx + ix] += (pr & RBA::Region.new(cb)).area.to_f
          end
        end
      end
    end
    (0...ny).each do |iy|
      (0...nx).each do |ix|
        fh.puts "#{name} #{ix} #{iy} #{'%.4f' % (acc[iy * nx + ix] * dbu * dbu)}"
      end
    end
  end
  fh.puts "END"
end
