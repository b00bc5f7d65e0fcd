"""Generator of the two OTA loop benches, ota1_loop.sp and ota2_loop.sp.

Run it from the project root (make benches) after a change to the OTA's
integrator networks; the benches are committed as it writes them. OTA2's bench
carries the front of the flash, which it copies from the comparator cell, so a
change to that cell needs the benches written again. With --whole-flash the
OTA2 bench carries the whole flash instead, the form that the front is checked
against.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# first integrator output load per side, equal to the integrator's xcop and xcon
OUTPUT_LOAD_FF = 1250

# wire load on each OTA1 pin between the quads and the OTA, as in the integrator
QUAD_WIRE_FF = 5

# chopper logic nodes and their levels with chop and both phases low, phase 2d high
CHOPPER_HELD = [("chopb", 1), ("held", 0), ("heldb", 1), ("heldf", 0), ("state", 0), ("stateb", 1), ("statef", 0),
                ("ss", 1), ("csb", 0), ("cs", 1), ("sx", 0), ("cxb", 1), ("cx", 0), ("opens", 1), ("opensb", 0),
                ("takes", 0), ("takesb", 1), ("phi2b_local", 1), ("phi2db_local", 0)]

CORE_DEVICES = [("xm3c", "n"), ("xm4c", "n"), ("xm11", "n"), ("xm12", "n"), ("xm13", "p"), ("xm14", "p"),
                ("xmb", "p"), ("xmt", "p"), ("xm1", "p"), ("xm2", "p"), ("xm3", "n"), ("xm4", "n"),
                ("xm5", "n"), ("xm6", "n"), ("xm7", "p"), ("xm8", "p"), ("xm9", "p"), ("xm10", "p")]
BIAS_DEVICES = [("xmnf", "p"), ("xmn", "n"), ("xmpf", "n"), ("xmp", "p")]
# OTA2 sets vbcm with one controlled-sink finger as a diode, OTA1 with a
# quarter-scale replica of a folding node
OTA_DEVICES = {1: CORE_DEVICES + [("xrt", "p"), ("xrip", "p"), ("xrin", "p"), ("xrl", "p"), ("xrc", "p"),
                                  ("xrs", "n"), ("xrcd", "n")] + BIAS_DEVICES,
               2: CORE_DEVICES + [("xmrf", "p"), ("xmr", "n")] + BIAS_DEVICES}


# the fifteen comparators of the flash, each of which OTA2 sees through its own I2 switches
COMPARATORS = 15

# gain stage inputs held at vcmi at DC, per comparator
STAGE_HOLD_OHM = 1e9

# comparator devices that OTA2 sees in phase 2: the I2 and tap switches, the input
# capacitors and clamps, and both gain stages; the latch sits behind the coupling
# capacitors and is left out
FRONT_DEVICES = ("xs1pn", "xs1pp", "xs1nn", "xs1np", "xs2pn", "xs2pp", "xs2nn", "xs2np", "xcip", "xcin",
                 "xazp", "xazn", "xpt", "xpa", "xpb", "xr1p", "xr1n", "xqt", "xqa", "xqb", "xr2p", "xr2n",
                 "cw_op", "cw_on", "cw_dp", "cw_dn")
I2_SWITCHES = ("xs1pn", "xs1pp", "xs1nn", "xs1np")


def cell_devices(path, subckt):
    """Devices of one subcircuit by instance name, each as its nodes and the rest of its line, comments
    dropped."""
    devices, inside = {}, False
    for raw in (ROOT / path).read_text().splitlines():
        line = re.split(r"\s\$", raw)[0].strip()
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xc":
            parameters = [i for i, word in enumerate(words) if "=" in word] or [len(words)]
            count = 3 if words[0][0] == "c" else parameters[0] - 1
            devices[words[0]] = (words[1:count], words[count:])
    return devices


def copied(devices, names, nodes, suffix, multiple=1):
    """Copies of cell devices, ports renamed by nodes and internal nodes given the suffix; a copy
    stands for multiple devices in parallel."""
    lines = []
    for name in names:
        pins, rest = devices[name]
        pins = [nodes.get(pin, f"{pin}{suffix}") for pin in pins]
        if name[0] == "c":
            value = rest[0]
            rest = [f"{float(value[:-1]) * multiple:g}{value[-1]}"] + rest[1:]
        elif multiple > 1:
            rest = rest + [f"m={multiple}"]
        lines.append(" ".join([f"{name}{suffix}"] + pins + rest))
    return lines


def operating_table(instance, ota):
    """Control lines that echo each OTA device's margin to saturation."""
    lines = []
    for device, kind in OTA_DEVICES[ota]:
        probe = f"@n.{instance}.{device}.nsg13_lv_{kind}mos"
        lines += [f"let vds = abs({probe}[vds])",
                  f"let vdsat = {probe}[vdss]",
                  "let margin = vds - vdsat",
                  f"let id = abs({probe}[ids])*1e6",
                  f"let gm = {probe}[gm]*1e6",
                  f"let ro = 1e-3/{probe}[gds]",
                  f'echo "{device:5s} vds $&vds vdsat $&vdsat margin $&margin id_uA $&id gm_uS $&gm ro_k $&ro"']
    return "\n".join(lines) + "\n"


def side(c_ff):
    return (-0.16 + math.sqrt(0.0256 + 6 * c_ff)) / 3

def cap(name, a, b, c_ff, why=None):
    s = f"{side(c_ff):.3f}u"
    line = f"{name} {a} {b} cap_cmim w={s} l={s}"
    return line + (f"   $ {why}" if why else "")

def mos(name, d, g, s, b, typ, w, l=0.13):
    m = 'sg13_lv_nmos' if typ == 'n' else 'sg13_lv_pmos'
    a = w * 0.34; p = 2 * (w + 0.34)
    return f"{name} {d} {g} {s} {b} {m} w={w:g}u l={l:g}u ad={a:.3g}p as={a:.3g}p pd={p:.3g}u ps={p:.3g}u"

def tg(name, a, b, on, wn=4, wp=4):
    gn, gp = ('vdd', '0') if on else ('0', 'vdd')
    return [mos(name + 'n', a, gn, b, '0', 'n', wn), mos(name + 'p', a, gp, b, 'vdd', 'p', wp)]

def network(ota, ph, whole_flash=False):
    """one OTA in one phase network, with the loop probe of every injection"""
    k = f"{ph}"
    L = []
    ib = 30 if ota == 1 else 20
    ci = 2500 if ota == 1 else 1000
    L.append(f"* phase {ph} network")
    L.append(f"iib{k} ib{k} 0 {{iib}}")
    L.append(f"rib{k} ib{k} 0 20meg")
    L.append(f"vddo{k} vdd{k} 0 {{vdd}}")
    if ota == 1:
        L.append(f"xota{k} ainp{k} ainn{k} aoutp{k} aoutn{k} cmfb{k} vbcm{k} ib{k} vdd{k} 0 ota1")
        L.append("")
        L.append("* choppers held straight: chop and both phases low, phase 2d high")
        L.append("* The quads sit between the virtual grounds and the OTA inputs and between the")
        L.append("* OTA outputs and the loop probe, so the loop sees their resistance and capacitance.")
        L.append(f"xchop{k} inn{k} inp{k} ainp{k} ainn{k} aoutp{k} aoutn{k} oap{k} oan{k} 0 0 0 vdd vdd 0 chopper")
        L.append("* start the chopper's logic in its held-straight state, which spares the")
        L.append("* operating point the source stepping that its latches otherwise cost")
        values = [f"v(xchop{k}.{name})={'{vdd}' if high else 0}" for name, high in CHOPPER_HELD]
        L += [".nodeset " + " ".join(values[i:i + 5]) for i in range(0, len(values), 5)]
        L.append("")
        L.append("* wiring between the quads and the OTA")
        for pin in ("ainp", "ainn", "aoutp", "aoutn"):
            L.append(f"cw_{pin}{k} {pin}{k} 0 {QUAD_WIRE_FF}f")
    else:
        L.append(f"xota{k} inp{k} inn{k} oap{k} oan{k} cmfb{k} vbcm{k} ib{k} vdd{k} 0 ota")
    L.append("")
    L.append("* loop probe at the outputs, excited by the control section")
    for s in 'pn':
        L.append(f"vinj{s}{k} oa{s}{k} out{s}{k} dc 0 ac 0")
        L.append(f"iinj{s}{k} 0 out{s}{k} dc 0 ac 0")
    L.append("")
    if ota == 1:
        L.append("* output capacitors of the first integrator")
        L.append(cap(f"xcop{k}", f"oap{k}", "0", OUTPUT_LOAD_FF))
        L.append(cap(f"xcon{k}", f"oan{k}", "0", OUTPUT_LOAD_FF))
        L.append("")
    else:
        L.append("* output capacitors of the second integrator")
        level = cell_devices("levels/integrator2.spice", "integrator2")
        L += copied(level, ("xcop", "xcon"), {"i2p": f"oap{k}", "i2n": f"oan{k}", "vss": "0"}, k)
        L.append("")
    L.append("* integration capacitors")
    L.append(cap(f"xci{k}p", f"outp{k}", f"inn{k}", ci))
    L.append(cap(f"xci{k}n", f"outn{k}", f"inp{k}", ci))
    L.append("")
    # the DC paths scale as 1/C so that the feedback factor is flat down to DC
    crest = {(1, 2): 680, (1, 1): 170, (2, 2): 2750, (2, 1): 170}[(ota, ph)]
    rb = 1e9 * ci / crest
    L.append("* DC paths")
    L.append("* The resistors scale as 1/C, so the feedback factor stays flat down to DC and")
    L.append("* the DC sources can hold the outputs at the swing ends.")
    L.append(f"vshp{k} outp{k} fbp{k} dc 0.3")
    L.append(f"vshn{k} outn{k} fbn{k} dc 0.3")
    L.append(f"rfp{k} fbp{k} inn{k} 1g")
    L.append(f"rfn{k} fbn{k} inp{k} 1g")
    L.append(f"rbp{k} inp{k} srcp{ph} {rb:.4g}")
    L.append(f"rbn{k} inn{k} srcn{ph} {rb:.4g}")
    L.append(f"rcf{k} cmhold{ph} cmfb{k} 1g")
    L.append("")
    L.append("* virtual ground wiring")
    for s in 'pn':
        L.append(cap(f"xcwi{s}{k}", f"in{s}{k}", "0", 30))
    L.append("")
    for s, o in (('p', 'n'), ('n', 'p')):
        vg = f"in{s}{k}"; tp = f"tp{s}{k}"
        hi, lo = ('vrefp', 'vrefn') if s == 'p' else ('vrefn', 'vrefp')
        if ota == 1:
            L.append(f"* DAC1 array, {vg} side")
            L.append(mos(f"xst{s}{k}", tp, 'vdd' if ph == 2 else '0', vg, '0', 'n', 4))
            if ph == 1:
                L.append(mos(f"xsc{s}{k}", tp, 'vdd', 'vcmi', '0', 'n', 4))
            for e in range(1, 10):
                c = 62.5 if e < 9 else 31.25
                bp = f"b{s}{e}{k}"
                L.append(cap(f"xcu{s}{e}{k}", tp, bp, c))
                if ph == 1:
                    L += tg(f"xsi{s}{e}{k}", bp, 'vcm', True, 2, 2)
                elif e <= 3 or e == 9:
                    ref = hi
                    L.append(mos(f"xsr{s}{e}{k}", bp, '0' if ref == 'vrefp' else 'vdd', ref, 'vdd' if ref == 'vrefp' else '0', 'p' if ref == 'vrefp' else 'n', 4 if ref == 'vrefp' else 2))
                elif e <= 6:
                    ref = lo
                    L.append(mos(f"xsr{s}{e}{k}", bp, '0' if ref == 'vrefp' else 'vdd', ref, 'vdd' if ref == 'vrefp' else '0', 'p' if ref == 'vrefp' else 'n', 4 if ref == 'vrefp' else 2))
                else:
                    L += tg(f"xsz{s}{e}{k}", bp, 'vcm', True, 2, 2)
        else:
            L.append(f"* Ca2 and DAC2 top plates, {vg} side")
            L.append(mos(f"xst{s}{k}", tp, 'vdd' if ph == 2 else '0', vg, '0', 'n', 2))
            if ph == 1:
                L.append(mos(f"xsc{s}{k}", tp, 'vdd', 'vcmi', '0', 'n', 4))
            else:
                L.append(cap(f"xca{s}{k}", tp, f"ca{s}{k}", 1250))
                L += tg(f"xsa{s}{k}", f"ca{s}{k}", 'vcm', True)
                unit = 0
                for bit in range(4):
                    bn = f"d{s}{bit}{k}"
                    for u in range(2 ** bit):
                        unit += 1
                        L.append(cap(f"xcd{s}{unit}{k}", tp, bn, 31.25))
                    ref = hi if bit in (1, 3) else lo
                    L.append(mos(f"xsd{s}{bit}{k}", bn, '0' if ref == 'vrefp' else 'vdd', ref, 'vdd' if ref == 'vrefp' else '0', 'p' if ref == 'vrefp' else 'n', 4 if ref == 'vrefp' else 2))
        L.append("")
    L.append("* output loads")
    for s in 'pn':
        L.append(cap(f"xcwo{s}{k}", f"out{s}{k}", "0", 50))
    if ph == 2:
        L.append(f"xcmfb{k} outp{k} outn{k} cmfb{k} vcm vbcm{k} 0 vdd vdd 0 vdd 0 cmfb")
    else:
        L.append(f"xcmfb{k} outp{k} outn{k} cmfb{k} vcm vbcm{k} vdd 0 0 vdd vdd 0 cmfb")
    if ota == 1:
        for s in 'pn':
            L += tg(f"xsb{s}{k}", f"out{s}{k}", f"cb{s}{k}", ph == 1, 8, 8)
            L.append(cap(f"xca{s}{k}", f"cb{s}{k}", f"ct{s}{k}", 1250))
            L.append(mos(f"xsct{s}{k}", f"ct{s}{k}", 'vdd', 'vcmi', '0', 'n', 4))
            if ph == 2:
                L += tg(f"xsv{s}{k}", f"cb{s}{k}", 'vcm', True)
    else:
        L.append("")
        L += flash_load(ph, whole_flash)
    L.append("")
    return L

def flash_load(ph, whole_flash):
    """The flash on the OTA2 outputs of one network, held in that phase's state."""
    k = ph
    nodes = {"vdd": "vdd", "vss": "0", "vcmi": "vcmi"}
    L = []
    if whole_flash:
        held = {1: ("vdd", "0", "vdd", "0", "vdd"), 2: ("0", "vdd", "0", "vdd", "0")}[ph]
        taps = " ".join(f"tp{j}" for j in range(1, 8)) + " " + " ".join(f"tn{j}" for j in range(1, 8))
        therm = " ".join(f"therm{k}_{j}" for j in range(COMPARATORS))
        L.append(f"* whole flash, phase {ph} state, bias from a copy of the bias cell's diode")
        L.append(f"iibf{k} vdd ibf{k} 10u")
        L += copied(cell_devices("cells/bias.spice", "bias"), ("xdiode",), {"ibias": f"ibf{k}", "vss": "0"}, k)
        L.append(f"xflash{k} outp{k} outn{k} {taps} vcm vcmi ibf{k} {' '.join(held)} {therm} vdd 0 flash")
        L.append("* stage inputs at vcmi and latch inputs at vbl, as the clamps left them")
        for j in range(COMPARATORS):
            for s in "pn":
                L.append(f"rhg{s}{k}_{j} xflash{k}.xc{j}.g{s} vcmi {STAGE_HOLD_OHM:g}")
                L.append(f"rhl{s}{k}_{j} xflash{k}.xc{j}.l{s} xflash{k}.vbl {STAGE_HOLD_OHM:g}")
        return L
    comparator = cell_devices("cells/comparator.spice", "comparator")
    if ph == 1:
        L.append("* flash I2 switches, open: the input capacitors sit on the taps")
        nodes.update({"ip": f"outp{k}", "in": f"outn{k}", "op": "vcm", "on": "vcm", "i2on": "0", "i2onb": "vdd"})
        L += copied(comparator, I2_SWITCHES, nodes, f"f{k}", COMPARATORS)
        return L
    L.append("* flash front, phase 2: I2 switches closed, tap switches and clamps open")
    L.append("* The comparators see the same I2, so each device stands for its fifteen")
    L.append("* copies, and the open tap switches end on vcm. The stage inputs keep the")
    L.append("* charge that the clamps left at vcmi, and 1 GOhm a comparator holds them there")
    L.append("* at DC against their gate leakage, which floated them to about 0.74 V at tt.")
    drive = cell_devices("levels/flash.spice", "flash_drive")
    L.append(f"iibf{k} vdd ibf{k} 10u")
    L += copied(cell_devices("cells/bias.spice", "bias"), ("xdiode",), {"ibias": f"ibf{k}", "vss": "0"}, f"f{k}")
    L += copied(drive, ("xbn", "xbp", "xcbp"), {"ibias": f"ibf{k}", "vbp": f"vbp{k}", "vdd": "vdd", "vss": "0"}, f"f{k}")
    nodes.update({"ip": f"outp{k}", "in": f"outn{k}", "rp": "vcm", "rn": "vcm", "i2on": "vdd", "i2onb": "0",
                  "tapon": "0", "taponb": "vdd", "azi": "0", "vbp": f"vbp{k}"})
    L += copied(comparator, FRONT_DEVICES, nodes, f"f{k}", COMPARATORS)
    for s in "pn":
        L.append(f"rhg{s}f{k} g{s}f{k} vcmi {STAGE_HOLD_OHM / COMPARATORS:.4g}")
    return L

INJECTIONS = [("differential voltage", "vinj", "180"), ("differential current", "iinj", "180"),
              ("common-mode voltage", "vinj", "0"), ("common-mode current", "iinj", "0")]

def inject(kind, phase_n):
    """alter lines that excite one injection in both networks and silence the rest"""
    lines = []
    for k in (1, 2):
        for source in ("vinj", "iinj"):
            on = source == kind
            lines.append(f"alter {source}p{k} acmag = {0.5 if on else 0}")
            lines.append(f"alter {source}n{k} acmag = {0.5 if on else 0}")
            lines.append(f"alter {source}n{k} acphase = {phase_n if on else 0}")
    return "\n".join(lines)

def search(tag, narrow=False):
    if narrow:
        start = """let lo1 = $mid1 - 0.05
let hi1 = $mid1 + 0.05
let lo2 = $mid2 - 0.05
let hi2 = $mid2 + 0.05
set lo1 = "$&lo1"
set hi1 = "$&hi1"
set lo2 = "$&lo2"
set hi2 = "$&hi2"
"""
        count = 9
    else:
        start = """set lo1 = 0.05
set hi1 = 0.95
set lo2 = 0.05
set hi2 = 0.95
"""
        count = 12
    return f"""
* centre both output common modes by bisection on the held control voltage ({tag})
* The bisection keeps the common mode at both ends of its bracket, and the last
* operating point sits where the line through them crosses 0.6 V. An end that
* was never evaluated keeps its flag value, and the bracket's middle is taken.
{start}set cmlo1 = 9
set cmhi1 = -9
set cmlo2 = 9
set cmhi2 = -9
repeat {count}
  let mid1 = ($lo1 + $hi1)/2
  let mid2 = ($lo2 + $hi2)/2
  set mid1 = "$&mid1"
  set mid2 = "$&mid2"
  alter vcf1 dc = $mid1
  alter vcf2 dc = $mid2
  op
  let cm1 = (v(outp1) + v(outn1))/2
  let cm2 = (v(outp2) + v(outn2))/2
  if cm1 > 0.6
    set lo1 = $mid1
    set cmlo1 = "$&cm1"
  else
    set hi1 = $mid1
    set cmhi1 = "$&cm1"
  end
  if cm2 > 0.6
    set lo2 = $mid2
    set cmlo2 = "$&cm2"
  else
    set hi2 = $mid2
    set cmhi2 = "$&cm2"
  end
end
let mid1 = ($lo1 + $hi1)/2
let mid2 = ($lo2 + $hi2)/2
if ($cmlo1 < 5) & ($cmhi1 > -5)
  let mid1 = $lo1 + ($cmlo1 - 0.6)*($hi1 - $lo1)/($cmlo1 - $cmhi1)
end
if ($cmlo2 < 5) & ($cmhi2 > -5)
  let mid2 = $lo2 + ($cmlo2 - 0.6)*($hi2 - $lo2)/($cmlo2 - $cmhi2)
end
set mid1 = "$&mid1"
set mid2 = "$&mid2"
alter vcf1 dc = $mid1
alter vcf2 dc = $mid2
op
"""

def vmin(a, b):
    return f"({a} + {b} - abs({a} - {b}))/2"

def control(ota, optable, rb):
    lo, hi = (0.475, 0.725) if ota == 1 else (0.51, 0.69)
    c = [".control", "set noaskquit", "set num_threads=1"]
    c.append(search("output common mode"))
    c.append("""* report the operating point of the phase 2 network
let vout = (v(outp2) + v(outn2))/2
let offset_mv = (v(cmfb2) - v(vbcm2))*1e3
let supply_ua = -i(vddo2)*1e6
let vib = v(ib2)
echo "operating point, phase 2 network: output common mode $&vout V, cmfb minus vbcm $&offset_mv mV, ota supply $&supply_ua uA, ib pin $&vib V"
echo "device  vds  vdsat  margin (V), drain current (uA), gm (uS), ro (kOhm)"
""" + optable)
    plots = {}
    for number, (name, kind, phase_n) in enumerate(INJECTIONS, 1):
        plots[name] = f"{{$plot{number}}}"
        c.append(f"\n* {name} injection, both networks in one sweep")
        c.append(inject(kind, phase_n))
        c.append("ac dec 20 1 10g")
        c.append(f"set plot{number} = $curplot")
        for k in (1, 2):
            if name == "differential voltage":
                c.append(f"let tv{k} = -(v(oap{k}) - v(oan{k}))/(v(outp{k}) - v(outn{k}))")
                c.append(f"let gain{k} = db((v(oap{k}) - v(oan{k}))/(v(inp{k}) - v(inn{k})))")
            elif name == "differential current":
                c.append(f"let ij{k} = i(vinjp{k}) - i(vinjn{k})")
                c.append(f"let ti{k} = -ij{k}/(1 + ij{k})")
            elif name == "common-mode voltage":
                c.append(f"let tvc{k} = -(v(oap{k}) + v(oan{k}))/(v(outp{k}) + v(outn{k}))")
            else:
                c.append(f"let ijc{k} = i(vinjp{k}) + i(vinjn{k})")
                c.append(f"let tic{k} = -ijc{k}/(1 + ijc{k})")
    vd, di, cv = plots["differential voltage"], plots["differential current"], plots["common-mode voltage"]
    for k in (1, 2):
        c.append(f"""
* phase {k} network
let loop{k} = ({vd}.tv{k}*{di}.ti{k} - 1)/({vd}.tv{k} + {di}.ti{k} + 2)
let cmloop{k} = ({cv}.tvc{k}*tic{k} - 1)/({cv}.tvc{k} + tic{k} + 2)
let loop_db{k} = db(loop{k})
let loop_deg{k} = 180/pi*cph(loop{k})
let cmloop_db{k} = db(cmloop{k})
let cmloop_deg{k} = 180/pi*cph(cmloop{k})
meas ac ugf_ph{k}_hz when loop_db{k}=0 fall=last
meas ac loop_phase_ph{k}_deg find loop_deg{k} when loop_db{k}=0 fall=last
meas ac cm_ugf_ph{k}_hz when cmloop_db{k}=0 fall=last
meas ac cm_loop_phase_ph{k}_deg find cmloop_deg{k} when cmloop_db{k}=0 fall=last
let gain = {vd}.gain{k}
let dc_gain_ph{k}_db = gain[0]
let dc_loop_gain_ph{k}_db = loop_db{k}[0]
let pm_ph{k}_deg = 180 + loop_phase_ph{k}_deg
let cm_pm_ph{k}_deg = 180 + cm_loop_phase_ph{k}_deg
let cm_crossover_ph{k}_mhz = cm_ugf_ph{k}_hz/1e6
print dc_gain_ph{k}_db
print dc_loop_gain_ph{k}_db
print pm_ph{k}_deg
print cm_pm_ph{k}_deg
print cm_crossover_ph{k}_mhz""")
    c.append(f"""
* worse of the two networks
let dc_gain_db = {vmin('dc_gain_ph1_db', 'dc_gain_ph2_db')}
let pm_deg = {vmin('pm_ph1_deg', 'pm_ph2_deg')}
let cm_pm_deg = {vmin('cm_pm_ph1_deg', 'cm_pm_ph2_deg')}
let cm_crossover_mhz = {vmin('cm_crossover_ph1_mhz', 'cm_crossover_ph2_mhz')}
print dc_gain_db
print pm_deg
print cm_pm_deg
print cm_crossover_mhz""")
    for end, tgt in (('lo', lo), ('hi', hi)):
        c.append(f"\n* hold outp at {tgt} V and outn at {round(1.2 - tgt, 3)} V through the DC paths")
        for k in (1, 2):
            dn = -(tgt - 0.6) * rb[k] / 1e9
            dp = -((1.2 - tgt) - 0.6) * rb[k] / 1e9
            c.append(f"alter vsrcn{k} dc = {0.3 + dn:.5f}")
            c.append(f"alter vsrcp{k} dc = {0.3 + dp:.5f}")
        c.append(search(f"swing end {end}", True))
        c.append(inject("vinj", "180"))
        c.append(f"""let outp_ph1 = v(outp1)
let outp_ph2 = v(outp2)
echo "swing end {end}: outp at $&outp_ph1 V (phase 1), $&outp_ph2 V (phase 2)"
ac dec 2 1 10
let gsw1 = db((v(oap1) - v(oan1))/(v(inp1) - v(inn1)))
let gsw2 = db((v(oap2) - v(oan2))/(v(inp2) - v(inn2)))
meas ac dc_gain_{end}_ph1_db find gsw1 at=1
meas ac dc_gain_{end}_ph2_db find gsw2 at=1
let dc_gain_{end}_db = {vmin(f'dc_gain_{end}_ph1_db', f'dc_gain_{end}_ph2_db')}
set swing_{end} = $curplot
print dc_gain_{end}_db""")
    c.append(f"""
* worse of the two swing ends
let swing_gain_db = {vmin('{$swing_lo}.dc_gain_lo_db', '{$swing_hi}.dc_gain_hi_db')}
print swing_gain_db""")
    c.append("""
* simulator cost
rusage time totiter traniter tranpoints""")
    c.append(".endc")
    return "\n".join(c)

def deck(ota, path, whole_flash=False):
    L = [f"OTA{ota} loop gain in its phase 1 and phase 2 integrator networks",
         "* Generated by benches/loop_benches.py (make benches); edit the generator, not this file.", ""]
    if ota == 1:
        L += [".include cells/ota1.spice", ".include cells/chopper.spice", ".include cells/cmfb.spice"]
    else:
        L += [".include cells/ota.spice", ".include cells/cmfb.spice"]
    if ota == 2 and whole_flash:
        L += [".include cells/comparator.spice", ".include levels/flash.spice"]
    L.append(f".param iib={30 if ota == 1 else 20}u")
    if ota == 1:
        L.append("")
        L.append("* Newton from zero failed on every operating point of this run at tt and fell")
        L.append("* back to gmin stepping, so each one starts there.")
        L.append(".option noopiter")
    if ota == 2:
        L.append("")
        L.append("* Newton from zero failed on every operating point of this run at tt and fell")
        L.append("* back to gmin stepping, so each one starts there.")
        L.append(".option noopiter")
    L += ["", "* supplies and references", "vdd vdd 0 {vdd}", "vrefp vrefp 0 1.0", "vrefn vrefn 0 0.2", "vcm vcm 0 0.6", "vcmi vcmi 0 0.3"]
    if ota == 2 and whole_flash:
        L.append("")
        L.append("* flash taps")
        for j in range(1, 8):
            L.append(f"vtp{j} tp{j} 0 {0.6 + j * 0.0125:.4f}")
            L.append(f"vtn{j} tn{j} 0 {0.6 - j * 0.0125:.4f}")
    L.append("")
    rb = {}
    for ph in (1, 2):
        L.append(f"* phase {ph} DC paths and common-mode hold")
        L.append(f"vsrcp{ph} srcp{ph} 0 dc 0.3")
        L.append(f"vsrcn{ph} srcn{ph} 0 dc 0.3")
        L.append(f"vcf{ph} cmhold{ph} 0 dc 0.4")
        L.append("")
        L += network(ota, ph, whole_flash)
        ci = 2500 if ota == 1 else 1000
        crest = {(1, 2): 680, (1, 1): 170, (2, 2): 2750, (2, 1): 170}[(ota, ph)]
        rb[ph] = 1e9 * ci / crest
    L.append(control(ota, operating_table("xota2", ota), rb))
    L.append(".end")
    open(path, 'w').write("\n".join(L) + "\n")

if __name__ == "__main__":
    arguments = sys.argv[1:]
    whole_flash = "--whole-flash" in arguments
    paths = [argument for argument in arguments if argument != "--whole-flash"]
    first = paths[0] if len(paths) > 0 else "benches/ota1_loop.sp"
    second = paths[1] if len(paths) > 1 else "benches/ota2_loop.sp"
    print(f"writing {first} and {second}" + (" with the whole flash" if whole_flash else ""))
    deck(1, first)
    deck(2, second, whole_flash)
