import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    # Model library and section of this device where they differ from the kit's
    library: str = ""
    section: str = ""


@dataclass(frozen=True)
class Kit:
    name: str
    library: str
    section: str
    devices: tuple
    instance_format: str
    op_prefix: str
    # Table quantity to the sum of (factor, op name) that gives it, with
    # capacitances in the -dQg/dV sense and overlap included. ids is the
    # channel current alone, since the table's id is the drain pin current.
    op_names: dict
    vdd_max: float
    spiceinit: str = ""
    environment: tuple = ()

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        known = ", ".join(device.name for device in self.devices)
        raise KitError(f"kit {self.name} has no device {name!r}; it has {known}")

    def library_path(self, pdk_root=None, device=None):
        library = self.device(device).library if device else ""
        return Path(pdk_root or default_pdk_root()) / (library or self.library)

    def section_name(self, process, device=None):
        section = self.device(device).section if device else ""
        return (section or self.section).format(process=process)

    def model_line(self, process, pdk_root=None, device=None):
        return f".lib {self.library_path(pdk_root, device)} {self.section_name(process, device)}"

    def own_library(self, device):
        """True where the device reads a model library other than the kit's."""
        entry = self.device(device)
        return bool(entry.library or entry.section)

    def instance_line(self, device, length_um, width_um):
        # Drain and source as the schematic symbol draws one finger, so junction leakage is in id
        area = width_um * DIFFUSION_LENGTH_UM
        perimeter = 2 * (width_um + DIFFUSION_LENGTH_UM)
        return self.instance_format.format(device=self.device(device).name, length=f"{length_um:g}", width=f"{width_um:g}",
                                           area=f"{area:g}", perimeter=f"{perimeter:g}")

    def op_vector(self, device, op_name):
        return f"@{self.op_prefix.format(device=self.device(device).name)}[{op_name}]"

    def spiceinit_path(self, pdk_root=None):
        if not self.spiceinit:
            return None
        return Path(pdk_root or default_pdk_root()) / self.spiceinit

    def run_environment(self, pdk_root=None):
        return {"PDK_ROOT": str(pdk_root or default_pdk_root()), **dict(self.environment)}


DIFFUSION_LENGTH_UM = 0.29


def default_pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


# BSIM4 gives dQg/dVs and dQg/dVd, so cgs and cgd are negated, and its
# overlap capacitances are reported apart from the intrinsic ones.
SKY130 = Kit(
    name="sky130",
    library="sky130A/libs.tech/combined/sky130.lib.spice",
    section="{process}",
    devices=(Device("sky130_fd_pr__nfet_01v8", "n"), Device("sky130_fd_pr__pfet_01v8", "p")),
    instance_format="X1 d g s b {device} W={width} L={length} nf=1 ad={area} as={area} pd={perimeter} ps={perimeter}",
    op_prefix="m.x1.m{device}",
    op_names={
        "ids": ((1, "id"),),
        "gm": ((1, "gm"),),
        "gds": ((1, "gds"),),
        "gmb": ((1, "gmbs"),),
        "cgg": ((1, "cgg"), (1, "cgso"), (1, "cgdo"), (1, "cgbo")),
        "cgs": ((-1, "cgs"), (1, "cgso")),
        "cgd": ((-1, "cgd"), (1, "cgdo")),
    },
    vdd_max=1.98,
)

# PSP through OSDI reports -dQg/dVs and -dQg/dVd, and the overlap
# capacitances apart as cgsol and cgdol.
IHP_SG13G2 = Kit(
    name="ihp-sg13g2",
    library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib",
    section="mos_{process}",
    devices=(
        Device("sg13_lv_nmos", "n"),
        Device("sg13_lv_pmos", "p"),
        Device("sg13_hv_nmos", "n", library="ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib", section="mos_{process}"),
    ),
    instance_format="X1 d g s b {device} w={width}u l={length}u ng=1",
    op_prefix="n.x1.n{device}",
    op_names={
        "ids": ((1, "ids"),),
        "gm": ((1, "gm"),),
        "gds": ((1, "gds"),),
        "gmb": ((1, "gmb"),),
        "cgg": ((1, "cgg"), (1, "cgsol"), (1, "cgdol")),
        "cgs": ((1, "cgs"), (1, "cgsol")),
        "cgd": ((1, "cgd"), (1, "cgdol")),
    },
    vdd_max=1.32,
    spiceinit="ihp-sg13g2/libs.tech/ngspice/.spiceinit",
    environment=(("PDK", "ihp-sg13g2"),),
)

KITS = {kit.name: kit for kit in (SKY130, IHP_SG13G2)}


def kit(name):
    try:
        return KITS[name]
    except KeyError:
        raise KitError(f"unknown kit {name!r}; known kits are {', '.join(KITS)}") from None


def device(kit_name, device_name):
    return kit(kit_name).device(device_name)
