"""Type out heila_dac.spice, whose binary-weighted stacks are regular"""

import sys
from pathlib import Path

WU = 0.3        # unit finger width, um
NSTACK = 5      # devices in a unit stack
L = []
a = L.append

def stack(name, d, s, g, w, ng, n, prefix):
    nodes = [d] + [f"{prefix}{i}" for i in range(1, n)] + [s]
    return [f"x{name}{i+1} {nodes[i]} {g} {nodes[i+1]} vdd sg13_lv_pmos w={w:g}u l=10u ng={ng}"
            for i in range(n)]

a("* heila_dac offset trim current DAC, typed out by gen_heila_dac.py")
a(".subckt heila_dac vdd vss os0 os1 os2 os3 os4 os5 ib trp trn")
a("")
a("* Reference")
a("* Give the unit five times the reference length and the reference 38 unit fingers, so a")
a("* unit carries ib / 190 at the reference's current density.")
a(f"xref ib ib vdd vdd sg13_lv_pmos w={38*WU:g}u l=10u ng=38 $ gm/ID 28 at 1.75 nA/um, L 10u, table tt")
a("")
a("* Code inverters")
for k in range(6):
    a(f"xinvbarn{k} osbar{k} os{k} vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only")
    a(f"xinvbarp{k} osbar{k} os{k} vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width")
    a(f"xinvtruen{k} ostrue{k} osbar{k} vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel for low leakage, static load only")
    a(f"xinvtruep{k} ostrue{k} osbar{k} vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ twice the NMOS width")
a("")
a("* Binary units")
a("* Scale the switches with the bit as well, because at 85 C their junction and gate overlap")
a("* leakage is a few pA per device and a fixed amount per bit bends the code at the carry.")
for k in range(6):
    n = 2**k
    a(f"* bit {k}, {n} unit finger{'s' if n > 1 else ''} of {WU:g}u in a stack of {NSTACK}, L 50u, {n} x ib / 190")
    L.extend(stack(f"source{k}_", f"unit{k}", "vdd", "ib", n*WU, n, NSTACK, f"source{k}_"))
    a(f"xswitchp{k} trp osbar{k} unit{k} vdd sg13_lv_pmos w={n*0.3:g}u l=1u ng={n} $ one 0.3u finger per unit, so its leakage scales with the bit")
    a(f"xswitchn{k} trn ostrue{k} unit{k} vdd sg13_lv_pmos w={n*0.3:g}u l=1u ng={n} $ one 0.3u finger per unit, so its leakage scales with the bit")
a("")
a("* Fixed unit")
a("* The off device on trp matches the leakage of an off switch in every bit.")
a(f"* one unit finger of {WU:g}u in a stack of {NSTACK}, L 50u, ib / 190")
L.extend(stack("sourcefixed", "unitfixed", "vdd", "ib", WU, 1, NSTACK, "sourcefixed"))
a("xswitchfixedn trn vss unitfixed vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ same as a bit switch")
a("xswitchfixedp trp vdd unitfixed vdd sg13_lv_pmos w=0.3u l=1u ng=1 $ same as a bit switch, always off")
a(".ends")
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
out = folder / "heila_dac.spice"
out.write_text("\n".join(L) + "\n")
print(f"wrote {out}")
