# KLayout batch script for flow/density.tcl: covered area per layer in every step cell of a grid.
#   klayout -b -r flow/density_cov.rb -rd gds="a.gds b.gds ..." -rd top=tile -rd step=70
#           -rd box="x1 y1 x2 y2" (um, the grid's extent) -rd out=cov.txt
# The first GDS holds the top cell; the others (fill) are read into the same layout and their
# top cells placed in it at the origin.  Per layer (drawn + fill, as the kit's Magic "density"
# style takes them) the covered area of each step cell is the area of the merged shapes inside
# the cell and the box: a TilingProcessor lays one tile on each step cell (tile size = step,
# origin = the box's lower left, nx x ny tiles) and computes, per layer, the area of
# (drawn + fill) & tile & box, a boolean AND, so overlapping shapes count once.  It writes:
#   SRC LAYER n     (n: how many of the layer's GDS layers the layout holds; 0: the layer is absent)
#   LAYER ix iy area_um2
# and END after the last line (flow/density.tcl holds the file to all of these).  A tile that
# comes back outside the grid, off its place in the grid, twice or not at all stops the script
# (exit 1).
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

# collects the area (dbu^2) of one layer per step cell; each tile must be a cell of the grid, in
# its place, given once
class StepAreas < RBA::TileOutputReceiver
  attr_reader :a
  def initialize(name, nx, ny, ox, oy, s)
    @name = name; @nx = nx; @ny = ny; @ox = ox; @oy = oy; @s = s
    @a = Array.new(nx * ny)
  end
  def put(ix, iy, tile, obj, dbu, clip)
    if ix < 0 || iy < 0 || ix > @nx - 1 || iy > @ny - 1
      raise "#{@name}: tile #{ix} #{iy} outside the #{@nx} x #{@ny} grid"
    end
    cb = RBA::Box.new(@ox + ix * @s, @oy + iy * @s, @ox + (ix + 1) * @s, @oy + (iy + 1) * @s)
    raise "#{@name}: tile #{ix} #{iy} is #{tile}, not the step cell #{cb}" if tile != cb
    raise "#{@name}: tile #{ix} #{iy} given twice" if @a[iy * @nx + ix]
    @a[iy * @nx + ix] = obj.to_f
  end
end

tp = RBA::TilingProcessor.new
tp.dbu = dbu
tp.tile_size(step, step)
tp.tile_origin(x1, y1)
tp.tiles(nx, ny)
tp.threads = 1
tp.var("ext", RBA::Region.new(ext))
nsrc = {}
acc = {}
layers.each do |name, lds|
  vars = []
  lds.each do |ln, dt|
    li = ly.find_layer(ln, dt)
    next unless li
    v = "#{name}_#{ln}_#{dt}"
    tp.input(v, ly, top.cell_index, li)
    vars << v
  end
  nsrc[name] = vars.size
  next if vars.empty?
  acc[name] = StepAreas.new(name, nx, ny, ox, oy, s)
  tp.output("o_#{name}", acc[name])
  tp.queue("_output(o_#{name}, ((#{vars.join(' + ')}) & _tile & ext).area);")
end
tp.execute("density coverage") unless acc.empty?
File.open($out, "w") do |fh|
  fh.puts "GRID #{nx} #{ny} #{step} #{x1} #{y1} #{x2} #{y2}"
  layers.each do |name, lds|
    fh.puts "SRC #{name} #{nsrc[name]}"
    (0...ny).each do |iy|
      (0...nx).each do |ix|
        a = acc[name] ? acc[name].a[iy * nx + ix] : 0.0
        raise "#{name}: no tile for step cell #{ix} #{iy}" if a.nil?
        fh.puts "#{name} #{ix} #{iy} #{'%.4f' % (a * dbu * dbu)}"
      end
    end
  end
  fh.puts "END"
end
