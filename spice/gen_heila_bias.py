"""Type out the cutoff string of heila_bias.spice and its tap selector"""

import re
import sys
from pathlib import Path

CELL = Path(__file__).resolve().parent / "heila_bias.spice"
BEGIN = "* Cutoff string, typed out by gen_heila_bias.py"
END = "* End of the cutoff string"

STEP = 1.042
TAPS = 16
MID_CODE = 8

# rppd of 1 um width at tt and 27 C, fitted to .op runs of 10 um and 100 um pieces
OHM_PER_UM = 256.9
OHM_ENDS = 70.2
LONGEST_UM = 250.0

# string total at the middle code, the selector's four switches included
MID_OHM = 95.8e3
SWITCHES_OHM = 950.0


def code_ohm(code):
    """String resistance, switches included, at a cutoff code."""
    return MID_OHM * STEP ** (MID_CODE - code)


def pieces(name, first, last, ohm, reason):
    """Series rppd pieces from first to last for one resistance, each at most LONGEST_UM."""
    count = 1
    while (ohm / count - OHM_ENDS) / OHM_PER_UM > LONGEST_UM:
        count += 1
    length = (ohm / count - OHM_ENDS) / OHM_PER_UM
    nets = [first] + [f"{name}_joint{k}" for k in range(1, count)] + [last]
    lines = []
    for k in range(count):
        label = reason if k == 0 else "next piece"
        lines.append(f"x{name}{'' if count == 1 else k + 1} {nets[k]} {nets[k + 1]} vss rppd "
                     f"w=1u l={length:.2f}u b=0 $ {label}")
    return lines


def string():
    """From core_source through the fixed part to tap 15, then tap by tap to tap 0."""
    fixed = code_ohm(TAPS - 1) - SWITCHES_OHM
    lines = pieces("core_fixed", "core_source", f"core_tap{TAPS - 1}", fixed,
                   f"{fixed / 1e3:.2f} kOhm, the string at code 15 less the switches")
    for code in range(TAPS - 2, -1, -1):
        ohm = code_ohm(code) - code_ohm(code + 1)
        lines += pieces(f"core_segment{code}", f"core_tap{code + 1}", f"core_tap{code}", ohm,
                        f"{ohm / 1e3:.2f} kOhm, {(STEP - 1) * 100:.1f} % of the string at code {code + 1}")
    return lines


def selector():
    """A binary tree of PMOS switches from vdd to the tap whose index is the code."""
    lines = []
    nets = [f"core_tap{k}" for k in range(TAPS)]
    for bit in range(4):
        upper = [f"core_mux{bit + 1}_{k}" for k in range(len(nets) // 2)] if bit < 3 else ["vdd"]
        for k, parent in enumerate(upper):
            for value in (0, 1):
                # a PMOS conducts with its gate low: fc_bar for a one, the pin itself for a zero
                gate = f"fc{bit}_bar" if value else f"fc{bit}"
                lines.append(f"xcore_switch{bit}_{2 * k + value} {parent} {gate} {nets[2 * k + value]} vdd "
                             "sg13_lv_pmos w=10u l=0.15u ng=2 $ R_on 240 Ohm at tt, four in series 1 %")
        nets = upper
    return lines


def section():
    text = [BEGIN, "* The four pins select one of 16 taps. The segments grow by the step, so every code moves",
            "* the core current by the same 4.2 % and the sixteen span 1.85. A binary series string",
            "* cannot have both, as its largest step is its smallest segment over the fixed part."]
    text += string()
    text.append("* Select the tap from vdd, where every switch has the whole supply as V_SG.")
    text += selector()
    text.append("* wire load estimate of the taps and the selector")
    text += [f"cw_core_tap{k} core_tap{k} vss 1f" for k in range(TAPS)]
    text += [f"cw_core_mux{bit}_{k} core_mux{bit}_{k} vss 2f" for bit in (1, 2, 3) for k in range(TAPS >> bit)]
    text.append(END)
    return "\n".join(text) + "\n"


def main():
    source = CELL.read_text()
    pattern = re.compile(r"^\* Cutoff string.*?^\* End of the cutoff string[^\n]*\n", re.S | re.M)
    if not pattern.search(source):
        sys.exit(f"{CELL}: no cutoff string section to replace")
    CELL.write_text(pattern.sub(lambda _: section(), source))
    print(f"wrote the cutoff string into {CELL}")


if __name__ == "__main__":
    main()
