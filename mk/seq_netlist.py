# ==========================================================================
#  seq_netlist.py  --  routed sequencer as a transistor netlist
# ==========================================================================
"""Usage: python3 mk/seq_netlist.py DEF SPEF CELL_SPICE_DIR OUT

Writes the placed cells of DEF as one .subckt of kit cells, with each
net's total capacitance from SPEF lumped to ground, and the kit's own
subcircuits of the cells used appended.
"""
import re
import sys
from collections import Counter
from pathlib import Path

PORTS = ["clk", "rst_n", "wake", "pd", "hold", "ready"]
SUPPLY_PORTS = {"POWER": "vdd", "GROUND": "vss"}
SUPPLY_PINS = {"VPWR", "VPB", "VGND", "VNB"}
DEVICE = re.compile(r"^[XxMmRrCcDd]\S*\s")


def fail(message):
    sys.exit(f"seq_netlist.py: {message}")


def def_statements(text, section):
    match = re.search(rf"^{section}\s+\d+\s*;(.*?)^END {section}", text, re.S | re.M)
    if not match:
        fail(f"no {section} section in the DEF")
    return [s.strip() for s in re.split(r";\s*(?=-\s|\Z)", match[1].strip()) if s.strip()]


def unescape(name):
    return name.replace("\\", "")


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", unescape(name).replace("]", ""))


def kit_cells(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", path.read_text(), re.S | re.M | re.I):
            body = [line for line in match[3].splitlines() if line.strip() and not line.startswith("*")]
            cells.setdefault(match[1], (match[2].split(), body, match[0]))
    return cells


def lumped_caps(spef_text):
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", spef_text, re.M))
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", spef_text, re.M)
    if not unit or unit[2] != "PF":
        fail("the SPEF gives no capacitance unit in PF")
    scale = float(unit[1]) * 1e-12
    caps = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef_text, re.M):
        caps[unescape(names.get(net, net))] = float(total) * scale
    return caps


def main(argv):
    if len(argv) != 4:
        fail(__doc__.strip().splitlines()[0])
    def_path, spef_path, cell_folder, out_path = argv
    def_text = Path(def_path).read_text()
    cells = kit_cells(cell_folder)
    caps = lumped_caps(Path(spef_path).read_text())

    # placed cells
    instances = []
    for statement in def_statements(def_text, "COMPONENTS"):
        fields = statement.split()
        instances.append((unescape(fields[1]), fields[2]))

    # signal nets, named as the ports where they reach one
    pins = {}
    nets = {}
    reach = Counter()
    for statement in def_statements(def_text, "NETS"):
        net = unescape(statement.split()[1])
        name = node_name(net)
        connections = statement.split("+")[0]
        for inst, pin in re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", connections):
            if inst == "PIN":
                if pin not in PORTS:
                    fail(f"net {net} reaches pin {pin}, which is not a port of hpf_seq")
                name = pin
            else:
                pins[(unescape(inst), pin)] = name
            reach[net] += 1
        if name in nets.values():
            fail(f"two nets are both named {name}")
        nets[net] = name

    # supplies by the pins of every cell
    supplies = {}
    for statement in def_statements(def_text, "SPECIALNETS"):
        use = re.search(r"\+\s*USE\s+(\w+)", statement)
        if not use or use[1] not in SUPPLY_PORTS:
            fail(f"special net {statement.split()[1]} is neither power nor ground")
        for pin in re.findall(r"\(\s*\*\s+(\S+)\s*\)", statement.split("+")[0]):
            supplies[pin] = SUPPLY_PORTS[use[1]]
    missing = sorted(set(PORTS) - set(nets.values()))
    if missing:
        fail(f"no net reaches port {', '.join(missing)}")

    # instance lines
    lines = []
    used = []
    left_out = Counter()
    for inst, master in instances:
        if master not in cells:
            fail(f"{inst} is a {master}, which the kit's SPICE does not hold")
        ports, body, _ = cells[master]
        if not any(DEVICE.match(line) for line in body):
            left_out[master] += 1
            continue
        nodes = []
        for port in ports:
            if port in supplies:
                nodes.append(supplies[port])
            elif port in SUPPLY_PINS:
                fail(f"supply pin {port} of {inst} reaches no special net")
            else:
                nodes.append(pins.get((inst, port), f"open_{node_name(inst)}_{port}"))
        lines.append(f"x{node_name(inst)} {' '.join(nodes)} {master}")
        if master not in used:
            used.append(master)

    # wire capacitance
    # A net with one pin is not routed, so the SPEF has no entry for it.
    cap_lines = []
    for net, name in nets.items():
        if net not in caps:
            if reach[net] > 1:
                fail(f"the SPEF has no capacitance of net {net}")
            continue
        if caps[net] > 0:
            cap_lines.append(f"cw_{name} {name} vss {caps[net]:.4e}")

    out = [
        f"* hpf_seq  routed sequencer from {Path(def_path).name} and {Path(spef_path).name}",
        "",
        "* The kit's cell netlists carry no junction areas, so diode leakage is",
        "* not counted.",
        "",
        f".subckt hpf_seq {' '.join(PORTS)} vdd vss",
        "",
        "* cells",
        *lines,
        "",
        "* wire capacitance from the SPEF, coupling taken to ground",
        *cap_lines,
        "",
        "* Cells with no devices are left out:",
        *(f"*   {count:4d} {master}" for master, count in sorted(left_out.items())),
        "",
        ".ends hpf_seq",
        "",
        "* kit cells used",
        *(cells[master][2] for master in used),
        "",
    ]
    Path(out_path).write_text("\n".join(out))
    print(f"seq_netlist.py: {len(lines)} cells, {sum(left_out.values())} left out, "
          f"{len(cap_lines)} wire capacitances")


if __name__ == "__main__":
    main(sys.argv[1:])
