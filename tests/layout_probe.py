"""Connectivity of a built switch, read back from its GDS with KLayout's netlist extractor."""
import klayout.db as kdb

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)]
CUTS = [19, 29, 49, 66]


class Probe:
    def __init__(self, path):
        self.layout = kdb.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        layout = self.layout
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, self.top, []))
        activ = l2n.make_layer(layout.layer(1, 0), "activ")
        self.poly = l2n.make_layer(layout.layer(5, 0), "poly")
        self.gates = activ & self.poly
        self.sd = activ - self.poly
        l2n.register(self.gates, "gates")
        l2n.register(self.sd, "sd")
        contact = l2n.make_layer(layout.layer(6, 0), "contact")
        metals = [l2n.make_layer(layout.layer(number, 0), name) for name, number in METALS]
        cuts = [l2n.make_layer(layout.layer(number, 0), "cut%d" % number) for number in CUTS]
        texts = [l2n.make_text_layer(layout.layer(number, 25), name + "_text") for name, number in METALS]
        l2n.connect(self.sd)
        l2n.connect(self.poly)
        l2n.connect(self.sd, contact)
        l2n.connect(self.poly, contact)
        l2n.connect(contact, metals[0])
        for index, metal in enumerate(metals):
            l2n.connect(metal)
            l2n.connect(metal, texts[index])
            if index < len(cuts):
                l2n.connect(metal, cuts[index])
                l2n.connect(cuts[index], metals[index + 1])
        l2n.extract_netlist()
        self.l2n = l2n
        self.metal_regions = dict(zip([m[0] for m in METALS], metals))

    def net_name(self, region, point):
        net = self.net(region, point)
        return net.expanded_name() if net is not None else None

    def gate_boxes(self):
        return [polygon.bbox() for polygon in self.gates.merged().each()]

    def labels(self):
        found = []
        for name, number in METALS:
            index = self.layout.find_layer(number, 25)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, name))
        return found

    def net(self, region, point):
        return self.l2n.probe_net(region, point)

    def reaches(self, net, layer):
        """True where the net has shapes on the metal layer."""
        return not self.l2n.shapes_of_net(net, self.metal_regions[layer], True).is_empty()
