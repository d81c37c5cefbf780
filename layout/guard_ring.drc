# klayout -b -r layout/guard_ring.drc -rd gds=build/gds/GRINV_X4.gds -rd cell=GRINV_X4
# exits 1 on a violation, 2 when the input cannot be checked and 3 on an internal error

module GuardRing
  RING_WIDTH = 0.40
  RING_TO_DEVICE = 0.54
  RING_TO_RING = 0.86
  NWELL_ENCLOSURE = 0.24
  CONTACT_REACH = 0.60
  VDD_BAND = [3.38, 4.18]
  CIRCLE_POINTS = 64

  LAYERS = {
    activ: [1, 0],
    gatpoly: [5, 0],
    cont: [6, 0],
    metal1: [8, 0],
    metal2: [10, 0],
    psd: [14, 0],
    via1: [19, 0],
    via2: [29, 0],
    metal3: [30, 0],
    nwell: [31, 0],
    thickgateox: [44, 0],
  }
  TEXTS = { metal1_text: [8, 25], metal3_text: [30, 25] }

  KINDS = { nmos: "NMOS", pmos: "PMOS" }
  TYPES = { p: "P+", n: "N+" }
  NETS = { p: "VSS", n: "VDDQ" }

  # inner and outer ring type of each device kind
  RINGS = { nmos: [:p, :n], pmos: [:n, :p] }

  class InputError < StandardError
  end

  Device = Struct.new(:polygon, :region, :kind, :hv)
  Ring = Struct.new(:type, :role, :hole, :owner, :devices)

  class Deck
    attr_reader :violations, :devices, :rings

    def initialize(layout, cell)
      @layout = layout
      @cell = cell
      @dbu = layout.dbu
      @violations = []
      @rings = {}
      @pairs = []
      load_layers
    end

    def run
      classify_devices
      if @devices.none?(&:hv)
        raise InputError, "#{@cell.name} holds no hv device (Activ crossed by GatPoly under ThickGateOx)"
      end

      extract_nets
      @devices.each { |device| check_device(device) }
      @rings.each_value { |ring| check_ring(ring) }
      @pairs.uniq.each { |inner, outer| check_pair(@rings[inner], @rings[outer]) }
    end

    private

    def um(value)
      (value / @dbu).round
    end

    def load_layers
      @l2n = RBA::LayoutToNetlist.new(RBA::RecursiveShapeIterator.new(@layout, @cell, []))
      @layer = {}
      LAYERS.each do |name, (number, datatype)|
        @layer[name] = @l2n.make_layer(@layout.layer(number, datatype), name.to_s)
      end
      TEXTS.each do |name, (number, datatype)|
        @layer[name] = @l2n.make_text_layer(@layout.layer(number, datatype), name.to_s)
      end

      activ = @layer[:activ].merged
      @device_activ = activ.overlapping(@layer[:gatpoly])
      ties = activ.not_overlapping(@layer[:gatpoly]) - @layer[:thickgateox]
      @tie = { p: ties & @layer[:psd], n: ties - @layer[:psd] }
      @l2n.register(@tie[:p], "pplus")
      @l2n.register(@tie[:n], "nplus")

      extent = @cell.bbox.enlarged(um(1.0), um(1.0))
      @vdd_band = RBA::Region.new(RBA::Box.new(extent.left, um(VDD_BAND[0]), extent.right, um(VDD_BAND[1])))
      @holes = @tie.transform_values { |region| holes_of(region) }
    end

    # every hole of a merged region with the polygon around it, smallest first
    def holes_of(region)
      found = []
      region.merged.each do |polygon|
        polygon.holes.times do |index|
          found << [RBA::Polygon.new(polygon.each_point_hole(index).to_a), polygon]
        end
      end
      found.sort_by { |hole, owner| [hole.area, hole.bbox.left, hole.bbox.bottom, owner.bbox.left] }
    end

    def classify_devices
      psd = @layer[:psd]
      @devices = @device_activ.each.map do |polygon|
        region = RBA::Region.new(polygon)
        kind = if (region & psd).is_empty?
                 :nmos
               elsif (region - psd).is_empty? && (region - @layer[:nwell]).is_empty?
                 :pmos
               end
        Device.new(polygon, region, kind, (region - @layer[:thickgateox]).is_empty?)
      end
    end

    def extract_nets
      conductors = [@tie[:p], @tie[:n], @layer[:cont], @layer[:metal1], @layer[:via1],
                    @layer[:metal2], @layer[:via2], @layer[:metal3]]
      conductors.each { |layer| @l2n.connect(layer) }
      [[@tie[:p], @layer[:cont]], [@tie[:n], @layer[:cont]], [@layer[:cont], @layer[:metal1]],
       [@layer[:metal1], @layer[:via1]], [@layer[:via1], @layer[:metal2]], [@layer[:metal2], @layer[:via2]],
       [@layer[:via2], @layer[:metal3]], [@layer[:metal1], @layer[:metal1_text]],
       [@layer[:metal3], @layer[:metal3_text]]].each { |a, b| @l2n.connect(a, b) }
      @l2n.extract_netlist

      circuit = @l2n.netlist.circuit_by_name(@cell.name)
      raise "no circuit #{@cell.name} in the extracted netlist" unless circuit

      @nets = circuit.each_net.map do |net|
        shapes = { metal1: @l2n.shapes_of_net(net, @layer[:metal1], true) }
        TYPES.each_key { |type| shapes[type] = @l2n.shapes_of_net(net, @tie[type], true) }
        [net, shapes]
      end
    end

    def check_device(device)
      place = describe(device)
      report("thin_device", device.polygon.bbox, "#{place} is not wholly under ThickGateOx") unless device.hv
      unless device.kind
        report("device_type", device.polygon.bbox,
               "#{place} is neither an NMOS (outside pSD) nor a PMOS (under pSD in NWell)")
        return
      end

      inner_type, outer_type = RINGS[device.kind]
      inner = enclosing_hole(inner_type, device.region)
      if inner
        inner_key = add_ring(inner_type, :inner, inner, device)
      else
        report("inner_ring", device.polygon.bbox, "#{place} lies in no closed #{TYPES[inner_type]} ring")
      end

      # without an inner ring the outer one must still leave room for it, so that a ring of the wrong
      # type close round the device is not taken for the outer ring
      room = um(RING_TO_DEVICE + RING_WIDTH + RING_TO_RING)
      outer = enclosing_hole(outer_type, inner ? RBA::Region.new(inner[0]) : device.region.sized(room))
      if outer
        outer_key = add_ring(outer_type, :outer, outer, device)
        @pairs << [inner_key, outer_key] if inner
      else
        report("outer_ring", device.polygon.bbox, "#{place} lies in no closed outer #{TYPES[outer_type]} ring")
      end

      check_device_space(device, inner) if inner
      check_pmos_well(device, inner) if inner && device.kind == :pmos
    end

    def enclosing_hole(type, region)
      @holes[type].find { |hole, _owner| (region - RBA::Region.new(hole)).is_empty? }
    end

    def add_ring(type, role, (hole, owner), device)
      key = [type, hole.to_s]
      ring = (@rings[key] ||= Ring.new(type, role, hole, owner, []))
      ring.devices << device unless ring.devices.include?(device)
      key
    end

    def check_device_space(device, (_hole, owner))
      device.region.separation_check(RBA::Region.new(owner), um(RING_TO_DEVICE)).each do |pair|
        report("ring_device_space", pair.bbox,
               "#{describe(device)} is closer than #{format_um(RING_TO_DEVICE)} to its inner ring")
      end
    end

    def band_round(hole)
      region = RBA::Region.new(hole)
      region.sized(um(RING_WIDTH)) - region
    end

    def check_pmos_well(device, (hole, _owner))
      well = @layer[:nwell].merged.interacting(device.region)
      (band_round(hole) - well).merged.each do |polygon|
        report("pmos_nwell", polygon.bbox, "inner N+ ring of #{describe(device)} leaves the PMOS's NWell")
      end
    end

    def check_ring(ring)
      name = describe_ring(ring)
      band = band_round(ring.hole)
      owner = RBA::Region.new(ring.owner)

      (band - @tie[ring.type]).merged.each do |polygon|
        report("ring_width", polygon.bbox, "#{name} is narrower than #{format_um(RING_WIDTH)}")
      end

      # Metal1 and contacts are judged on the ring's own Activ, so a narrow ring is reported once
      outside_band = (band & @tie[ring.type]) - @vdd_band
      net, shapes = ring_net(ring, owner)
      expected = NETS[ring.type]
      if net.nil?
        report("tie", band.bbox, "#{name} is on no net")
        net_metal1 = RBA::Region.new
      else
        net_metal1 = shapes[:metal1]
        unless net.name == expected
          found = net.name.empty? ? "an unnamed net" : "net #{net.name}"
          report("tie", band.bbox, "#{name} is on #{found}, not #{expected}")
        end
      end
      (outside_band - net_metal1).merged.each do |polygon|
        report("ring_metal1", polygon.bbox, "#{name} is not covered by Metal1 of its own net")
      end

      contacts = @layer[:cont] & owner
      (contacts & @vdd_band).merged.each do |polygon|
        report("ring_contact", polygon.bbox, "#{name} has a contact in the VDD rail band")
      end
      (outside_band - contacts.minkowski_sum(circle(um(CONTACT_REACH)))).merged.each do |polygon|
        report("ring_contact", polygon.bbox, "#{name} is farther than #{format_um(CONTACT_REACH)} from a contact")
      end

      check_ring_well(name, owner) if ring.type == :n
    end

    def ring_net(ring, owner)
      candidates = @nets.select { |_net, shapes| !(shapes[ring.type] & owner).is_empty? }
      raise "#{describe_ring(ring)} is on #{candidates.size} nets" if candidates.size > 1

      candidates.first
    end

    def check_ring_well(name, owner)
      well = @layer[:nwell].merged
      (owner - well).merged.each do |polygon|
        report("nwell_enclosure", polygon.bbox, "#{name} lies outside NWell")
      end
      well.interacting(owner).enclosing_check(owner, um(NWELL_ENCLOSURE)).each do |pair|
        report("nwell_enclosure", pair.bbox,
               "#{name} is enclosed by NWell by less than #{format_um(NWELL_ENCLOSURE)}")
      end
    end

    def check_pair(inner, outer)
      pairs = RBA::Region.new(inner.owner).separation_check(RBA::Region.new(outer.owner), um(RING_TO_RING))
      pairs.each do |pair|
        report("ring_ring_space", pair.bbox,
               "#{describe_ring(inner)} is closer than #{format_um(RING_TO_RING)} to #{describe_ring(outer)}")
      end
    end

    # drawn a database unit outside the circle, so that a point at the reach is never reported
    def circle(radius)
      outer = radius / Math.cos(Math::PI / CIRCLE_POINTS) + 1
      points = (0...CIRCLE_POINTS).map do |index|
        angle = 2 * Math::PI * index / CIRCLE_POINTS
        RBA::Point.new((outer * Math.cos(angle)).round, (outer * Math.sin(angle)).round)
      end
      RBA::Polygon.new(points)
    end

    def describe(device)
      kind = device.kind ? KINDS[device.kind] : "device"
      center = device.polygon.bbox.center.to_dtype(@dbu)
      "#{kind} at (#{'%.3f' % center.x}, #{'%.3f' % center.y})"
    end

    def describe_ring(ring)
      "#{ring.role} #{TYPES[ring.type]} ring of #{ring.devices.map { |device| describe(device) }.join(' and ')}"
    end

    def format_um(value)
      "#{'%.2f' % value} um"
    end

    def report(rule, box, text)
      box = box.to_dtype(@dbu)
      place = format("(%.3f, %.3f; %.3f, %.3f)", box.left, box.bottom, box.right, box.top)
      line = "#{@cell.name} #{rule} #{place}: #{text}"
      @violations << line unless @violations.include?(line)
    end
  end

  def self.read(gds, cell_name)
    raise InputError, "no GDS given (-rd gds=FILE)" if gds.nil? || gds.empty?
    raise InputError, "no cell given (-rd cell=NAME)" if cell_name.nil? || cell_name.empty?
    raise InputError, "no GDS file #{gds}" unless File.file?(gds)

    layout = RBA::Layout.new
    begin
      layout.read(gds)
    rescue StandardError => error
      raise InputError, "cannot read #{gds}: #{error.message.lines.first.strip}"
    end
    cell = layout.cell(cell_name)
    raise InputError, "no cell #{cell_name} in #{gds}" unless cell

    [layout, cell]
  end
end

begin
  layout, cell = GuardRing.read($gds, $cell)
  deck = GuardRing::Deck.new(layout, cell)
  deck.run
rescue GuardRing::InputError => error
  $stderr.puts "guard_ring: #{error.message}"
  exit 2
rescue StandardError => error
  $stderr.puts "guard_ring: internal error: #{error.message}"
  exit 3
end

deck.violations.each { |line| puts line }
counts = [deck.violations.size, deck.devices.size, deck.rings.size]
puts format("%s: %d guard-ring violations on %d devices in %d rings", cell.name, *counts)
exit(deck.violations.empty? ? 0 : 1)
