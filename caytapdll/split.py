# Supply current split of the held loop

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from caytapdll import edges, lock, lockfig, loopdeck, rawfile, supply

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
KIT_MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
NETLISTS = ("dll_bias.spice", "dll_idac.spice", "dll_line.spice", "dll_pd.spice")
TOP = "dll.spice"
SUPPLY = "vdd"
GROUND = "0"
FEED = "rsup"
SUPPLY_SOURCE = "vsup"
MAX_STEP = 100e-12
SUM_TOLERANCE = 0.01
NODE_COUNT = {"b": 2, "c": 2, "d": 2, "e": 4, "g": 4, "i": 2, "l": 2, "r": 2, "v": 2}
LINE = "xdut.xline"

# the settings that signoff gives every run; multi-finger devices bin right only under hsa
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")

# Branch of every element on the supply, first match wins. A held code ties the IDAC inputs
# and the boost input to the rails, so a cell whose input sits on vdd is on.
BRANCHES = [
    (r"xdut\.xline\.xbias\.xr\d", "tracking resistor"),
    (r"xdut\.xline\.xbias\.x(nm[12]|pd1|sa[np])$", "pbias leg, always on"),
    (r"xdut\.xline\.xbias\.x(nm[3-8]|pd[2-4]|sb[np])$", "pbias leg, boost"),
    (r"xdut\.xline\.xbias\.x(nr[12]|pr|sr[np])$", "pbuf copy leg"),
    (r"xdut\.xline\.xbias\.xservo\.", "nbuf servo"),
    (r"xdut\.xline\.x(\d+)\.", "stage {0}"),
    (r"xdut\.xline\.xsw1\.", "switching dummy 1"),
    (r"xdut\.xline\.xsw\.", "switching dummy 2"),
    (r"xdut\.xline\.xld\.", "load-only dummy"),
    (r"xdut\.xline\.xld[ab]\.", "load-only dummy loads"),
    (r"xdut\.xline\.xtsw1\.xt[ab]\.", "switching dummy 1 tap buffers"),
    (r"xdut\.xline\.xtsw\.xt[ab]\.", "switching dummy 2 tap buffers"),
    (r"xdut\.xline\.xt\d+\.xt[ab]\.", "tap buffers"),
    (r"xdut\.xline\.xt\w*\.xd[ab]\.", "gate dummies"),
    (r"xdut\.xline\.xt(0|16)\.xsb\.", "sense buffers"),
    (r"xdut\.xline\.xt0\.xca\.", "clock buffer"),
    (r"xdut\.xline\.xt16\.xca\.", "clock buffer dummy of stage 16"),
    (r"xdut\.xline\.x(pi1|ni1|pi2|ni2|pt|nt)$", "input buffer and splitter"),
    (r"xdut\.xidac\.x(base|unary\d+|binary\d+)$", "IDAC cells"),
    (r"xdut\.xbias\.", "IDAC bias"),
    (r"xdut\.xpd\.", "detector"),
    (r"xs\d+$", "samplers"),
    (r"xs(late|clk)$", "detector and clock loads"),
    (r"cw\w+$", "wiring"),
]

# The extracted line is flat, but Magic names the inner nodes by their schematic path
# (xt9_xta_sp). Its elements go by the model and the nodes other than the rails, written as
# "model node node", first match wins. Devices with no inner node (gate-only dummies, the
# input buffer, the servo's coarse feed) go by the line's own nets.
LINE_NODES = [
    (r"^sky130_fd_pr__res_", "tracking resistor"),
    (r" xbias_xservo_", "nbuf servo"),
    (r" xbias_pa[np]( |$)", "pbias leg, always on"),
    (r" xbias_pb[np]( |$)", "pbias leg, boost"),
    (r" xbias_rb[np]( |$)", "pbuf copy leg"),
    (r" x(\d+)_", "stage {0}"),
    (r" xsw1_", "switching dummy 1"),
    (r" xsw_", "switching dummy 2"),
    (r" xld_", "load-only dummy"),
    (r" xtsw1_xt[ab]_", "switching dummy 1 tap buffers"),
    (r" xtsw_xt[ab]_", "switching dummy 2 tap buffers"),
    (r" xt\d+_xt[ab]_", "tap buffers"),
    (r" xt(0|16)_xsb_", "sense buffers"),
    (r" xt0_xca_", "clock buffer"),
    (r" xt16_xca_", "clock buffer dummy of stage 16"),
    (r"^\S+ nbuf pbias$", "nbuf servo"),
    (r" (ref|refb|spa|spb)( |$)", "input buffer and splitter"),
    (r"^\S+ ld[ab]$", "load-only dummy loads"),
    (r"^\S+ (s\d+[ab]|d[ab]|ds[ab])$", "gate dummies"),
]

# branches that return their current through vss of their own
GROUND_BRANCHES = ("IDAC cells on", "IDAC cells off")

# Probes inside the bias, off the supply: (path, node, name, diode). The node is cut at the
# element and an ammeter carries the current from the cut into the node. A probe with a
# diode node cuts only the devices whose gate and one channel end sit on it, so it finds the
# same diodes in the extracted line.
PROBES = [
    (r"xdut\.xidac\.", "xdut.ictl", "idac_out", None),
    (r"xdut\.xline\.", GROUND, "diode", "xdut.ictl"),
    (r"xdut\.xline\.", GROUND, "nbuf_diode", f"{LINE}.nbuf"),
]

# Drawn wiring of the line as the design benches carry it: each stage output with a fifth
# coupling the halves, and the sense wires inside the core. The bias lines take the extracted
# coupling of each stage line to its buffer line and the rest of each line's capacitance on
# one rail.
STAGE_OUTPUTS = ([("dsa", "dsb"), ("da", "db")] + [(f"s{k}a", f"s{k}b") for k in range(17)]
                 + [("lda", "ldb")])
BIAS_WIRING = [
    ("xdut.ictl", GROUND, "113f"),
    (f"{LINE}.pbias", SUPPLY, "192f"),
    (f"{LINE}.nbuf", GROUND, "153f"),
    (f"{LINE}.pbuf", SUPPLY, "246f"),
    ("xdut.ictl", f"{LINE}.nbuf", "79f"),
    (f"{LINE}.pbias", f"{LINE}.pbuf", "73f"),
    ("xdut.s0", GROUND, "20f"),
    ("xdut.s16", GROUND, "20f"),
]


@dataclass
class Variant:
    about: str
    omit: str = ""
    drop: tuple = ()
    gates_on: str = ""
    options: str = loopdeck.HOLD_OPTIONS


# one change each against the line as it stands
VARIANTS = {
    "base": Variant("the line as it stands"),
    "boost_on": Variant("pbias leg boost group on, as during the search",
                        gates_on=r"xdut\.xline\.xbias\.xsb[np]$"),
    "idac_off_down": Variant("IDAC cells that are off left out", drop=("IDAC cells off",)),
    "dummy_taps_off": Variant("first switching dummy stage without its tap loads",
                              omit=r"xdut\.xline\.xtsw1\."),
}


class SplitError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    params: list
    body: list


@dataclass
class Leaf:
    path: str
    letter: str
    nodes: list
    tail: list

    def line(self):
        name = self.path if "." not in self.path else f"{self.letter}.{self.path}"
        return " ".join([name] + self.nodes + self.tail)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SplitError(f"continuation without a line before it: {stripped}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_library(texts):
    library = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise SplitError(f"nested .subckt {words[1]} in {current.name}")
                ports = [word for word in words[2:] if "=" not in word]
                params = [word for word in words[2:] if "=" in word]
                current = Subckt(words[1].lower(), ports, params, [])
            elif keyword == ".ends":
                if current is None:
                    raise SplitError(".ends without .subckt")
                library[current.name] = current
                current = None
            elif current is not None:
                current.body.append(words)
            else:
                raise SplitError(f"line outside a subcircuit: {line}")
    if current is not None:
        raise SplitError(f"subcircuit {current.name} has no .ends")
    return library


def instance_parts(words):
    # the subcircuit name is the last word before the first parameter
    settings = [index for index, word in enumerate(words) if "=" in word]
    end = settings[0] if settings else len(words)
    if end < 2:
        raise SplitError(f"instance without a subcircuit: {' '.join(words)}")
    return words[1:end - 1], words[end - 1], words[end:]


def flatten(body, library, keep=(), prefix="", mapping=None):
    mapping = mapping or {}
    leaves = []
    for words in body:
        if words[0].startswith("."):
            raise SplitError(f"control line inside a netlist: {' '.join(words)}")
        letter = words[0][0].lower()
        path = f"{prefix}.{words[0]}" if prefix else words[0]

        def place(node):
            if node == GROUND or not prefix:
                return node
            return mapping.get(node, f"{prefix}.{node}")

        if letter == "x":
            nodes, model, settings = instance_parts(words)
            nodes = [place(node) for node in nodes]
            cell = library.get(model.lower())
            if cell is None or cell.name in keep:
                leaves.append(Leaf(path, letter, nodes, [model] + settings))
                continue
            if settings or cell.params:
                raise SplitError(f"{path}: parameters of {cell.name} can't be flattened")
            if len(nodes) != len(cell.ports):
                raise SplitError(f"{path}: {len(nodes)} nodes for the {len(cell.ports)} "
                                 f"ports of {cell.name}")
            leaves += flatten(cell.body, library, keep, path, dict(zip(cell.ports, nodes)))
        elif letter in NODE_COUNT:
            count = NODE_COUNT[letter]
            if len(words) < count + 2:
                raise SplitError(f"{path}: too few words for an element")
            leaves.append(Leaf(path, letter, [place(node) for node in words[1:count + 1]],
                               words[count + 1:]))
        else:
            raise SplitError(f"{path}: element type '{letter}' is not handled")
    return leaves


def line_branch_of(leaf):
    if leaf.letter == "c":
        return "wiring"
    inner = sorted({node.rsplit(".", 1)[-1] for node in leaf.nodes} - {SUPPLY, GROUND})
    signature = " ".join(leaf.tail[:1] + inner)
    for pattern, name in LINE_NODES:
        match = re.search(pattern, signature)
        if match:
            return name.format(*match.groups())
    raise SplitError(f"{leaf.path} ({signature}) is on the supply but in no branch")


def branch_of(leaf, extracted=False):
    if extracted and leaf.path.startswith(f"{LINE}."):
        return line_branch_of(leaf)
    for pattern, name in BRANCHES:
        match = re.match(pattern, leaf.path)
        if match:
            if name == "IDAC cells":
                # inputs are the fifth node of dll_idac_cell
                return "IDAC cells on" if leaf.nodes[4] == SUPPLY else "IDAC cells off"
            return name.format(*match.groups())
    raise SplitError(f"{leaf.path} is on the supply but in no branch")


def node_name(branch, rail):
    return f"{rail}_" + re.sub(r"\W+", "_", branch)


def ammeter(branch, rail):
    return f"v{rail}_" + re.sub(r"\W+", "_", branch)


def split_leaves(leaves, variant, extracted=False):
    kept = []
    branches = []
    for leaf in leaves:
        if variant.omit and re.match(variant.omit, leaf.path):
            continue
        if leaf.path == FEED or SUPPLY not in leaf.nodes and GROUND not in leaf.nodes:
            kept.append(leaf)
            continue
        try:
            branch = branch_of(leaf, extracted)
        except SplitError:
            if SUPPLY in leaf.nodes:
                raise
            branch = None
        if branch in variant.drop:
            continue
        if branch is not None and SUPPLY in leaf.nodes:
            leaf.nodes = [node_name(branch, "vdd") if node == SUPPLY else node
                          for node in leaf.nodes]
            if branch not in branches:
                branches.append(branch)
        if branch in GROUND_BRANCHES:
            leaf.nodes = [node_name(branch, "vss") if node == GROUND else node
                          for node in leaf.nodes]
        kept.append(leaf)
    return kept, branches


def is_diode(leaf, gate):
    return (leaf.letter == "x" and len(leaf.nodes) == 4 and leaf.nodes[1] == gate
            and gate in (leaf.nodes[0], leaf.nodes[2]))


def probe_leaves(leaves, strict=True):
    # a variant may take out what a probe cuts, so only the base line needs every probe
    probes = []
    for pattern, node, name, diode in PROBES:
        cut = f"{node}_{name}" if node != GROUND else f"vss_{name}"
        hits = 0
        for leaf in leaves:
            if diode is not None and not is_diode(leaf, diode):
                continue
            if re.match(pattern, leaf.path) and node in leaf.nodes:
                leaf.nodes = [cut if each == node else each for each in leaf.nodes]
                hits += 1
        if hits:
            probes.append((f"vp_{name}", cut, node))
        elif strict:
            raise SplitError(f"probe {name} finds no element on {node}")
    return probes


def wiring_lines():
    lines = []
    for a, b in STAGE_OUTPUTS:
        lines += [f"cw{a} {LINE}.{a} 0 4.4f", f"cw{b} {LINE}.{b} 0 4.6f",
                  f"cw{a}{b} {LINE}.{a} {LINE}.{b} 1.55f"]
    for index, (a, b, value) in enumerate(BIAS_WIRING):
        lines.append(f"cwbias{index} {a} {b} {value}")
    return lines


def build_deck(header, spice, fref, code, raw_path, variant="base", split=True, cycles=60,
               line=None):
    if variant not in VARIANTS:
        raise SplitError(f"unknown variant {variant}: known are {', '.join(VARIANTS)}")
    chosen = VARIANTS[variant]
    if line is not None and variant != "base":
        raise SplitError("the variants change the schematic line, so an extracted line runs "
                         "only as it stands")
    spice = Path(spice)
    texts = []

    # an extracted dll_line comes last and replaces the schematic's
    for path in [spice / name for name in NETLISTS + (TOP,)] + ([Path(line)] if line else []):
        if not path.is_file():
            raise SplitError(f"{path} does not exist")
        texts.append(path.read_text())
    library = read_library(texts)
    if "dll" not in library or "dll_idac_cell" not in library:
        raise SplitError(f"{spice} holds no dll or dll_idac_cell subcircuit")
    if line is not None and "dll_line" not in read_library(texts[-1:]):
        raise SplitError(f"{line} holds no dll_line subcircuit")

    # take the lock bench's held-code top and drop its includes of the netlists
    netlist_include = spice / "netlist.spice"
    top = loopdeck.top_lines(header, netlist_include, spice / TOP, fref, "{vdd}",
                             bench_supply="vbench", code=code)
    dropped = {f".include {netlist_include}", f".include {spice / TOP}"}
    directives = [line for line in top if line.startswith(".") and line not in dropped]
    body = [words.split() for words in logical_lines("\n".join(top))
            if not words.startswith(".")]
    body += [words.split() for words in (wiring_lines() if line is None else [])]
    body.append("vbench vbench 0 {vdd}".split())

    leaves = flatten(body, library, keep=("dll_idac_cell",))
    names = [leaf.line().split()[0].lower() for leaf in leaves]
    if len(set(names)) != len(names):
        raise SplitError("flattening gave two elements the same name")

    # turn the chosen switches on by tying their gates to vdd
    if chosen.gates_on:
        switches = [leaf for leaf in leaves if re.match(chosen.gates_on, leaf.path)]
        if not switches:
            raise SplitError(f"variant {variant} finds no switch to turn on")
        for leaf in switches:
            leaf.nodes[1] = SUPPLY

    probes = []
    branches = []
    if split:
        leaves, branches = split_leaves(leaves, chosen, line is not None)
        probes = probe_leaves(leaves, variant == "base")
    elif chosen.omit or chosen.drop:
        raise SplitError(f"variant {variant} needs the split")

    cell = library["dll_idac_cell"]
    lines = [f"caytapdll supply split at code {code}, {chosen.about}"
             + ("" if split else ", no split") + ("" if line is None else ", extracted line"),
             *directives,
             f".include {KIT_CELLS}",
             "",
             " ".join([".subckt", cell.name] + cell.ports + cell.params),
             *(" ".join(words) for words in cell.body),
             ".ends",
             ""]
    lines += [leaf.line() for leaf in leaves]

    # ammeters: one a supply branch, then the returns to vss and the bias probes
    meters = [(ammeter(branch, "vdd"), SUPPLY, node_name(branch, "vdd")) for branch in branches]
    meters += [(ammeter(branch, "vss"), node_name(branch, "vss"), GROUND)
               for branch in GROUND_BRANCHES if branch in branches]
    meters += probes
    lines += [""] + [f"{name} {plus} {minus} 0" for name, plus, minus in meters]
    probed = [name for name, _, _ in meters[len(branches):]]
    saved = [f"i({SUPPLY_SOURCE})"] + [f"i({name})" for name, _, _ in meters]
    saved += [f"v({node})" for node in ("xdut.ictl", f"{LINE}.pbias", f"{LINE}.nbuf",
                                        f"{LINE}.pbuf")]
    saved += [f"v(tap_{half}{tap})" for tap in lockfig.CHAIN for half in "pn"]

    lines += ["", chosen.options,
              ".control",
              "save " + " ".join(saved),
              f"tran {MAX_STEP:g} {cycles / fref:.6e} 0 {MAX_STEP:g}",
              f"write {raw_path} " + " ".join(saved),
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), branches, probed


def current(waves, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in waves:
            return waves[name]
    raise SplitError(f"{waves.path} holds no current of {source}")


def window_means(waves, branches, fref, first, last):
    start, end = first / fref, last / fref
    total = -supply.mean_current(waves.time, current(waves, SUPPLY_SOURCE), start, end)
    means = {}
    for branch in branches:
        means[branch] = supply.mean_current(waves.time, current(waves, ammeter(branch, "vdd")),
                                            start, end)
    return total, means


def check_sum(total, means):
    if total <= 0:
        raise SplitError(f"the supply delivers {total * 1e6:.3f} uA, not a positive current")
    error = (sum(means.values()) - total) / total
    if abs(error) > SUM_TOLERANCE:
        raise SplitError(f"the branches sum to {sum(means.values()) * 1e6:.2f} uA against "
                         f"{total * 1e6:.2f} uA from the supply ({100 * error:+.2f} %)")
    return error


def largest_drift(previous, present):
    # the branch whose mean moved most between two windows, as (branch, change)
    if set(previous) != set(present) or not present:
        raise SplitError("the two windows hold different branches")
    branch = max(present, key=lambda name: abs(present[name] - previous[name]))
    return branch, present[branch] - previous[branch]


def line_delay(waves, fref):
    # tap 0 to tap 16 on the last edge that reaches tap 16
    found = lockfig.line_edges(waves)
    if len(found) == 0:
        raise SplitError("no edge runs from tap 0 to tap 16")
    return float(found[-1, -1] - found[-1, 0]) * fref


def typical_header():
    # the typical corner as signoff sets it, through the kit's .lib, which costs about 12 s
    if not KIT_MODELS.is_file():
        raise SplitError(f"{KIT_MODELS} does not exist")
    return f".lib {KIT_MODELS} tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def run(arguments):
    work = Path(arguments.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if arguments.header:
        header = Path(arguments.header).resolve()
    else:
        header = work / "header_tt.spice"
        header.write_text(typical_header())
    if not header.is_file():
        raise SplitError(f"{header} does not exist")
    (work / ".spiceinit").write_text(SPICEINIT)
    raw = work / "split.raw"
    raw.unlink(missing_ok=True)
    line = Path(arguments.line).resolve() if arguments.line else None
    text, branches, probed = build_deck(header, Path(arguments.spice).resolve(), arguments.fref,
                                        arguments.code, raw, arguments.variant,
                                        not arguments.whole, arguments.cycles, line)
    print(f"split: {VARIANTS[arguments.variant].about}, code {arguments.code}, "
          f"{arguments.fref / 1e6:g} MHz, {arguments.cycles} cycles", flush=True)
    cpu = lock.run_ngspice(work, "split.sp", text, "split")
    waves = rawfile.read(raw)

    # compare the last window with the one before it
    last = arguments.cycles
    first = last - arguments.window
    earlier_total, earlier = window_means(waves, branches, arguments.fref,
                                          first - arguments.window, first)
    total, means = window_means(waves, branches, arguments.fref, first, last)
    print(f"split: cycles {first} to {last}; the window before it gave "
          f"{earlier_total * 1e6:.2f} uA")
    for node in ("xdut.ictl", f"{LINE}.pbias", f"{LINE}.nbuf", f"{LINE}.pbuf"):
        values = waves[node]
        print(f"split: v({node}) {values[0]:.4f} V at the start, "
              f"{values[-1]:.4f} V at the end")
    for branch in branches:
        print(f"branch {branch} = {means[branch] * 1e6:.3f} uA")
    if branches:
        for source in probed:
            value = supply.mean_current(waves.time, current(waves, source),
                                        first / arguments.fref, last / arguments.fref)
            print(f"probe {source} = {value * 1e6:.3f} uA")
        error = check_sum(total, means)
        branch, change = largest_drift(earlier, means)
        print(f"split: the branches sum to {sum(means.values()) * 1e6:.2f} uA "
              f"({100 * error:+.3f} % of the supply)")
        print(f"split: largest change from the window before: {branch}, "
              f"{change * 1e6:+.3f} uA")
    print(f"delay_periods = {line_delay(waves, arguments.fref):.4f}")
    print(f"idd_ua = {total * 1e6:.2f}")
    print(f"drift_ua = {(total - earlier_total) * 1e6:.3f}")
    print(f"cpu_s = {cpu:.0f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current split of the held loop")
    parser.add_argument("--header", help="model header of a signoff run at tt; the kit's "
                        ".lib at tt if left out")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the netlists")
    parser.add_argument("--fref", type=float, default=40e6)
    parser.add_argument("--code", type=int, default=498)
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--window", type=int, default=4)
    parser.add_argument("--variant", default="base", choices=sorted(VARIANTS))
    parser.add_argument("--whole", action="store_true", help="no ammeters")
    parser.add_argument("--line", help="extracted dll_line netlist in place of the schematic")
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (SplitError, lock.LockError, supply.SupplyError, rawfile.RawFileError,
            loopdeck.DeckError, edges.EdgeError) as error:
        print(f"split: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
