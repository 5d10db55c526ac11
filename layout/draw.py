# Drawing primitives for the lysramp blocks

import argparse
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# Layer numbers from the kit's sg13g2.lyp
ACTIV, CONT, METAL1, METAL2, PSD = 1, 6, 8, 10, 14
VIA1, VIA2, METAL3, NWELL, MIM, TGO = 19, 29, 30, 31, 36, 44
VIA3, METAL4, VIA4, METAL5, EXTBLOCK = 49, 50, 66, 67, 111
TOPVIA1, TOPMETAL1, VMIM, TOPVIA2, TOPMETAL2 = 125, 126, 129, 133, 134
PIN = 2
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}
CUTS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4}


def output_path(name):
    """The GDS path that --out gives, by default build/gds/NAME.gds."""
    parser = argparse.ArgumentParser(description=f"Draw {name} into build/gds/{name}.gds")
    parser.add_argument("--out", type=Path, default=OUT / f"{name}.gds")
    return parser.parse_args().out


def grid(value):
    return round(value / 0.005) * 0.005


def diffusion(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if polygon.layer == ACTIV]
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


class Block:
    """One block's top cell and the kit devices that Magic generated for it.

    devices maps a name to (device, parameters), as Magic's gencell takes them. Magic's
    generators take w as the width of one finger. Their vias over the diffusion and the gate
    contacts are left out, because the landings on short gates break the Metal2 area rule (M2.d).
    """

    def __init__(self, name, devices):
        self.name = name
        self.lib = gdstk.Library(name)
        self.top = self.lib.new_cell(name)
        self.lengths = {key: float(params.split()[3]) for key, (_, params) in devices.items()}
        self.fingers = {key: int(params.split()[5]) for key, (_, params) in devices.items() if " nf " in params}
        self.cells = self._generate(devices)

    def _generate(self, devices):
        """Generate the devices with Magic in one run and read them as cells without Magic's labels."""
        folder = OUT / "devices" / self.name
        folder.mkdir(parents=True, exist_ok=True)
        if not devices:
            return {}

        # In batch, gencell writes an empty cell unless a box exists, so each cell sets one first
        loop = "\n".join(f"  {key} {device} {{{params}}}" for key, (device, params) in devices.items())
        (folder / "generate.tcl").write_text(f"""foreach {{name device params}} {{
{loop}
}} {{
  load $name
  box 0 0 0 0
  if {{$device in {{rppd rhigh}}}} {{ set vias {{}} }} else {{ set vias {{viasrc 0 viadrn 0 viagate 0}} }}
  magic::gencell sg13g2::$device $name {{*}}$params {{*}}$vias
  gds write $name.gds
}}
quit -noprompt
""")
        print(f"{self.name}: generating {len(devices)} devices with Magic in {folder.relative_to(ROOT)}", flush=True)
        rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "generate.tcl"],
                             cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if run.returncode or not all((folder / f"{key}.gds").exists() for key in devices):
            raise SystemExit(f"{self.name}: Magic failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        cells = {}
        for key in devices:
            device = next(cell for cell in gdstk.read_gds(folder / f"{key}.gds").cells if not cell.references)
            device.name = f"{self.name}_{key}"
            device.remove(*device.labels)
            self.lib.add(device)
            cells[key] = device
        return cells

    # Shapes
    def box(self, layer, x0, y0, x1, y1, datatype=0, cell=None):
        (cell or self.top).add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)),
                                               layer=layer, datatype=datatype))

    def hwire(self, metal, x0, x1, y, width=0.3):
        """A wire whose ends reach 0.15 um past x0 and x1, so that a via there has its endcap."""
        self.box(METALS[metal], min(x0, x1) - 0.15, y - width / 2, max(x0, x1) + 0.15, y + width / 2)

    def vwire(self, metal, x, y0, y1, width=0.3):
        self.box(METALS[metal], x - width / 2, min(y0, y1) - 0.15, x + width / 2, max(y0, y1) + 0.15)

    def stub(self, x, y0, y1):
        """A Metal1 stub from a gate strap or a strip to a via, narrow enough to stay a thin line (M1.e)."""
        self.vwire(1, x, y0, y1, width=0.26)

    def via(self, x, y, lower, upper=None):
        """Cuts from metal lower up to metal upper, with pads on the metals between."""
        for level in range(lower, (upper or lower + 1)):
            self.box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if level > lower:
                self.box(METALS[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def extend(self, x, y_from, y_to):
        """Metal1 from a source or drain strip at x out to another height, past its diffusion."""
        self.box(METAL1, x - 0.13, min(y_from, y_to), x + 0.13, max(y_from, y_to))

    def pin(self, metal, text, x0, y0, x1, y1, label_y=None):
        self.box(METALS[metal], x0, y0, x1, y1)
        self.box(METALS[metal], x0, y0, x1, y1, PIN)
        self.top.add(gdstk.Label(text, ((x0 + x1) / 2, (y0 + y1) / 2 if label_y is None else label_y),
                                 layer=METALS[metal], texttype=PIN))

    def tie(self, x0, x1, y, well):
        """Substrate tie (p+ with pSD) or NWell tie (n+), with a contact every 0.36 um."""
        self.box(ACTIV, x0, y - 0.18, x1, y + 0.18)
        if well == "p":
            self.box(PSD, x0 - 0.03, y - 0.21, x1 + 0.03, y + 0.21)
        count = int((x1 - x0 - 0.4) / 0.36) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.18
        for index in range(count):
            x = start + index * 0.36
            self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(METAL1, x0 + 0.02, y - 0.15, x1 - 0.02, y + 0.15)

    def capacitor(self, name, size):
        """cap_cmim: MIM on a Metal5 bottom plate, TopMetal1 top plate through Vmim cuts."""
        cell = self.lib.new_cell(name)
        self.box(MIM, 0, 0, size, size, cell=cell)
        self.box(METAL5, -0.6, -0.6, size + 0.6, size + 0.6, cell=cell)
        self.box(TOPMETAL1, 0.2, 0.2, size - 0.2, size - 0.2, cell=cell)
        count = int((size - 1.24 + 0.84) / 1.26)
        start = (size - count * 1.26 + 0.84) / 2
        for row in range(count):
            for column in range(count):
                x, y = start + column * 1.26, start + row * 1.26
                self.box(VMIM, x, y, x + 0.42, y + 0.42, cell=cell)
        return cell

    # Devices
    def place(self, key, x0, y0):
        """Place a generated device with the lower left of its diffusion at (x0, y0)."""
        return Device(self, key, x0, y0)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.lib.write_gds(path)
        (x0, y0), (x1, y1) = self.top.bounding_box()
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        print(f"{self.name}: wrote {shown}, {x1 - x0:.2f} um x {y1 - y0:.2f} um", flush=True)


class Device:
    """A placed Magic device, its diffusion box and the x of each source or drain strip."""

    def __init__(self, block, key, x0, y0):
        self.block = block
        cell = block.cells[key]
        (ax0, ay0), (ax1, ay1) = diffusion(cell)
        block.top.add(gdstk.Reference(cell, (grid(x0 - ax0), grid(y0 - ay0))))
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x0 + ax1 - ax0, y0 + ay1 - ay0
        self.pitch = block.lengths[key] + 0.38
        self.fingers = block.fingers.get(key, 1)

    def strip(self, index):
        return self.x0 + 0.15 + index * self.pitch

    def gate(self, index):
        return self.strip(index) + self.pitch / 2

    def strips(self, parity):
        return [self.strip(index) for index in range(parity, self.fingers + 1, 2)]

    def gate_y(self, side):
        """The height of a via on the gate strap once it is widened."""
        return self.y1 + 0.295 if side == "top" else self.y0 - 0.295

    def widen(self, xa, xb, side):
        """Widen the gate strap in Metal1 from xa to xb to land vias on it."""
        if side == "top":
            self.block.box(METAL1, xa, self.y1 + 0.14, xb, self.y1 + 0.45)
        else:
            self.block.box(METAL1, xa, self.y0 - 0.45, xb, self.y0 - 0.14)

    def short(self, side):
        """Join a dummy's strips to its gate strap in Metal1, so that LVS drops it."""
        if side == "top":
            self.block.box(METAL1, self.x0 + 0.02, self.y1 - 0.3, self.x1 - 0.02, self.y1 + 0.45)
        else:
            self.block.box(METAL1, self.x0 + 0.02, self.y0 - 0.45, self.x1 - 0.02, self.y0 + 0.3)

    def to_tie(self, parity, y):
        """Metal1 from the source strips straight to a tie at y."""
        for x in self.strips(parity):
            if y > self.y1:
                self.block.box(METAL1, x - 0.13, self.y1 - 0.2, x + 0.13, y)
            else:
                self.block.box(METAL1, x - 0.13, y, x + 0.13, self.y0 + 0.2)

    def track(self, parity, y, x0=None, x1=None, strips=None):
        """Metal2 across the device at y, with a via on each chosen strip."""
        xs = strips if strips is not None else self.strips(parity)
        self.block.hwire(2, min(xs + [x0 or xs[0]]), max(xs + [x1 or xs[0]]), y)
        for x in xs:
            self.block.via(x, y, 1)
