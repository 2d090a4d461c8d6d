# ==========================================================================
#  sections.py  --  bench views of the section, made from hpf.spice
# ==========================================================================
"""Write the views of the section that the benches need, from the sources.

gm_lin_n_open and gm_lin_p_open bring each amplifier's SUM and GATE out as
ports. vddi_reg_open brings out the reference's core loop, from its
amplifier's output (PG) to the gates of the core mirror. hpf_open brings
out every loop of the section (amplifiers, buffers, out_sf, the VDDI
regulator and its reference) and the regulator's supply. hpf_plain has
every aux input at VM. Each change is made to one line found by pattern,
and the script stops if a pattern does not match exactly once, so that a
change to the sources cannot slip past the views.
"""
import re
import sys
from pathlib import Path

BANNER = """* ==========================================================================
*  sections.spice  --  bench views of the section
* ==========================================================================
* Written by mk/sections.py from spice/gm_lin_n.spice, spice/gm_lin_p.spice,
* spice/hpf.spice and the netlist of vddi_reg. Do not edit.
"""

HPF_OPEN_PORTS = ("in out iref pd hold vdd vss vddreg vm vmr vm_reg vddi "
                  "ba ba_fb bb bb_fb bc bc_fb "
                  "ga1_sum ga1_gate gac_sum gac_gate gb1_sum gb1_gate gbc_sum gbc_gate "
                  "gc1_sum gc1_gate gcc_sum gcc_gate os_sense os_gate ref_ret ref_fwd")
CORE_MIRROR = ("XMpa", "XMpb", "XMpc", "XMpt")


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


def subckt(name, ports, lines):
    return f".subckt {name} {ports}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def main(argv):
    if len(argv) != 3:
        fail("usage: python3 mk/sections.py SPICE_FOLDER VDDI_REG_NETLIST OUTPUT")
    folder, regulator, output = Path(argv[0]), Path(argv[1]), Path(argv[2])
    parts = [BANNER]

    # regulator with its reference loop open
    ports, lines = body(joined(regulator.read_text()), "vddi_reg")
    for device in CORE_MIRROR:
        lines = change(lines, rf"^({device} \S+) pg ", r"\1 pg_fb ")
    parts.append(subckt("vddi_reg_open", " ".join(ports + ["pg", "pg_fb"]), lines))

    # transconductors with the amplifier loops open
    for polarity in "np":
        ports, lines = body((folder / f"gm_lin_{polarity}.spice").read_text(), f"gm_lin_{polarity}")
        lines = change(lines, r"^xamp1(\s+)in(\s+)sum1 sum1 ", r"xamp1\1in\2sum1 gate1 ")
        lines = change(lines, r"^xampc(\s+)aux sumc sumc ", r"xampc\1aux sumc gatec ")
        parts.append(subckt(f"gm_lin_{polarity}_open", " ".join(ports + ["sum1", "gate1", "sumc", "gatec"]), lines))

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
