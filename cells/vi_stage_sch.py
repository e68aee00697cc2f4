"""Writes cells/vi_stage.sch from the device list below: python3 cells/vi_stage_sch.py cells/vi_stage.sch.
The schematic is generated, so changes to the V/I go here."""
import sys

OUTER, INNER = 0.34, 0.38


def junctions(w, ng):
    finger = w / ng
    diffusions = ng + 1
    sources = (diffusions + 1) // 2
    drains = diffusions // 2
    outer = 2
    inner_sources = sources - outer if ng % 2 == 0 else sources - 1
    inner_drains = drains if ng % 2 == 0 else drains - 1
    if ng == 1:
        a_s = a_d = finger * OUTER
        p_s = p_d = 2 * (finger + OUTER)
    elif ng % 2 == 0:
        a_s = 2 * finger * OUTER + inner_sources * finger * INNER
        p_s = 2 * 2 * (finger + OUTER) + inner_sources * 2 * (finger + INNER)
        a_d = drains * finger * INNER
        p_d = drains * 2 * (finger + INNER)
    else:
        a_s = finger * OUTER + (sources - 1) * finger * INNER
        p_s = 2 * (finger + OUTER) + (sources - 1) * 2 * (finger + INNER)
        a_d = finger * OUTER + (drains - 1) * finger * INNER
        p_d = 2 * (finger + OUTER) + (drains - 1) * 2 * (finger + INNER)
    return a_s, a_d, p_s, p_d


def area(value_um2):
    if value_um2 >= 1:
        return f"{value_um2:.4g}p"
    return f"{value_um2 * 1000:.4g}f"


def mos(kind, name, d, g, s, b, w, l, ng=1, m=1, note=None):
    return ("mos", kind, name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng, m=m), note)


def nmos(*args, **kw):
    return mos("n", *args, **kw)


def pmos(*args, **kw):
    return mos("p", *args, **kw)


def rppd(name, a, b, w, l, note=None):
    return ("rppd", None, name, dict(a=a, b=b), dict(w=w, l=l), note)


def cmim(name, a, b, w, l, note=None):
    return ("cmim", None, name, dict(a=a, b=b), dict(w=w, l=l), note)


def wire(net, value):
    return ("wire", None, f"Cw_{net}", dict(a=net, b="gnd"), dict(value=value), None)


def tg(name, a, b, on, on_n, wn=2, wp=2, note=None):
    return [nmos(f"{name}n", a, on, b, "gnd", wn, 0.13, note=note),
            pmos(f"{name}p", a, on_n, b, "vdd", wp, 0.13)]


def um(value):
    text = f"{value:g}"
    return f"{text}u" if value >= 1 else f"{value * 1000:g}n"


devices = []
add = devices.append
extend = devices.extend

# control
add(pmos("M3", "active_a", "enable", "vdd", "vdd", 4, 0.13, note="hold_x = nor(enable, pump_up, pump_down)"))
add(pmos("M4", "active_b", "pump_up", "active_a", "vdd", 4, 0.13))
add(pmos("M5", "hold_x", "pump_down", "active_b", "vdd", 4, 0.13))
add(nmos("M6", "hold_x", "enable", "gnd", "gnd", 1, 0.13))
add(nmos("M7", "hold_x", "pump_up", "gnd", "gnd", 1, 0.13))
add(nmos("M8", "hold_x", "pump_down", "gnd", "gnd", 1, 0.13))
add(pmos("M9", "active_x", "hold_x", "vdd", "vdd", 4, 0.13))
add(nmos("M10", "active_x", "hold_x", "gnd", "gnd", 2, 0.13))
add(pmos("M24", "active_n", "active_x", "vdd", "vdd", 4, 0.13))
add(nmos("M25", "active_n", "active_x", "gnd", "gnd", 2, 0.13))
add(pmos("M65", "pump_up_n", "pump_up", "vdd", "vdd", 2, 0.13))
add(nmos("M66", "pump_up_n", "pump_up", "gnd", "gnd", 1, 0.13))
add(pmos("M67", "pump_down_n", "pump_down", "vdd", "vdd", 2, 0.13))
add(nmos("M68", "pump_down_n", "pump_down", "gnd", "gnd", 1, 0.13))
add(pmos("M11", "home_p_a", "active_n", "vdd", "vdd", 4, 0.13, note="home_p = active and no pump_down"))
add(pmos("M12", "home_p", "pump_down", "home_p_a", "vdd", 4, 0.13))
add(nmos("M13", "home_p", "active_n", "gnd", "gnd", 1, 0.13))
add(nmos("M14", "home_p", "pump_down", "gnd", "gnd", 1, 0.13))
add(pmos("M15", "home_p_n", "home_p", "vdd", "vdd", 2, 0.13))
add(nmos("M16", "home_p_n", "home_p", "gnd", "gnd", 1, 0.13))
add(pmos("M1", "home_n_a", "active_n", "vdd", "vdd", 4, 0.13, note="home_n = active and no pump_up"))
add(pmos("M2", "home_n", "pump_up", "home_n_a", "vdd", 4, 0.13))
add(nmos("M34", "home_n", "active_n", "gnd", "gnd", 1, 0.13))
add(nmos("M35", "home_n", "pump_up", "gnd", "gnd", 1, 0.13))
add(pmos("M36", "home_n_n", "home_n", "vdd", "vdd", 2, 0.13))
add(nmos("M37", "home_n_n", "home_n", "gnd", "gnd", 1, 0.13))
add(pmos("M26", "sink_on_a", "active_n", "vdd", "vdd", 4, 0.13,
         note="sink_on passes the same nor as home_p and home_n, so all outputs connect together"))
add(pmos("M27", "sink_on", "gnd", "sink_on_a", "vdd", 4, 0.13))
add(nmos("M106", "sink_on", "active_n", "gnd", "gnd", 1, 0.13))
add(nmos("M107", "sink_on", "gnd", "gnd", "gnd", 1, 0.13))
add(pmos("M108", "sink_on_n", "sink_on", "vdd", "vdd", 2, 0.13))
add(nmos("M109", "sink_on_n", "sink_on", "gnd", "gnd", 1, 0.13))
add(pmos("M110", "park", "active_x", "vdd", "vdd", 2, 0.13,
         note="park = nand(active_x, sink_on): the dump connects before the outputs open and opens after they connect"))
add(pmos("M111", "park", "sink_on", "vdd", "vdd", 2, 0.13))
add(nmos("M112", "park", "active_x", "park_a", "gnd", 2, 0.13))
add(nmos("M113", "park_a", "sink_on", "gnd", "gnd", 2, 0.13))
add(pmos("M114", "park_n", "park", "vdd", "vdd", 2, 0.13))
add(nmos("M115", "park_n", "park", "gnd", "gnd", 1, 0.13))

# bias
add(nmos("M17", "vbp", "vbn", "gnd", "gnd", 1, 0.5, note="a narrow vbn slice, about 7 uA"))
add(pmos("M18", "vbp", "vbp", "vdd", "vdd", 2, 1))
add(pmos("M19", "boost_p", "vbp", "vdd", "vdd", 2, 1, note="booster loads"))
add(pmos("M20", "boost_n", "vbp", "vdd", "vdd", 2, 1))
add(rppd("R2", "vdd", "pcas_ref", 0.5, 25, note="mirrors get 0.2 V of drain"))
add(pmos("M22", "vcp", "vcp", "pcas_ref", "pcas_ref", 20, 2, ng=4, note="replica of a pmos cascode, own well"))
add(nmos("M23", "vcp", "vbn", "gnd", "gnd", 0.5, 0.5, m=4))
add(pmos("M98", "ref_top_a", "gnd", "vdd", "vdd", 4, 0.13,
         note="vref copies the filter's preset divider at half its current, each part doubled in series"))
add(pmos("M102", "ref_top", "gnd", "ref_top_a", "vdd", 4, 0.13))
add(rppd("R3", "ref_top", "ref_upper", 1, 20))
add(rppd("R10", "ref_upper", "vref", 1, 20))
add(rppd("R4", "vref", "ref_lower", 1, 20))
add(rppd("R11", "ref_lower", "ref_bottom", 1, 20))
add(nmos("M99", "ref_bottom", "vdd", "ref_bottom_a", "gnd", 2, 0.13))
add(nmos("M103", "ref_bottom_a", "vdd", "gnd", "gnd", 2, 0.13))
add(rppd("R8", "vdd", "dump", 0.5, 96))
add(rppd("R9", "dump", "gnd", 0.5, 96, note="replica divider holds the dump at vdd/2"))

# input pair
add(nmos("M28", "d_p", "in_p", "s_p", "gnd", 10, 0.5, ng=2, note="wide so 2/gm stays under the degeneration"))
add(nmos("M29", "d_n", "in_n", "s_n", "gnd", 10, 0.5, ng=2))
add(rppd("R5", "s_p", "deg_a", 0.5, 112, note="shorted by gain1"))
add(rppd("R6", "deg_a", "deg_b", 0.5, 68, note="shorted by gain0"))
add(rppd("R7", "deg_b", "s_n", 0.5, 25, note="sets Gm at code 3"))
add(nmos("M30", "s_p", "gain1", "deg_a", "gnd", 2, 0.13))
add(nmos("M31", "deg_a", "gain0", "deg_b", "gnd", 2, 0.13))
add(nmos("M32", "s_p", "vbn", "gnd", "gnd", 0.5, 0.5, m=4, note="tail, four vbn slices, never switched"))
add(nmos("M33", "s_n", "vbn", "gnd", "gnd", 0.5, 0.5, m=4))

# mirrors and sources
add(pmos("M40", "d_p", "d_p", "vdd", "vdd", 20, 1, ng=4, note="wide so d_p stays high for the pair"))
add(pmos("M41", "mirror_p", "d_p", "vdd", "vdd", 20, 1, ng=4))
add(pmos("M42", "source_p", "vcp", "mirror_p", "mirror_p", 20, 2, ng=4, note="own well, no body effect"))
add(pmos("M45", "d_n", "d_n", "vdd", "vdd", 20, 1, ng=4))
add(pmos("M46", "mirror_n", "d_n", "vdd", "vdd", 20, 1, ng=4))
add(pmos("M47", "source_n", "vcp", "mirror_n", "mirror_n", 20, 2, ng=4))

# sinks
add(nmos("M43", "sink_top_p", "boost_p", "sink_p", "gnd", 10, 2, ng=2))
add(nmos("M63", "boost_p", "sink_p", "gnd", "gnd", 10, 2, note="regulated cascode, sink drain near 0.3 V"))
add(nmos("M44", "sink_p", "cmfb", "gnd", "gnd", 0.5, 4, note="cm loop trims the last part, narrow so cmfb clears the cascode at fast"))
add(nmos("M60", "sink_p", "vbn", "gnd", "gnd", 0.5, 0.5, m=3, note="three of the tail's four slices"))
add(nmos("M48", "sink_top_n", "boost_n", "sink_n", "gnd", 10, 2, ng=2))
add(nmos("M64", "boost_n", "sink_n", "gnd", "gnd", 10, 2))
add(nmos("M49", "sink_n", "cmfb", "gnd", "gnd", 0.5, 4))
add(nmos("M61", "sink_n", "vbn", "gnd", "gnd", 0.5, 0.5, m=3))

# steering
extend(tg("M70", "source_p", "out_p", "home_p", "home_p_n", note="every current flows in every mode, only its node changes"))
extend(tg("M72", "source_p", "out_n", "pump_down", "pump_down_n"))
extend(tg("M74", "source_p", "dump", "park", "park_n"))
extend(tg("M76", "source_n", "out_n", "home_n", "home_n_n"))
extend(tg("M78", "source_n", "out_p", "pump_up", "pump_up_n"))
extend(tg("M80", "source_n", "dump", "park", "park_n"))
extend(tg("M82", "sink_top_p", "out_p", "sink_on", "sink_on_n"))
extend(tg("M84", "sink_top_p", "dump", "park", "park_n"))
extend(tg("M86", "sink_top_n", "out_n", "sink_on", "sink_on_n"))
extend(tg("M88", "sink_top_n", "dump", "park", "park_n"))

# common-mode loop
add(nmos("M52", "cm_tail_a", "vbn", "gnd", "gnd", 0.5, 0.5, note="each output pair split in two tails"))
add(nmos("M53", "cm_tail_b", "vbn", "gnd", "gnd", 0.5, 0.5))
add(nmos("M104", "cm_tail_ra", "vbn", "gnd", "gnd", 0.5, 0.5))
add(nmos("M105", "cm_tail_rb", "vbn", "gnd", "gnd", 0.5, 0.5))
add(rppd("R14", "cm_tail_a", "cm_tail_ra", 0.5, 77,
         note="degeneration keeps the loop gain up to 150 mV on each output"))
add(rppd("R15", "cm_tail_b", "cm_tail_rb", 0.5, 77))
add(nmos("M54", "sense_out", "out_p", "cm_tail_a", "gnd", 4, 1))
add(nmos("M55", "ref_out", "vref", "cm_tail_ra", "gnd", 4, 1))
add(nmos("M56", "sense_out", "out_n", "cm_tail_b", "gnd", 4, 1))
add(nmos("M57", "ref_out", "vref", "cm_tail_rb", "gnd", 4, 1))
add(nmos("M90", "sense_low", "sink_on", "sense_out", "gnd", 2, 0.13,
         note="output pairs steered at their drains, so their gates never move the filter"))
add(nmos("M91", "vdd", "park", "sense_out", "gnd", 2, 0.13))
add(nmos("M92", "ref_low", "sink_on", "ref_out", "gnd", 2, 0.13))
add(nmos("M93", "vdd", "park", "ref_out", "gnd", 2, 0.13))
add(nmos("M94", "cm_tail_c", "vbn", "gnd", "gnd", 0.5, 0.5, note="dump pairs, copies of the output pairs, used in hold"))
add(nmos("M95", "cm_tail_rc", "vbn", "gnd", "gnd", 0.5, 0.5))
add(nmos("M116", "cm_tail_d", "vbn", "gnd", "gnd", 0.5, 0.5))
add(nmos("M117", "cm_tail_rd", "vbn", "gnd", "gnd", 0.5, 0.5))
add(rppd("R16", "cm_tail_c", "cm_tail_rc", 0.5, 77))
add(rppd("R17", "cm_tail_d", "cm_tail_rd", 0.5, 77))
add(nmos("M96", "sense_dump", "dump", "cm_tail_c", "gnd", 4, 1))
add(nmos("M97", "ref_dump", "vref", "cm_tail_rc", "gnd", 4, 1))
add(nmos("M118", "sense_dump", "dump", "cm_tail_d", "gnd", 4, 1))
add(nmos("M119", "ref_dump", "vref", "cm_tail_rd", "gnd", 4, 1))
add(nmos("M120", "sense_low", "park", "sense_dump", "gnd", 2, 0.13))
add(nmos("M121", "vdd", "sink_on", "sense_dump", "gnd", 2, 0.13))
add(nmos("M122", "ref_low", "park", "ref_dump", "gnd", 2, 0.13))
add(nmos("M123", "vdd", "sink_on", "ref_dump", "gnd", 2, 0.13))
add(nmos("M100", "sense", "vcn", "sense_low", "gnd", 8, 1, note="cascodes raise the amplifier's gain, since cmfb sits up to 0.16 V from sense"))
add(nmos("M101", "cmfb", "vcn", "ref_low", "gnd", 8, 1))
add(rppd("R12", "vdd", "vcn", 0.5, 34))
add(rppd("R13", "vcn", "gnd", 0.5, 62, note="cascode gates near 0.65 vdd"))
add(pmos("M58", "sense", "sense", "vdd", "vdd", 8, 2, note="wide, so sense clears the cascode at slow"))
add(pmos("M59", "cmfb", "sense", "vdd", "vdd", 8, 2))
add(cmim("C1", "cmfb", "gnd", 18, 18, note="cm loop crossing above the filter zero"))

# wire loads
for net, value in [("s_p", 3), ("s_n", 3), ("d_p", 3), ("d_n", 3), ("mirror_p", 2), ("mirror_n", 2),
                   ("source_p", 4), ("source_n", 4), ("sink_top_p", 4), ("sink_top_n", 4),
                   ("sink_p", 2), ("sink_n", 2), ("dump", 6), ("cmfb", 4), ("sense", 3), ("sense_out", 2),
                   ("ref_out", 2), ("sense_dump", 2), ("ref_dump", 2), ("cm_tail_a", 2), ("cm_tail_ra", 2), ("cm_tail_b", 2), ("cm_tail_rb", 2), ("sense_low", 2), ("ref_low", 2), ("vcn", 2), ("vref", 3), ("active_n", 4), ("sink_on", 4), ("park", 6), ("park_n", 4), ("home_p", 3), ("home_n", 3), ("vcp", 3), ("boost_p", 2), ("boost_n", 2),
                   ("out_p", 5), ("out_n", 5)]:
    add(wire(net, f"{value}f"))


PORTS = [("ipin", "in_p"), ("ipin", "in_n"), ("ipin", "enable"), ("ipin", "gain0"), ("ipin", "gain1"),
         ("ipin", "pump_up"), ("ipin", "pump_down"), ("opin", "out_p"), ("opin", "out_n"), ("ipin", "vbn"),
         ("iopin", "vdd"), ("iopin", "gnd")]


def emit(path):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {generated by cells/vi_stage_sch.py; edit the device list there} -300 -120 0 0 0.3 0.3 {}"]
    for index, (kind, net) in enumerate(PORTS):
        x = -300 if kind == "ipin" else -150
        lines.append(f"C {{{kind}.sym}} {x} {index * 30} 0 0 {{name=p{index + 1} lab={net}}}")
    label = 0

    def pin(x, y, net, flip):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x:.1f} {y:.1f} 0 {flip} {{name=l{label} lab={net}}}")

    for index, (kind, polarity, name, pins, params, note) in enumerate(devices):
        x = (index % 8) * 220
        y = 300 + (index // 8) * 220
        if kind == "mos":
            w, l, ng, m = params["w"], params["l"], params["ng"], params["m"]
            a_s, a_d, p_s, p_d = junctions(w, ng)
            model = f"sg13_lv_{'n' if polarity == 'n' else 'p'}mos"
            fmt = (f"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as={area(a_s)} ad={area(a_d)} "
                   f"ps={um(round(p_s, 4))} pd={um(round(p_d, 4))}")
            lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} w={um(w)} l={um(l)} ng={ng} m={m} "
                         f"model={model} spiceprefix=X\nformat=\"{fmt}\"}}")
            top, bottom = (pins["d"], pins["s"]) if polarity == "n" else (pins["s"], pins["d"])
            pin(x + 20, y - 30, top, 1)
            pin(x - 20, y, pins["g"], 0)
            pin(x + 20, y + 30, bottom, 1)
            pin(x + 20, y, pins["b"], 1)
        elif kind == "rppd":
            lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={um(params['w'])} "
                         f"l={um(params['l'])} model=rppd body=gnd spiceprefix=X b=0 m=1}}")
            pin(x, y - 30, pins["a"], 0)
            pin(x, y + 30, pins["b"], 0)
        elif kind == "cmim":
            lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
                         f"w={um(params['w'])} l={um(params['l'])} m=1 spiceprefix=X}}")
            pin(x, y - 30, pins["a"], 0)
            pin(x, y + 30, pins["b"], 0)
        else:
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={params['value']} m=1}}")
            pin(x, y - 30, pins["a"], 0)
            pin(x, y + 30, pins["b"], 0)
        if note:
            lines.append(f"T {{{note}}} {x} {y + 45} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    emit(sys.argv[1])
