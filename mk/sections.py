# ==========================================================================
#  sections.py  --  bench views of the section, made from hpf.spice
# ==========================================================================
"""Write the views of the section that the benches need, from the sources.

gm_lin_n_open and gm_lin_p_open bring each amplifier's SUM and GATE out as
ports. vddi_reg_open brings out the reference's core loop, from its
amplifier's output (PG) to the gates of the core mirror. All three are cut
from the project's own extractions, whose layouts label SUM1, SUMC and PG:
the gates of the devices on such a net move to a port of their own, and
the wiring stays on the amplifier's side. The pass device's source current
runs through VPASS there, for the regulator bench. hpf_open brings out every loop of
the section (amplifiers, buffers, out_sf, the VDDI regulator and its
reference) and the regulator's supply. hpf_plain has every aux input at VM.
Each change is made to lines found by pattern, and the script stops if a
pattern does not match as expected, or if the gates moved differ in model
or width from those that the schematic puts on the same joint, so that a
change to the sources cannot slip past the views.
"""
import re
import sys
from pathlib import Path

BANNER = """* ==========================================================================
*  sections.spice  --  bench views of the section
* ==========================================================================
* Written by mk/sections.py from spice/hpf.spice, the extractions of
* gm_lin_n, gm_lin_p and vddi_reg and their schematics. Do not edit.
"""

HPF_OPEN_PORTS = ("in out iref pd hold vdd vss vddreg vm vmr vm_reg vddi "
                  "ba ba_fb bb bb_fb bc bc_fb "
                  "ga1_sum ga1_gate gac_sum gac_gate gb1_sum gb1_gate gbc_sum gbc_gate "
                  "gc1_sum gc1_gate gcc_sum gcc_gate os_sense os_gate ref_ret ref_fwd")
CORE_MIRROR = ("XMpa", "XMpb", "XMpc", "XMpt")
AMPLIFIER_GATES = ("XMn", "XMp")
PASS_DEVICE = ("XMpass",)


def fail(message):
    sys.exit(f"sections.py: {message}")


def body(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$\n(.*?)^\.ends(?: {name})?\s*$", text)
    if not match:
        fail(f"no subcircuit {name}")
    lines = [line for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines[:1]):
        fail(f"{name} starts with a continuation line")
    return match.group(1).split(), lines


def change(lines, pattern, replacement):
    hits = [i for i, line in enumerate(lines) if re.match(pattern, line)]
    if len(hits) != 1:
        fail(f"{len(hits)} lines match {pattern!r}")
    lines = list(lines)
    lines[hits[0]] = re.sub(pattern, replacement, lines[hits[0]])
    return lines


def joined(text):
    # netlist lines with their continuations joined
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return "\n".join(lines)


def schematic_gates(text, name, devices, net):
    """Total width by model of DEVICES of schematic NAME with the gate on NET."""
    _, lines = body(joined(text), name)
    widths = {}
    for line in lines:
        fields = line.split()
        if fields[0] not in devices:
            continue
        if fields[2] != net:
            fail(f"{name}: {fields[0]} has its gate on {fields[2]}, not {net}")
        size = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        width = float(size["W"]) * float(size.get("m", 1)) * float(size.get("mult", 1))
        widths[fields[5]] = widths.get(fields[5], 0) + width
    if len(widths) == 0:
        fail(f"{name}: no device of {' '.join(devices)}")
    return widths


def cut_gates(lines, name, net, new, expected):
    """Move every MOS gate on NET of extraction NAME to NEW."""
    moved, widths = [], {}
    for i, line in enumerate(lines):
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        if fields[2] != net:
            continue
        size = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        width = float(size["w"]) * float(size.get("m", 1))
        widths[fields[5]] = widths.get(fields[5], 0) + width
        fields[2] = new
        lines[i] = " ".join(fields)
        moved.append(fields[0])
    if set(widths) != set(expected) or any(abs(widths[model] - expected[model]) > 1e-6 * expected[model] for model in expected):
        fail(f"{name}: gates on {net} are {widths}, the schematic has {expected}")
    return lines


def sense_source(lines, name, drain, expected):
    """Feed the MOS devices from VDD to DRAIN of extraction NAME through VPASS."""
    widths = {}
    for i, line in enumerate(lines):
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        if sorted((fields[1], fields[3])) != sorted((drain, "vdd")):
            continue
        size = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        widths[fields[5]] = widths.get(fields[5], 0) + float(size["w"]) * float(size.get("m", 1))
        fields[1 if fields[1] == "vdd" else 3] = "pass_source"
        lines[i] = " ".join(fields)
    if set(widths) != set(expected) or any(abs(widths[model] - expected[model]) > 1e-6 * expected[model] for model in expected):
        fail(f"{name}: devices from vdd to {drain} are {widths}, the schematic has {expected}")
    return lines + ["vpass vdd pass_source 0"]


def subckt(name, ports, lines):
    return f".subckt {name} {ports}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def main(argv):
    if len(argv) != 4:
        fail("usage: python3 mk/sections.py SPICE_FOLDER SCHEMATIC_FOLDER EXTRACTED_FOLDER OUTPUT")
    folder, schematics, extracted, output = (Path(arg) for arg in argv)
    parts = [BANNER]

    # regulator with its reference loop open
    expected = schematic_gates((schematics / "vddi_reg.spice").read_text(), "vddi_reg", CORE_MIRROR, "pg")
    ports, lines = body(joined((extracted / "vddi_reg.spice").read_text()), "vddi_reg")
    lines = cut_gates(lines, "vddi_reg", "pg", "pg_fb", expected)
    expected = schematic_gates((schematics / "vddi_reg.spice").read_text(), "vddi_reg", PASS_DEVICE, "gp")
    lines = sense_source(lines, "vddi_reg", "vddi", expected)
    parts.append(subckt("vddi_reg_open", " ".join(ports + ["pg", "pg_fb"]), lines))

    # transconductors with the amplifier loops open
    amplifiers = {net: schematic_gates((schematics / f"{amp}.spice").read_text(), amp, AMPLIFIER_GATES, "gate")
                  for net, amp in (("sum1", "inv_amp_1"), ("sumc", "inv_amp_c"))}
    for polarity in "np":
        name = f"gm_lin_{polarity}"
        ports, lines = body(joined((extracted / f"{name}.spice").read_text()), name)
        lines = cut_gates(lines, name, "sum1", "gate1", amplifiers["sum1"])
        lines = cut_gates(lines, name, "sumc", "gatec", amplifiers["sumc"])
        parts.append(subckt(f"{name}_open", " ".join(ports + ["sum1", "gate1", "sumc", "gatec"]), lines))

    ports, section = body((folder / "hpf.spice").read_text(), "hpf")
    if ports != "in out iref pd hold vdd vss".split():
        fail(f"hpf has ports {' '.join(ports)}")

    # every loop open
    lines = change(section, r"^xreg(\s+)vmr vddi pd vdd vss vddi_reg$",
                   r"xreg\1vm_reg vddi pd vddreg vss ref_ret ref_fwd vddi_reg_open")
    for buffer in "abc":
        lines = change(lines, rf"^xbuf{buffer}(\s+)([xy]) b{buffer} b{buffer} ", rf"xbuf{buffer}\1\2 b{buffer}_fb b{buffer} ")
    for gm, kind in (("a", "n"), ("b", "p"), ("c", "n")):
        lines = change(lines, rf"^(xg{gm}\s+.* ncas pcas) gm_lin_{kind}$",
                       rf"\1 g{gm}1_sum g{gm}1_gate g{gm}c_sum g{gm}c_gate gm_lin_{kind}_open")
    lines = change(lines, r"^(xout\s+.*) osense osense out_sf$", r"\1 os_sense os_gate out_sf")
    parts.append(subckt("hpf_open", HPF_OPEN_PORTS, lines))

    # plain comparison section
    lines = section
    for gm in "abc":
        lines = change(lines, rf"^xg{gm}(\s+)b{gm} b{gm} vm ", rf"xg{gm}\1b{gm} vm vm ")
    parts.append(subckt("hpf_plain", " ".join(ports), lines))

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(parts))


if __name__ == "__main__":
    main(sys.argv[1:])
