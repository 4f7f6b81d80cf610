"""Write an xschem schematic of the OTA from its topology data, with the kit's device symbols."""
from pathlib import Path

from pongm import topology

ROOT = Path(__file__).resolve().parent.parent
SG13G2_SCHEMATIC = ROOT / "xschem" / "sg13g2" / "sym_cascode_ota.sch"
COMMAND = "python3 -m pongm schematic --kit ihp-sg13g2"

PORT_SYMBOLS = {"VDD": "iopin", "VSS": "iopin", "INP": "ipin", "INN": "ipin", "OUT": "opin", "IBIAS": "ipin"}
COLUMN_PITCH = 200
ROW_PITCH = 120

DIFFUSION_FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"


def number(value):
    return f"{value:g}"


def label(x, y, flip, text, index):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} sig_type=std_logic lab={text}}}"


def instance_text(device, name, drain, gate, source, x, y, labels):
    # Drain at the top for NMOS and at the bottom for PMOS, as the kit's symbols draw them
    drain_y, source_y = (y - 30, y + 30) if device.polarity == "n" else (y + 30, y - 30)
    lines = [f"C {{sg13g2_pr/{device.model}.sym}} {x} {y} 0 0 {{name={name}",
             f"l={number(device.length_um)}u", f"w={number(device.width_um)}u", "ng=1", f"m={device.parallel}",
             f"model={device.model}", "spiceprefix=X"]
    # The model takes all four or none, so a narrow device gets its drawn source and drain both
    if device.diffusion:
        area, perimeter = device.diffusion
        lines += [f"as={area:g}p", f"ad={area:g}p", f"ps={perimeter:g}u", f"pd={perimeter:g}u", f'format="{DIFFUSION_FORMAT}"']
    lines.append("}")
    for pin_x, pin_y, flip, net in ((x + 20, drain_y, 1, drain), (x - 20, y, 0, gate), (x + 20, source_y, 1, source),
                                    (x + 20, y, 1, device.bulk)):
        labels.append(None)
        lines.append(label(pin_x, pin_y, flip, net, len(labels)))
    return lines


def render(devices, note):
    topology.check(devices)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{note}}} 0 -280 0 0 0.4 0.4 {{}}"]
    labels = []
    for column, device in enumerate(devices):
        for row, (name, drain, gate, source) in enumerate(device.instances()):
            lines += instance_text(device, name, drain, gate, source, column * COLUMN_PITCH, row * ROW_PITCH, labels)
    for row, port in enumerate(topology.PORTS):
        lines.append(f"C {{devices/{PORT_SYMBOLS[port]}.sym}} -300 {row * 40} 0 0 {{name=p{row + 1} lab={port}}}")
    return "\n".join(lines) + "\n"


NOTE = ("Cascoded symmetric OTA on IHP SG13G2 (thesis section 3.3), hand-sized, B = 1/2; see doc/sg13g2_topology.rst. "
        f"Written by {COMMAND} from pongm/topology.py (SG13G2_HAND); do not edit by hand.")


def run(arguments):
    if arguments.kit != "ihp-sg13g2":
        raise topology.TopologyError(f"no hand-sized topology for kit {arguments.kit!r}; the sky130 schematic is written by pongm size")
    path = Path(arguments.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(topology.SG13G2_HAND, NOTE))
    print(f"wrote {path}")
    return 0
