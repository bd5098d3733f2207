import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# terminals of each kit device that the drawn cells hold
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = "vss"
MAGIC_SECONDS = 300
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "the GDS holds no cell {cell}" }}
load {cell}
select top cell
expand
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice merge none
ext2spice -o fingers.spice
ext2spice merge conservative
ext2spice -o merged.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)", text, re.IGNORECASE)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def ports(schematic, cell):
    """The port order of cell's .subckt line in the schematic."""
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"{schematic} has no .subckt {cell}")


def statements(text):
    """Lines with their continuations joined, comments and blanks left out."""
    joined = []
    for line in text.splitlines():
        # magic ends some lines with "$ **FLOATING"; a $ inside a name has no space before it
        line = re.sub(r"\s\$.*", "", line)
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def safe(net):
    # magic's generated names hold # $ . / which ngspice reads as comments or hierarchy
    return re.sub(r"[^A-Za-z0-9_]", "_", net.rstrip("#"))


def parse(text):
    """The devices and capacitors of a netlist that Magic wrote."""
    devices = []
    capacitors = []
    for line in statements(text):
        words = line.split()
        head = words[0].lower()
        if head in (".subckt", ".ends"):
            continue
        if head.startswith("x"):
            model = next((word for word in words[1:] if word in TERMINALS), None)
            if model is None:
                raise ValueError(f"a device the kit list does not hold: {line}")
            count = TERMINALS[model]
            if words.index(model) != count + 1:
                raise ValueError(f"{model} needs {count} terminals: {line}")
            params = {}
            for word in words[count + 2:]:
                key, _, number = word.partition("=")
                if not number:
                    raise ValueError(f"unparsed parameter {word}: {line}")
                params[key.lower()] = number
            devices.append((words[0], words[1:count + 1], model, params))
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((words[0], words[1:3], value(words[3])))
        else:
            raise ValueError(f"unparsed line: {line}")
    return devices, capacitors


def group(nets, model, params):
    drain, gate, source, body = nets
    return model, value(params["w"]), value(params["l"]), gate, body, frozenset((drain, source))


def junctions(devices):
    """Finger count and junction area and perimeter on each net, for each group of parallel fingers."""
    groups = {}
    for _, nets, model, params in devices:
        if model in MOS:
            totals = groups.setdefault(group(nets, model, params), {"fingers": 0})
            totals["fingers"] += 1
            for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
                totals[net, "area"] = totals.get((net, "area"), 0) + value(params[area])
                totals[net, "perimeter"] = totals.get((net, "perimeter"), 0) + value(params[perimeter])
    return groups


def convert(merged, fingers, cell, order):
    """Magic's merged netlist as a subcircuit of cell with the schematic's port order.

    Each merged MOS keeps Magic's finger width and multiplier, and takes the mean junction area
    and perimeter of its fingers in the unmerged netlist, since Magic's merge keeps those of one
    finger only.
    """
    devices, capacitors = parse(merged)
    groups = junctions(parse(fingers)[0])
    found = {net for _, nets, _, _ in devices for net in nets} | {net for _, nets, _ in capacitors for net in nets}
    names = {net: net if net in order else safe(net) for net in found}
    if len(set(names.values())) < len(names):
        raise ValueError("two nets of the layout would share a name")
    missing = [port for port in order if port not in names]
    if missing:
        raise ValueError(f"ports not found in the layout: {' '.join(missing)}")

    lines = []
    for name, nets, model, params in devices:
        terminals = " ".join(names[net] for net in nets)
        if model not in MOS:
            sizes = " ".join(f"{key}={params[key]}" for key in ("w", "l", "m") if key in params)
            lines.append(f"{name} {terminals} {model} {sizes}")
            continue
        if len(set(nets)) == 1:
            # a dummy with every terminal on one net carries neither current nor charge
            continue
        count = round(value(params.get("m", "1")))
        totals = groups.get(group(nets, model, params))
        if totals is None or totals["fingers"] != count:
            raise ValueError(f"the unmerged netlist does not hold the {count} fingers of {name}")
        # a finger with drain and source on one net holds both its junctions there
        shares = 2 if nets[0] == nets[2] else 1
        sides = [f"{key}={totals[net, kind] / count / shares:.5g}"
                 for key, net, kind in (("ad", nets[0], "area"), ("as", nets[2], "area"),
                                        ("pd", nets[0], "perimeter"), ("ps", nets[2], "perimeter"))]
        # pre_layout=0 drops the extra gate overlap that the kit gives a schematic device
        lines.append(f"{name} {terminals} {model} w={params['w']} l={params['l']} m={count} {' '.join(sides)} "
                     "pre_layout=0")
    held = {names[net] for _, nets, _, _ in devices for net in nets} | set(order)
    floating = sorted({names[net] for _, nets, _ in capacitors for net in nets} - held)
    for name, nets, farads in capacitors:
        lines.append(f"{name} {names[nets[0]]} {names[nets[1]]} {farads:.5g}")
    # ngspice needs a dc path at every node, so wire pieces that touch no device leak to ground
    for index, net in enumerate(floating):
        lines.append(f"Rfloating{index} {net} {GROUND} 1e15")
    return "\n".join([f".subckt {cell} {' '.join(order)}"] + lines + [f".ends {cell}"]) + "\n"


def extract(cell, gds, schematic, output, work):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    if not Path(gds).is_file():
        raise FileNotFoundError(gds)
    order = ports(schematic, cell)
    Path(output).unlink(missing_ok=True)
    folder = Path(work) / cell
    folder.mkdir(parents=True, exist_ok=True)
    netlists = [folder / "merged.spice", folder / "fingers.spice"]
    for netlist in netlists:
        netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                          f"{pdk}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc", script.name],
                         cwd=folder, capture_output=True, text=True, timeout=MAGIC_SECONDS)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    if run.returncode or "SCRIPT FINISHED" not in run.stdout or not all(netlist.is_file() for netlist in netlists):
        raise RuntimeError(f"Magic did not extract {cell}; see {folder / 'extract.log'}")
    body = convert(netlists[0].read_text(), netlists[1].read_text(), cell, order)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {cell}, extracted by Magic from {gds} with parallel fingers merged and wiring "
                            f"capacitance only, written by layout/corr_mult_extract.py\n" + body)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds/{cell}.gds")
    parser.add_argument("--schematic", default="circuits/{cell}.spice")
    parser.add_argument("--output", default="build/extracted/merged/{cell}.spice")
    parser.add_argument("--work", default="build/extracted/merged/magic")
    arguments = parser.parse_args()
    for cell in arguments.cells:
        extract(cell, arguments.gds.format(cell=cell), arguments.schematic.format(cell=cell),
                arguments.output.format(cell=cell), arguments.work)
        print(f"wrote {arguments.output.format(cell=cell)}")


if __name__ == "__main__":
    sys.exit(main())
