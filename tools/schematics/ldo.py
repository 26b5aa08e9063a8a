from pathlib import Path

from . import drawn_by, output_folder
from .ldo_sheet import Sheet


P = dict(
    pass_fin=1100, pass_l="21n",
    in_fin=48, load_fin=32, tail_fin=48, diode_fin=2,
    r_div="0.6k", c_out="800p", c_ff="2p", c_sup=None, r_esr="1", in_l="21n", load_l="42n",
)

CORE_PORTS = [("ipin", "vref_ldo"), ("ipin", "ibias"), ("ipin", "en"), ("ipin", "vsense"),
              ("opin", "vfb"), ("opin", "vreg"), ("iopin", "vdd"), ("iopin", "vss")]


def draw(folder):
    # CORE
    s = Sheet()
    s.text("REGULATOR CORE", -400, -700, 0.4)
    s.text(drawn_by(__file__), -400, -740)
    s.text("vsense is the OTA feedback input and vfb the divider tap. The parent joins them, and the loop-gain testbench opens the loop between them.", -400, -650)
    s.pins(CORE_PORTS, x=-400, y=-600)

    s.text("BIAS", 0, -700, 0.3)
    s.fet(0, -600, "NB1", "nmos_lvt", P["diode_fin"], "ibias", "ibias", "vss", "vss", l="42n",
          why=f"nfin {P['diode_fin']}, 2x L: 10 uA reference diode")
    s.fet(0, -400, "NT", "nmos_lvt", P["tail_fin"], "tail", "ibias", "vss", "vss", l="42n",
          why=f"nfin {P['tail_fin']}, 2x L: wide, drops only 10 to 30 mV in triode")
    s.fet(0, -250, "NBD", "nmos_lvt", 2, "ibias", "en_b", "vss", "vss",
          why="nfin 2: shuts the tail off when en is low")
    s.fet(400, -400, "NNP", "pmos_lvt", 1, "en_b", "en", "vdd", "vdd", why="nfin 1: en inverter")
    s.fet(400, -250, "NNN", "nmos_lvt", 1, "en_b", "en", "vss", "vss", why="nfin 1: en inverter")

    s.text("OTA", 800, -700, 0.3)
    s.fet(800, -400, "NI1", "nmos_lvt", P["in_fin"], "mir", "vsense", "tail", "vss", l=P["in_l"],
          why=f"nfin {P['in_fin']}: weak inversion at the 0.25 V input level")
    s.fet(1200, -400, "NI2", "nmos_lvt", P["in_fin"], "gate", "vref_ldo", "tail", "vss", l=P["in_l"],
          why=f"nfin {P['in_fin']}: matched to NI1")
    s.fet(800, -600, "NL1", "pmos_lvt", P["load_fin"], "mir", "mir", "vdd", "vdd", l=P["load_l"],
          why=f"nfin {P['load_fin']}, 2x L: mirror load, keeps the gate tied to vdd")
    s.fet(1200, -600, "NL2", "pmos_lvt", P["load_fin"], "gate", "mir", "vdd", "vdd", l=P["load_l"],
          why=f"nfin {P['load_fin']}, 2x L: matched to NL1")

    s.text("PASS DEVICE AND ENABLE", 1600, -700, 0.3)
    s.fet(1600, -600, "NPASS", "pmos_lvt", P["pass_fin"], "vreg", "gate", "vdd", "vdd", l=P["pass_l"],
          why=f"nfin {P['pass_fin']}: 6 mA with 145 mV across it at ss, gate near 0.25 V")
    s.fet(1600, -400, "NEG", "pmos_lvt", 8, "gate", "en", "vdd", "vdd",
          why="nfin 8: holds the pass gate at vdd when en is low")

    s.text("FEEDBACK DIVIDER", 2000, -700, 0.3)
    s.res(2000, -600, "RTOP", f"{P['r_div']}*rspread", "vreg", "vfb", why="2:1, also the 0.4 mA minimum load")
    s.res(2000, -450, "RBOT", f"{P['r_div']}*rspread", "vfb", "vss")
    if P["c_ff"]:
        s.cap(2200, -600, "CFF", f"{P['c_ff']}*cspread", "vreg", "vfb", why="feedforward zero near 130 MHz")
    if P["c_sup"]:
        s.cap(1800, -450, "CSUP", f"{P['c_sup']}*cspread", "vdd", "gate", why="gate follows vdd above the loop bandwidth")
    if P["r_esr"]:
        s.cap(2400, -600, "COUT", f"{P['c_out']}*cspread", "vreg", "cout_b", why="output capacitor, 4 ohm at 50 MHz")
        s.res(2400, -450, "RESR", f"{P['r_esr']}*rspread", "cout_b", "vss", why="1 ohm: zero near 200 MHz for the 6 mA crossover")
    else:
        s.cap(2400, -600, "COUT", f"{P['c_out']}*cspread", "vreg", "vss", why="output capacitor, 4 ohm at 50 MHz")

    s.text("WIRE LOAD", 2700, -700, 0.3)
    for k, net in enumerate(["en_b", "tail", "mir", "gate"] + (["cout_b"] if P["r_esr"] else [])):
        s.cap(2700 + 150 * k, -600, f"CW{k + 1}", "0.15f*wireload", net, "vss")
    s.write(Path(folder) / "ldo_core.sch")

    # SYMBOL
    left = [p for p in CORE_PORTS if p[0] == "ipin"]
    right = [p for p in CORE_PORTS if p[0] != "ipin"]
    sym = ["v {xschem version=3.4.6 file_version=1.2}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}",
           "L 4 -80 -130 80 -130 {}", "L 4 80 -130 80 130 {}", "L 4 80 130 -80 130 {}", "L 4 -80 130 -80 -130 {}"]
    pos = {}
    for k, (kind, lab) in enumerate(left):
        y = -100 + 40 * k
        pos[lab] = (-100, y)
        sym += [f"L 4 -100 {y} -80 {y} {{}}", f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={lab} dir=in}}",
                f"T {{{lab}}} -75 {y - 6} 0 0 0.15 0.15 {{}}"]
    for k, (kind, lab) in enumerate(right):
        y = -100 + 40 * k
        pos[lab] = (100, y)
        d = "out" if kind == "opin" else "inout"
        sym += [f"L 4 80 {y} 100 {y} {{}}", f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={lab} dir={d}}}",
                f"T {{{lab}}} 75 {y - 6} 0 1 0.15 0.15 {{}}"]
    sym += ["T {@symname} -60 -125 0 0 0.2 0.2 {}", "T {@name} -60 135 0 0 0.2 0.2 {}",
            f"T {{{drawn_by(__file__)}}} -80 -165 0 0 0.15 0.15 {{hide=instance}}"]
    with open(Path(folder) / "ldo_core.sym", "w") as f:
        f.write("\n".join(sym) + "\n")

    # TOP, WHERE THE LOOP IS CLOSED
    t = Sheet()
    t.text("LOW-DROPOUT REGULATOR, 0.50 V", -400, -400, 0.4)
    t.text(drawn_by(__file__), -400, -440)
    t.pins([("ipin", "vref_ldo"), ("ipin", "ibias"), ("ipin", "en"), ("opin", "vreg"),
            ("iopin", "vdd"), ("iopin", "vss")], x=-400, y=-340)
    t.lines.append("C {ldo_core.sym} 0 0 0 0 {name=x1}")
    for lab, (dx, dy) in pos.items():
        net = "vfb" if lab == "vsense" else lab
        t.lab(dx, dy, net, left=dx < 0)
    t.text("WIRE LOAD", 300, -200, 0.3)
    t.cap(300, -100, "CW1", "0.15f*wireload", "vfb", "vss")
    t.write(Path(folder) / "ldo.sch")


if __name__ == "__main__":
    draw(output_folder())
