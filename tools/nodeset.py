#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nodeset.py : writes build/nodeset.inc from block operating points
# ------------------------------------------------------------------------------
"""Solve the channel's operating point block by block at the typical process
and temperature, at 3.0 and 3.6 V with 50 pA of leakage and at 3.3 V with
1 nA, and write it as one .nodeset for the benches, each node a straight line
in vdd and in the logarithm of the deck's leakage il.

Neither ngspice's DC nor its transient operating point converges for the whole
channel from scratch: the subthreshold reset loops defeat gmin and source
stepping. Each block alone converges, so the blocks are solved in signal order,
each fed with the levels that the previous ones gave, and the merged solution
is Newton's starting guess. Every bench still solves its own operating point at
its own corner. Run from the project root.
"""
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
WORK = ROOT / "build" / "nodeset"
CHANNEL_PORTS = {"in", "out", "inj", "tp1", "tp0", "vdd"}
LOOP_NETS = {"csa": "csafb", "pz": "pzfb", "sk1": "sk1d", "sk2": "sk2d"}

HEADER = """* block operating point, typical corner
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd={vdd} cinj_side=2.6u
.options method=gear reltol=2e-4 itl1=500
.include {root}/spice/bias.spice
.include {root}/spice/filter.spice
.include {root}/spice/core.spice
.include {root}/spice/opamp.spice
.include {root}/spice/buffer.spice
.include {root}/spice/sk.spice
Vdd vdd 0 {vdd}

* the core in two halves, each under the channel's instance name
.subckt core_csa in csa vref vgf vbpf vcp vcnf vsnf vdd vss
Xcsa   in   csa  vref vbpf vcp  vcnf vsnf vdd  vss  csa_core
Xfb    in   csa  vgf  csa_fb
.ends core_csa
.subckt core_pzc csa pz vrefpz vgf vbp vcp vcn vdd vss
Xnet   csa  vgf  vg   pz   vss  pzc_net
Xamp   vg   vrefpz pz vbp  vcp  vcn  vdd  vss  pzc_amp
.ends core_pzc
"""
SUPPLIES = (3.0, 3.6)
LEAKAGE = 50e-12
# The reset transistor moves the CSA output, and every level after it, by about
# n kT/q per e-fold of leakage. From a 50 pA guess, Newton fails at 1 pA and
# 1 nA in the slow corner and gmin stepping takes 20 s a solution, so the guess
# follows ln(il). il = 0 takes the 1 pA guess.
HIGH_LEAKAGE = 1e-9
ARRAYS = (1, 2, 4, 16)
BIAS_PORTS = {"vbp", "vcp", "vcn", "vbn", "vref", "vrefpz", "vgf"}
LOWEST_LEAKAGE = 1e-12

# block name, instance line as in the channel, nets driven from earlier blocks
BLOCKS = [
    ("bias", "Xbias vbp vcp vcn vbn vref vrefpz vgf vdd 0 bias", []),
    ("filter", "Xfilt vbp vbpf vcnf vsnf vdd 0 filter", ["vbp"]),
    ("csa", "Xcore in csa vref vgf vbpf vcp vcnf vsnf vdd 0 core_csa\nCdet in 0 3p\n"
            "Nleak in 0 darkcurrent\n.model darkcurrent leakage il={il}",
     ["vref", "vgf", "vbpf", "vcp", "vcnf", "vsnf"]),
    ("pzc", "Xcore csa pz vrefpz vgf vbp vcp vcn vdd 0 core_pzc", ["csa", "vrefpz", "vgf", "vbp", "vcp", "vcn"]),
    ("sk1", "Xsk1 pz sk1 sk1 0 0 vbn vdd 0 sk c1w=40.55u c1l=40.55u c2w=40.75u c2l=40.75u", ["pz", "vbn"]),
    ("sk2", "Xsk2 sk1 sk2 sk2 0 0 vbn vdd 0 sk c1w=49.40u c1l=49.40u c2w=29.90u c2l=29.90u", ["sk1", "vbn"]),
    ("buffer", "Xbuf sk2 out vbn vdd 0 buffer", ["sk2", "vbn"]),
]


def solve(name, instance, driven, levels, vdd, il):
    header = HEADER.format(models=MODELS, root=ROOT, vdd=vdd)
    sources = "".join(f"Vset_{net} {net} 0 {levels[net]:.9g}\n" for net in driven)
    deck = (header + sources + instance.format(il=f"{il:g}") + "\n.control\npre_osdi "
            f"{ROOT}/build/osdi/leakage.osdi\nset num_threads=1\nop\nprint all > {name}.txt\n.endc\n.end\n")
    (WORK / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=WORK, capture_output=True, text=True,
                         timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = run.stdout + run.stderr
    (WORK / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"source stepping failed|Transient op|rror", log):
        raise SystemExit(f"nodeset: the {name} operating point failed; see build/nodeset/{name}.log")
    solved = {}
    for line in (WORK / f"{name}.txt").read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and not re.search(r"[#(\[]", match.group(1)):
            solved[match.group(1)] = float(match.group(2))
    return solved


def shared(net):
    """A line or block that the array shares: the bias cell, the filter block
    and the lines between them and the pixels."""
    return "." not in net or net.startswith(("xbias.", "xfilt."))


def channel_name(net, instance="xchan"):
    """The net in the benches' Xchan, whose channel_loops instance is Xloops and
    whose pixel_loops instance is Xpix."""
    if net in CHANNEL_PORTS:
        return net
    if net in LOOP_NETS:
        return f"{instance}.{net}"
    if shared(net):
        return f"{instance}.xloops.{net}"
    return f"{instance}.xloops.xpix.{net}"


def opened_names(net):
    """The net in the stability bench, which instantiates channel_loops as Xchan
    and brings each loop's two sides out as top-level nets."""
    if net in CHANNEL_PORTS:
        return [net]
    if net in LOOP_NETS:
        return [net, LOOP_NETS[net]]
    if shared(net):
        return [f"xchan.{net}"]
    return [f"xchan.xpix.{net}"]


def array_names(net, pixels):
    """The net in an array bench: bias and filter at the top, pixels Xp0, Xp1 and
    so on with ports in0, out0, inj0, whose pixel_loops instance is Xloops."""
    if net in ("in", "out", "inj"):
        return [f"{net}{k}" for k in range(pixels)]
    if net in CHANNEL_PORTS:
        return [net]
    if net in LOOP_NETS:
        return [f"xp{k}.{net}" for k in range(pixels)]
    if shared(net):
        return [net]
    return [f"xp{k}.xloops.{net}" for k in range(pixels)]


def core_names(net, drawn):
    """The net in the core step bench, which instantiates bias, filter and core at
    the top and always simulates the extracted core; its inner nets are given
    only when the levels carry their extracted names."""
    if net in ("in", "csa", "pz"):
        return [net]
    if "." not in net and net not in CHANNEL_PORTS and net not in LOOP_NETS and not net.startswith("sk"):
        return [net]
    if net.startswith(("xbias.", "xfilt.")) or net == "xcore.vg" or (drawn and net.startswith("xcore.")):
        return [net]
    return []


def block_levels(vdd, il):
    levels = {}
    for name, instance, driven in BLOCKS:
        solved = solve(name, instance, driven, levels, vdd, il)
        for net, value in solved.items():
            if net.startswith("vset_") or net in driven:
                continue
            levels[net] = value
    return levels


def line(low, high, leaky):
    """The node as a + b vdd + c ln(il / 50 pA), through its solutions at the
    two supplies and at the middle supply with 1 nA."""
    slope = (high - low) / (SUPPLIES[1] - SUPPLIES[0])
    middle = sum(SUPPLIES) / 2
    log_slope = (leaky - (low + slope * (middle - SUPPLIES[0]))) / math.log(HIGH_LEAKAGE / LEAKAGE)
    text = f"{low - slope * SUPPLIES[0]:.6f}+{slope:.6f}*vdd"
    if abs(log_slope) >= 1e-4:
        text += f"{log_slope:+.6f}*ln(max(il,{LOWEST_LEAKAGE:g})/{LEAKAGE:g})"
    return f"{{{text}}}"


def write(path, comment, entries):
    path.write_text(f"* written by tools/nodeset.py: {comment}\n" + "".join(f".nodeset {entry}\n" for entry in entries))


# block solution prefix: the pixel's instance path, and the drawn cell that holds it
PIXEL_PLACES = {"xcore.": ("xcore.", "core"), "xsk1.": ("xshp.xsk1.", "shaper"),
                "xsk2.": ("xshp.xsk2.", "shaper"), "xbuf.": ("xbuf.", "buffer")}


def drawn_nets():
    """Each drawn cell that the channel configuration simulates, with the net
    names of its extracted netlist. The extraction flattens xcsa.f1 into xcsa_f1."""
    with open(ROOT / "signoff" / "telcharge.toml", "rb") as config:
        cells = tomllib.load(config).get("cell", [])
    drawn = {}
    for cell in cells:
        if not cell.get("layout"):
            continue
        netlist = ROOT / "build" / "extracted" / f"{cell['name']}.spice"
        if not netlist.is_file():
            raise SystemExit(f"nodeset: the channel simulates the drawn {cell['name']}, but {netlist} is missing")
        drawn[cell["name"]] = set(re.findall(r"[A-Za-z_][\w]*", netlist.read_text()))
    return drawn


def pixel_net(net, drawn):
    """A net of the block solutions as the pixel holds it, or None for an inner
    net that the extraction of a drawn cell has not kept."""
    for prefix, (place, cell) in PIXEL_PLACES.items():
        if net.startswith(prefix):
            break
    else:
        return net
    inner = place[place.index(".") + 1:] + net[len(prefix):]
    top = place[:place.index(".") + 1]
    if cell not in drawn:
        return top + inner
    flat = inner.replace(".", "_")
    return top + flat if flat in drawn[cell] else None


def resistor_nets():
    """Nets of the bias and filter schematics that only rppd segments touch,
    under their names in the block solutions."""
    nets = {}
    for path, prefix in ((ROOT / "spice" / "bias.spice", "xbias.xloops."), (ROOT / "spice" / "filter.spice", "xfilt.")):
        for line in path.read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not words[0].upper().startswith("X") or words[0].startswith("*"):
                continue
            model = next((word for word in words if word in ("rppd", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim")), None)
            terminals = words[1:3] if model in ("rppd", "cap_cmim") else words[1:-1]
            for net in terminals:
                only = nets.get(prefix + net, True)
                nets[prefix + net] = only and model == "rppd"
    return {net for net, only in nets.items() if only}


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK / "libs.tech" / "ngspice" / ".spiceinit", WORK / ".spiceinit")
    low, high = (block_levels(vdd, LEAKAGE) for vdd in SUPPLIES)
    leaky = block_levels(sum(SUPPLIES) / 2, HIGH_LEAKAGE)

    # Device-internal nodes (a kit MIM's plate, a resistor's thermal node) are
    # left out. ngspice stops on a nodeset expression for a node that a deck
    # lacks, where a plain number only warns.
    nets = [net for net in sorted(low) if net in high and net in leaky and net != "vdd"
            and not re.search(r"\.(dt|\d+)$", net)]
    # KLU, which the transient, dc and ac benches use, holds no matrix entry
    # for a net between two rppd segments and stops on a nodeset there, so no
    # nodeset names one. Newton solves such a net from its neighbours in one
    # step, since only linear resistors touch it.
    between = resistor_nets()
    nets = [net for net in nets if net not in between]
    drawn = drawn_nets()
    levels = {pixel_net(net, drawn): line(low[net], high[net], leaky[net]) for net in nets if pixel_net(net, drawn)}
    write(ROOT / "build" / "nodeset.inc", "channel operating point, typical process, line in vdd",
          [f"v({channel_name(net)})={value}" for net, value in levels.items()])

    entries = [f"v({name})={value}" for net, value in levels.items() for name in opened_names(net)]
    write(ROOT / "build" / "nodeset_open.inc", "operating point of the stability bench's opened channel", entries)

    entries = [f"v({name})={value}" for net, value in levels.items() for name in core_names(net, "core" in drawn)]
    write(ROOT / "build" / "nodeset_core.inc", "operating point of the core step bench", entries)

    # The start-up bench holds the bias cell alone as Xbias. Its operating
    # point at the final supply is bistable through the start-up logic, and at
    # ff, 3.0 V, 0 C it failed from ngspice's own start without this guess.
    # ngspice also starts a uic transient from the nodesets (the capacitors take
    # them as initial charge), so each node gets an initial condition of 0 V,
    # which a plain operating point ignores, and the ramp starts from zero.
    names = [net for net in levels if net.startswith("xbias.") or net in BIAS_PORTS]
    write(ROOT / "build" / "nodeset_bias.inc", "operating point of the bias cell alone, zero start for uic",
          [f"v({net})={levels[net]}" for net in names])
    with open(ROOT / "build" / "nodeset_bias.inc", "a") as guess:
        guess.writelines(f".ic v({net})=0\n" for net in names)

    for pixels in ARRAYS:
        entries = [f"v({name})={value}" for net, value in levels.items() for name in array_names(net, pixels)]
        write(ROOT / "build" / f"nodeset_array{pixels}.inc", f"operating point of {pixels} pixels on one bias and filter",
              entries)
    return 0


if __name__ == "__main__":
    sys.exit(main())
