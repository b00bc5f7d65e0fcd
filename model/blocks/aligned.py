"""Block decks that draw the whole circuit's own devices at a mismatch sample."""

import re
from dataclasses import dataclass
from pathlib import Path

from model.blocks.ngspice import ROOT, BlockError, inline, run_text, say

# The kit draws each device's mismatch at parse time from one seeded stream, in the
# order in which the subcircuits are expanded. Each kit device takes a fixed share of
# that stream whatever its size, finger count or multiplier, counted here in calls of
# agauss written in a deck: probed at a mismatch sample by the drawn delvto of a MOSFET
# placed after each kind (tests/test_aligned.py probes them again on the installed kit).
DRAWS = {"sg13_lv_nmos": 24, "sg13_lv_pmos": 24, "cap_cmim": 2, "rppd": 3}
CIRCUIT = ROOT / "benches" / "modulator_dc.sp"

# Drawn parameters read back, as ngspice names them inside the kit's subcircuits
READ_BACK = {
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", ("delvto", "factuo", "w", "l")),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", ("delvto", "factuo", "w", "l")),
    "cap_cmim": ("c", "c1", ("scale",)),
    "rppd": ("n", "nr1", ("nsmm_rsh", "nsmm_w", "nsmm_l")),
}
PRINTS_A_LINE = 16

# The circuit's place of every instance that a block deck simulates, by the deck's own name
PLACES = {
    "dac1_elements": {"xdac1": "xcore.xint1.xdac1"},
    "loop_filter": {"xclocks": "xcore.xclocks", "xbias": "xcore.xbias", "xladder": "xcore.xladder",
                    "xint1": "xcore.xint1", "xint2": "xcore.xint2"},
    "ota_transfer": {"xbias": "xcore.xbias", "xchop1": "xcore.xint1.xchop", "xota1": "xcore.xint1.xota",
                     "xcmfb1": "xcore.xint1.xcmfb", "xota2": "xcore.xint2.xota", "xcmfb2": "xcore.xint2.xcmfb"},
    "dac2_weights": {"xdac2": "xcore.xint2.xdac2"},
    "int1_noise": {"xchop": "xcore.xint1.xchop", "xota": "xcore.xint1.xota", "xcop": "xcore.xint1.xcop",
                   "xcon": "xcore.xint1.xcon", "xcmfb": "xcore.xint1.xcmfb", "xcip": "xcore.xint1.xcip",
                   "xcin": "xcore.xint1.xcin"},
    "comparator_noise": {"xbias": "xcore.xbias", "xdrive": "xcore.xflash.xdrive", "xc14": "xcore.xflash.xc14"},
    "flash_trip": {"xclocks": "xcore.xclocks", "xbias": "xcore.xbias", "xladder": "xcore.xladder",
                   "xint2": "xcore.xint2", "xflash": "xcore.xflash"},
}


@dataclass
class Line:
    """One logical netlist line with the physical lines it came from."""
    text: str
    source: str
    control: bool = False


@dataclass
class Netlist:
    top: list
    subckts: dict


def logical_lines(text):
    """Lines with their continuations joined and comments dropped, each with its original text."""
    lines = []
    for physical in text.splitlines():
        stripped = physical.strip()
        if stripped.startswith("+") and lines:
            lines[-1].text += " " + code_of(stripped[1:])
            lines[-1].source += "\n" + physical
        else:
            lines.append(Line(code_of(stripped), physical))
    return lines


def code_of(text):
    """A line without its comment: a whole-line '*', or ' $' and ' ;' after the code."""
    if text.startswith("*"):
        return ""
    return re.split(r"\s[$;]", " " + text, maxsplit=1)[0].strip()


def parse(text):
    """Top-level lines and subcircuit definitions of a netlist, control blocks left out of both."""
    top, subckts = [], {}
    current, control = None, False
    for line in logical_lines(text):
        word = line.text.split()[0].lower() if line.text else ""
        if word == ".control":
            control = True
        if control:
            line.control = True
            top.append(line)
            control = word != ".endc"
            continue
        if word == ".subckt":
            current = line.text.split()[1].lower()
            subckts[current] = []
        elif word == ".ends":
            current = None
        elif current is not None:
            subckts[current].append(line)
        else:
            top.append(line)
    return Netlist(top, subckts)


def instance(line):
    """Name and subcircuit of an X line, or None for any other line."""
    words = line.text.split()
    if line.control or not words or words[0][0].lower() != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        raise BlockError(f"an instance without a subcircuit: {line.text}")
    return words[0].lower(), nodes[-1].lower()


def devices(lines, subckts, prefix=""):
    """Kit devices under lines in the order the kit draws them: (hierarchical name, kind)."""
    found = []
    for line in lines:
        named = instance(line)
        if named is None:
            continue
        name, subckt = named
        if subckt in subckts:
            found += devices(subckts[subckt], subckts, f"{prefix}{name}.")
        elif subckt in DRAWS:
            found.append((prefix + name, subckt))
        else:
            raise BlockError(f"{prefix}{name} is a {subckt}, a kit device whose share of the mismatch stream is "
                             f"not known; probe it as tests/test_aligned.py does and add it to DRAWS")
    return found


def circuit(netlist):
    """The whole circuit as the modulator bench simulates it, with the cells of the corner's netlist."""
    deck = parse(inline(CIRCUIT).partition("\n")[2])
    cells = parse(Path(netlist).read_text())
    return Netlist(deck.top, cells.subckts | deck.subckts)


def pads(kinds):
    """Pad instances for the devices of kinds, which draw as they do and simulate as nothing."""
    return [f"xpad_{name.replace('.', '_')} 0 draw_pad{DRAWS[kind]}" for name, kind in kinds]


def pad_cells():
    """One pad cell for each share of the stream: a grounded resistor whose value takes the agauss calls."""
    cells = []
    for count in sorted(set(DRAWS.values())):
        calls = " + ".join(["0*agauss(0, 1, 1)"] * count)
        cells += [f".subckt draw_pad{count} a", f"rpad a 0 '1 + {calls}'", f".ends draw_pad{count}"]
    return cells


def aligned(body, netlist, places):
    """Deck body whose instances come in the whole circuit's order, every circuit device it leaves out padded.

    places maps each of the deck's instances to its place in the circuit. A kit device
    of the deck's own, in no place of the circuit, comes after the circuit's last one.
    """
    deck = parse(body)
    whole = circuit(netlist)
    subckts = whole.subckts | deck.subckts
    placed, own = {}, []
    for line in deck.top:
        named = instance(line)
        if named is None:
            continue
        if named[0] in places:
            placed[places[named[0]]] = line
        elif devices([line], subckts):
            own.append(line)
    if missing := [name for name, place in places.items() if place not in placed]:
        raise BlockError(f"the deck has no instance {', '.join(missing)} to place in the circuit")

    # walk the circuit, taking the deck's instance at each placed name and padding the rest
    sequence = []

    def walk(lines, prefix):
        for line in lines:
            named = instance(line)
            if named is None:
                continue
            path = prefix + named[0]
            if path in placed:
                sequence.append(placed[path].source)
            elif any(place.startswith(path + ".") for place in placed):
                walk(subckts[named[1]], path + ".")
            else:
                sequence.extend(pads(devices([line], subckts, prefix)))

    walk(whole.top, "")
    # pads after the last placed instance are needed only ahead of the deck's own devices
    if not own:
        while sequence and sequence[-1].startswith("xpad_"):
            sequence.pop()
    lines = ["* instances in the whole circuit's order, each circuit device the deck leaves out padded"]
    lines += pad_cells() + sequence
    if own:
        lines += ["* the deck's own devices, after the circuit's"] + [line.source for line in own]

    # put the sequence where the deck's first instance stood
    moved = {id(line) for line in list(placed.values()) + own}
    text, inserted = [], False
    for line in deck.top:
        if id(line) in moved:
            if not inserted:
                text += lines
                inserted = True
            continue
        text.append(line.source)
    return with_subckts(body, text)


def deck(path, netlist, places):
    """Title and aligned body of a deck file."""
    title, _, body = Path(path).read_text().partition("\n")
    return title, aligned(body, netlist, places)


def with_subckts(body, top):
    """The deck's own subcircuit definitions, as they stood, ahead of its top-level lines."""
    definitions, inside = [], False
    for physical in body.splitlines():
        word = physical.strip().split()[0].lower() if physical.strip() else ""
        if word == ".subckt":
            inside = True
        if inside:
            definitions.append(physical)
        if word == ".ends":
            inside = False
    return "\n".join(definitions + top)


# Read-back of the drawn parameters

def read_back_lines(names):
    """A control block that prints the drawn parameters of every (name, kind) in names and quits."""
    vectors = []
    for name, kind in names:
        letter, inner, parameters = READ_BACK[kind]
        vectors += [f"@{letter}.{name}.{inner}[{parameter}]" for parameter in parameters]
    prints = [" ".join(vectors[start:start + PRINTS_A_LINE]) for start in range(0, len(vectors), PRINTS_A_LINE)]
    return [".control", "set numdgt=16"] + [f"print {line}" for line in prints] + ["quit", ".endc"]


def without_control(body):
    lines, control = [], False
    for physical in body.splitlines():
        word = physical.strip().split()[0].lower() if physical.strip() else ""
        if word == ".control":
            control = True
        if not control:
            lines.append(physical)
        if word == ".endc":
            control = False
    return "\n".join(lines)


def drawn(name, title, body, names, folder, header, netlist, files=None):
    """Drawn parameters of names in a parse of body, by the printed vector name."""
    control = read_back_lines(names)
    log = run_text(name, title, without_control(body) + "\n" + "\n".join(control), folder, header, netlist, files)
    values = dict(re.findall(r"(?m)^(@\S+) = (\S+)$", log))
    expected = [vector for line in control if line.startswith("print ") for vector in line.split()[1:]]
    if missing := [vector for vector in expected if vector not in values]:
        raise BlockError(f"{name} run printed no {missing[0]} ({len(missing)} of {len(expected)} missing)")
    return values


def deck_names(places, kinds):
    """The deck's name of each circuit device under one of places, as (deck name, circuit name, kind)."""
    names = []
    for circuit_name, kind in kinds:
        for deck_instance, place in places.items():
            if circuit_name.startswith(place + "."):
                names.append((deck_instance + circuit_name[len(place):], circuit_name, kind))
            elif circuit_name == place:
                names.append((deck_instance, circuit_name, kind))
    return names


def check(decks, folder, header, netlist):
    """Compare every device's drawn parameters in each deck with the whole circuit's, exactly.

    decks holds (name, body, places, files) of each aligned deck, files those written beside it. A parse of the whole
    circuit gives the reference. Returns the count of devices compared in each deck.
    """
    folder = Path(folder)
    whole = circuit(netlist)
    kinds = devices(whole.top, whole.subckts)
    title, _, body = inline(CIRCUIT).partition("\n")
    reference = drawn("read-back whole circuit", title, body, kinds, folder / "circuit", header, netlist)
    counts = {}
    for name, deck_body, places, files in decks:
        names = deck_names(places, kinds)
        if not names:
            raise BlockError(f"the {name} deck places no device of the circuit")
        values = drawn(f"read-back {name}", f"{name} read-back", deck_body, [(deck, kind) for deck, _, kind in names],
                       folder / name, header, netlist, files)
        differ = []
        for deck, whole_name, kind in names:
            letter, inner, parameters = READ_BACK[kind]
            for parameter in parameters:
                ours = values[f"@{letter}.{deck}.{inner}[{parameter}]"]
                theirs = reference[f"@{letter}.{whole_name}.{inner}[{parameter}]"]
                if ours != theirs:
                    differ.append(f"{deck} {parameter} {ours} against {whole_name} {theirs}")
        if differ:
            raise BlockError(f"the {name} deck draws {len(differ)} parameters unlike the whole circuit, "
                             f"first {differ[0]}")
        say(f"read-back: the {name} deck draws its {len(names)} devices as the whole circuit does")
        counts[name] = len(names)
    return counts
