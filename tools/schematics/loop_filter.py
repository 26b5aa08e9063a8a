from pathlib import Path

from . import drawn_by, output_folder
from .ldo_sheet import Sheet


def draw(folder):
    s = Sheet()
    s.text("THIRD-ORDER PASSIVE FILTER WITH 3-BIT CAPACITOR TRIM", -400, -560, 0.4)
    s.text(drawn_by(__file__), -400, -600)
    s.text("C = Cnom x (0.72 + 0.15 x ctrim), code 2 is nominal", -400, -510)
    s.text("Off parts float on their bottom plate and relax to vss through the switch leakage.", -400, -480)
    s.pins([("ipin", "vctrl"), ("opin", "vtune"), ("ipin", "ctrim0"), ("ipin", "ctrim1"),
            ("ipin", "ctrim2"), ("iopin", "vss")], x=-400, y=-420)

    s.text("RESISTORS", 0, -560, 0.3)
    s.res(0, -480, "R2", "7k*rspread", "vctrl", "z", why="zero 1.1 MHz with C2")
    s.res(0, -360, "R3", "10k*rspread", "vctrl", "vtune", why="third pole near 80 MHz")

    # capacitor groups: (name, top net, Cnom in pF, switch fins for the 0.15/0.30/0.60 parts, reason)
    groups = [
        ("C1", "vctrl", 0.5, (4, 8, 16), "nfin {}: ~{} ohm at ss, 4% of R2*C1"),
        ("C2", "z", 20.0, (8, 16, 32), "nfin {}: ~{} ohm at ss, well below R2"),
        ("C3", "vtune", 0.2, (3, 6, 12), "nfin {}: ~{} ohm at ss, 4% of R3*C3"),
    ]
    wires = ["z"]
    y0 = -200
    for row, (name, top, cnom, fins, why) in enumerate(groups):
        y = y0 + 320 * row
        s.text(f"{name} {cnom:g}P TRIM", 0, y - 90, 0.3)
        fixed = f"{0.72 * cnom:.4g}p*cspread"
        s.cap(0, y, f"{name}F", fixed, top, "vss", why="fixed 0.72 Cnom")
        for bit, (weight, nfin) in enumerate(zip((0.15, 0.30, 0.60), fins)):
            x = 300 + 420 * bit
            plate = f"{name.lower()}_b{bit}"
            wires.append(plate)
            value = f"{weight * cnom:.4g}p*cspread"
            s.cap(x, y - 60, f"{name}S{bit}", value, top, plate, why=f"{weight:.2f} Cnom")
            s.fet(x - 20, y + 30, f"N{name}S{bit}", "nmos_lvt", nfin, plate, f"ctrim{bit}", "vss", "vss",
                  why=why.format(nfin, round(7600 / nfin, -1)))

    s.text("WIRE LOAD", 1700, -560, 0.3)
    for k, net in enumerate(wires):
        s.cap(1700 + 150 * (k % 5), -460 + 140 * (k // 5), f"CW{k + 1}", "0.15f*wireload", net, "vss")

    s.write(Path(folder) / "loop_filter.sch")


if __name__ == "__main__":
    draw(output_folder())
