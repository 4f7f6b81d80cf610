"""The SG13G2 cascoded symmetric OTA as data: every device, its role, size and terminals."""
from dataclasses import dataclass

ROLES = ("pair", "mirror input", "mirror output", "cascode", "bias stack", "bias source")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p", "sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")


# The kit's MOS PCell (sg13g2_pycell_lib/ihp/nmos_code.py and pmos_code.py, rules Cnt_a, Cnt_c and Gat_d)
CONTACT_UM = 0.16
CONTACT_ENCLOSURE_UM = 0.07
NARROW_GATE_TO_CONTACT_UM = 0.14
CONTACT_REGION_UM = CONTACT_UM + 2 * CONTACT_ENCLOSURE_UM


class TopologyError(ValueError):
    pass


def narrow_diffusion(width_um):
    """Area (um2) and perimeter (um) of one source or drain of a single-finger PCell narrower than its contact.

    Below 0.3 um the PCell widens the diffusion around the contact to 0.3 um and
    leaves a neck of the device's width to the gate, where the model would take
    W times 0.34 um. The perimeter includes the gate edge, as the model's own does;
    the neck's opening into the contact region and its gate edge are both W long.
    """
    neck = NARROW_GATE_TO_CONTACT_UM - CONTACT_ENCLOSURE_UM
    area = CONTACT_REGION_UM ** 2 + neck * width_um
    perimeter = 4 * CONTACT_REGION_UM + 2 * neck
    return round(area, 6), round(perimeter, 6)


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    model: str
    width_um: float
    length_um: float
    segments: int
    parallel: int
    drain: str
    gate: str
    source: str

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def bulk(self):
        return "VDD" if self.polarity == "p" else "VSS"

    @property
    def diffusion(self):
        """Drawn source and drain (area um2, perimeter um) where the model's own would differ, else None."""
        if self.width_um < CONTACT_REGION_UM and self.segments == 1:
            return narrow_diffusion(self.width_um)
        return None

    def spice_parameters(self):
        text = f"w={self.width_um:g}u l={self.length_um:g}u ng=1 m={self.parallel}"
        if self.diffusion:
            area, perimeter = self.diffusion
            text += f" as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u"
        return text

    @property
    def gate_area_um2(self):
        return self.width_um * self.length_um * self.segments * self.parallel

    def instances(self):
        """(instance name, drain, gate, source) of each series segment, drain end first.

        A device of s segments is s instances in series, each of m = parallel, so
        parallel strings share their inner nodes (a ladder).
        """
        if self.segments == 1:
            return [(self.name, self.drain, self.gate, self.source)]
        inner = [f"{self.name.lower()}_{index}" for index in range(1, self.segments)]
        nodes = [self.drain, *inner, self.source]
        return [(f"{self.name}_{index + 1}", nodes[index], self.gate, nodes[index + 1]) for index in range(self.segments)]


def check(devices):
    """Refuse a topology with an unknown model or role, a repeated name or a size out of range."""
    names = set()
    for device in devices:
        if device.name in names:
            raise TopologyError(f"device {device.name} appears twice")
        names.add(device.name)
        if device.model not in MODELS:
            raise TopologyError(f"{device.name}: unknown model {device.model!r}")
        if device.role not in ROLES:
            raise TopologyError(f"{device.name}: unknown role {device.role!r}")
        if device.width_um < 0.15 or device.length_um < 0.13:
            raise TopologyError(f"{device.name}: {device.width_um}/{device.length_um} um is below the kit's least size")
        if device.model.startswith("sg13_hv") and device.length_um < 0.45:
            raise TopologyError(f"{device.name}: thick-oxide L of {device.length_um} um is below 0.45 um")
        if device.segments < 1 or device.parallel < 1:
            raise TopologyError(f"{device.name}: segments and parallel must be 1 or more")
    return devices


def _device(name, role, model, size, segments, parallel, drain, gate, source):
    width, length = size
    return Device(name, role, model, width, length, segments, parallel, drain, gate, source)


LV_N, LV_P, HV_N = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos"

# Hand-sized SG13G2 OTA, B = 1/2 (doc/sg13g2_topology.rst). Thick-oxide NMOS for the reference, tail, NMOS mirror,
# their cascodes and the vcn stack; thin-oxide PMOS mirrors as series stacks, with narrow cascodes so the
# drain junction on OUT stays small.
SG13G2_HAND = check((
    _device("M1", "pair", LV_N, (4, 2), 2, 4, "d1", "INP", "tail"),
    _device("M2", "pair", LV_N, (4, 2), 2, 4, "d2", "INN", "tail"),
    _device("MR", "mirror input", HV_N, (1, 10), 1, 4, "ref", "IBIAS", "VSS"),
    _device("MRC", "cascode", HV_N, (4, 1), 1, 4, "IBIAS", "vcn", "ref"),
    _device("MT", "mirror output", HV_N, (1, 10), 1, 4, "tc", "IBIAS", "VSS"),
    _device("MTC", "cascode", HV_N, (4, 1), 1, 4, "tail", "vcn", "tc"),
    _device("MN4", "mirror input", HV_N, (1, 10), 4, 8, "n4", "d4", "VSS"),
    _device("MN4C", "cascode", HV_N, (4, 1), 1, 1, "d4", "vcn", "n4"),
    _device("MN5", "mirror output", HV_N, (1, 10), 4, 8, "n5", "d4", "VSS"),
    _device("MN5C", "cascode", HV_N, (4, 1), 1, 1, "OUT", "vcn", "n5"),
    _device("MB1", "bias source", HV_N, (1, 10), 2, 1, "vcp", "IBIAS", "VSS"),
    _device("MBN", "bias stack", HV_N, (1, 20), 8, 1, "vcn", "vcn", "VSS"),
    _device("MP1", "mirror input", LV_P, (1, 10), 8, 2, "s1", "d1", "VDD"),
    _device("MP1C", "cascode", LV_P, (0.15, 1), 1, 2, "d1", "vcp", "s1"),
    _device("MP2", "mirror input", LV_P, (1, 10), 8, 2, "s2", "d2", "VDD"),
    _device("MP2C", "cascode", LV_P, (0.15, 1), 1, 2, "d2", "vcp", "s2"),
    _device("MP3", "mirror output", LV_P, (1, 10), 8, 1, "s3", "d1", "VDD"),
    _device("MP3C", "cascode", LV_P, (0.15, 1), 1, 1, "OUT", "vcp", "s3"),
    _device("MP4", "mirror output", LV_P, (1, 10), 8, 1, "s4", "d2", "VDD"),
    _device("MP4C", "cascode", LV_P, (0.15, 1), 1, 1, "d4", "vcp", "s4"),
    _device("MBP", "bias stack", LV_P, (0.15, 20), 8, 1, "vcp", "vcp", "VDD"),
    _device("MBQ", "bias source", LV_P, (0.15, 20), 8, 1, "vcn", "vcp", "VDD"),
))

# Mirror devices whose Vds is held at 4 Vt, each with the nodes across it (high side first)
SG13G2_MIRROR_NODES = {"MR": ("ref", "VSS"), "MT": ("tc", "VSS"), "MN4": ("n4", "VSS"), "MN5": ("n5", "VSS"),
                       "MP1": ("VDD", "s1"), "MP2": ("VDD", "s2"), "MP3": ("VDD", "s3"), "MP4": ("VDD", "s4")}
