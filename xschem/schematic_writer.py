"""Small writer for label-style xschem schematics of regular blocks."""
from pathlib import Path

HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
UNIT = "w=2e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"


class Schematic:
    def __init__(self, generator):
        self.lines = []
        self.labels = 0
        self.text(-400, -700, f"typed out by xschem/{generator}, do not edit by hand", 0.3)

    def text(self, x, y, words, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def ports(self, names, outputs=(), inputs=()):
        for index, port in enumerate(names):
            kind = "opin" if port in outputs else ("ipin" if port in inputs else "iopin")
            self.lines.append(f"C {{{kind}.sym}} -400 {-560 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    def unit(self, name, x, y, top, bottom):
        self.lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} {UNIT}}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)

    def nmos(self, name, x, y, drain, gate, source, width_um, fingers, length="0.6u"):
        self.lines.append(
            f"C {{sg13g2_pr/sg13_hv_nmos.sym}} {x} {y} 0 0 "
            f"{{name={name} l={length} w={round(width_um, 3)}u ng={fingers} m=1 model=sg13_hv_nmos spiceprefix=X}}"
        )
        self.label(x + 20, y - 30, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source)
        self.label(x + 20, y, "VSS")

    def wire_load(self, name, x, y, net, farad):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={farad} m=1}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")

    def write(self, path):
        Path(path).write_text("\n".join(HEADER + self.lines) + "\n")
