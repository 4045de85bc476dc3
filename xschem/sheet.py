"""An xschem sheet typed out with a net label on every device pin."""

PINS = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
    "cmim": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
    "cpara": ("sg13g2_pr/cap_cpara.sym", {"c0": (0, -30), "c1": (0, 30)}),
}


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.label_count = 0

    def port(self, name, x, y, index):
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{index} lab={name}}}")

    def label(self, x, y, net, left):
        self.label_count += 1
        flip = 0 if left else 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def text(self, x, y, text, size=0.2):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")

    def device(self, kind, x, y, attrs, nets, note=None):
        symbol, pins = PINS[kind]
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net, left=(dx < 0 or (dx == 0 and False)))
        if note:
            self.text(x + 60, y - 25, note)

    def mos(self, kind, x, y, name, w, l, ng, d, g, s, b, note=None):
        attrs = f"name={name} l={l} w={w} ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X"
        self.device(kind, x, y, attrs, {"D": d, "G": g, "S": s, "B": b}, note)

    def write(self, path):
        with open(path, "w") as f:
            f.write("\n".join(self.lines) + "\n")
