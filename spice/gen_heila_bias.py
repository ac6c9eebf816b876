"""Type out the cutoff strings of heila_bias.spice and their tap selectors"""

import re
import sys
from pathlib import Path

CELL = Path(__file__).resolve().parent / "heila_bias.spice"
BEGIN = "* Cutoff strings, typed out by gen_heila_bias.py"
END = "* End of the cutoff strings"

STEP = 1.042
TAPS = 16
MID_CODE = 8

# rppd at tt and 27 C, fitted to .op runs of 10 um and 100 um pieces, by width in um
OHM_PER_UM = {1.0: 256.9, 0.5: 507.8}
OHM_ENDS = {1.0: 70.2, 0.5: 140.0}
LONGEST_UM = 250.0

# core string total at the middle code, the selector's four switches included
CORE_MID_OHM = 91.9e3
CORE_SWITCHES_OHM = 950.0
# the V_BE string is this many copies of the core string
VBE_COPIES = 12.1


def code_ohm(code):
    """Core string resistance, switches included, at a cutoff code."""
    return CORE_MID_OHM * STEP ** (MID_CODE - code)


def pieces(name, first, last, ohm, width, reason):
    """Series rppd pieces from first to last for one resistance, each at most LONGEST_UM."""
    count = 1
    while (ohm / count - OHM_ENDS[width]) / OHM_PER_UM[width] > LONGEST_UM:
        count += 1
    length = (ohm / count - OHM_ENDS[width]) / OHM_PER_UM[width]
    nets = [first] + [f"{name}_joint{k}" for k in range(1, count)] + [last]
    return [f"x{name}{'' if count == 1 else k + 1} {nets[k]} {nets[k + 1]} vss rppd "
            f"w={width:g}u l={length:.2f}u b=0 $ {reason if k == 0 else 'next piece'}"
            for k in range(count)]


def string(prefix, top, scale, width, fixed_less=0.0):
    """From top through the fixed part to tap 15, then tap by tap to tap 0."""
    fixed = scale * code_ohm(TAPS - 1) - fixed_less
    lines = pieces(f"{prefix}_fixed", top, f"{prefix}_tap{TAPS - 1}", fixed, width,
                   f"{fixed / 1e3:.2f} kOhm, the string at code 15")
    for code in range(TAPS - 2, -1, -1):
        ohm = scale * (code_ohm(code) - code_ohm(code + 1))
        lines += pieces(f"{prefix}_segment{code}", f"{prefix}_tap{code + 1}", f"{prefix}_tap{code}",
                        ohm, width, f"{ohm / 1e3:.2f} kOhm, {(STEP - 1) * 100:.1f} % of the string at code {code + 1}")
    return lines


def selector(prefix, root, kind):
    """A binary tree of switches from root to the tap whose index is the code."""
    lines = []
    nets = [f"{prefix}_tap{k}" for k in range(TAPS)]
    for bit in range(4):
        upper = [f"{prefix}_mux{bit + 1}_{k}" for k in range(len(nets) // 2)] if bit < 3 else [root]
        for k, parent in enumerate(upper):
            for value in (0, 1):
                child = nets[2 * k + value]
                name = f"x{prefix}_switch{bit}_{2 * k + value}"
                # the net that is high when this branch is selected, and the one that is low
                on_high, on_low = (f"fc{bit}", f"fc{bit}_bar") if value else (f"fc{bit}_bar", f"fc{bit}")
                if kind == "pmos":
                    lines.append(f"{name} {parent} {on_low} {child} vdd sg13_lv_pmos w=10u l=0.15u ng=2 "
                                 "$ R_on 240 Ohm at tt, four in series 1 %")
                elif kind == "nmos":
                    lines.append(f"{name} {parent} {on_high} {child} vss sg13_lv_nmos w=4u l=0.15u ng=1 "
                                 "$ four in series below 1 % of the string")
                else:
                    lines.append(f"{name}_n {parent} {on_high} {child} vss sg13_lv_nmos w=1u l=0.15u ng=1 "
                                 "$ carries no current, passes the lower half of the range")
                    lines.append(f"{name}_p {parent} {on_low} {child} vdd sg13_lv_pmos w=2u l=0.15u ng=1 "
                                 "$ passes the upper half")
        nets = upper
    return lines


def section():
    text = [BEGIN,
            "* The four pins select one of 16 taps. The segments grow by the step, so every code moves",
            "* the currents by the same 4.2 % and the sixteen span 1.85. A binary series string cannot",
            "* have both, as its largest step is its smallest segment over the fixed part.",
            "* Core string, selected from vdd, where every switch has the whole supply as V_SG"]
    text += string("core", "core_source", 1.0, 1.0, fixed_less=CORE_SWITCHES_OHM)
    text += selector("core", "vdd", "pmos")
    text.append("* V_BE string, twelve copies of the core string, selected to vss")
    text += string("vbe", "vbe_top", VBE_COPIES, 0.5)
    text += selector("vbe", "vss", "nmos")
    text.append("* Replica source string, one copy of the core string. Its tap is sensed through")
    text.append("* transmission gates, so their resistance does not count.")
    text += string("shift", "replica_source", 1.0, 1.0)
    text += selector("shift", "shift_sense", "gate")
    text.append(END)
    return "\n".join(text) + "\n"


def main():
    source = CELL.read_text()
    pattern = re.compile(r"^\* Cutoff string.*?^\* End of the cutoff string[^\n]*\n", re.S | re.M)
    if not pattern.search(source):
        sys.exit(f"{CELL}: no cutoff string section to replace")
    CELL.write_text(pattern.sub(lambda _: section(), source))
    print(f"wrote the cutoff strings into {CELL}")


if __name__ == "__main__":
    main()
