"""Type out heila_gm.spice, whose long device stacks are regular"""

import sys
from pathlib import Path

def stack(name, d, g, s, b, model, w, l, ng, n, prefix):
    lines = []
    nodes = [d] + [f"{prefix}{i}" for i in range(1, n)] + [s]
    for i in range(n):
        lines.append(f"x{name}{i+1} {nodes[i]} {g} {nodes[i+1]} {b} {model} w={w} l={l} ng={ng}")
    return lines

P, N = "sg13_lv_pmos", "sg13_lv_nmos"
MIRROR_W, MIRROR_L, MIRROR_STACK = "1u", "8u", 4
SINK_W, SINK_L, SINK_FINGERS, SINK_STACK = "14u", "10u", 5, 14
FINGER_W = "2.8u"
TWO_FINGERS_W = "5.6u"
L = []
a = L.append
a("* heila_gm bulk-driven transconductor, typed out by gen_heila_gm.py")
a(".subckt heila_gm vdd vss inp inn out ib vgpp vgpn trp trn")
a("* The two input devices have their own gate ports (vgpp on the inp side, vgpn on the inn")
a("* side), so that gm1's gates can sit on separate nets and the inp well's gate-bulk charge")
a("* does not reach the inn well. gm2 and gm3 tie both to one net.")
a("")
a("* Reference")
a("xref ib ib vdd vdd sg13_lv_pmos w=16u l=5u ng=4 $ gm/ID 28 at 6.25 nA/um, L 5u, table tt, four 25 nA fingers")
a("")
a("* Tail from the sink leg")
a("* Copy the sink bias into the tail, so that the tail is zero until the sinks conduct. A tail")
a("* fed from ib ran while vbn charged the sink stacks' gates, and the pair's surplus current")
a("* forward-biased the held wells by 0.6 V at power-up.")
a("* two sink fingers at 75 nA, same density as the sinks")
L += stack("tailcopy", "tailgate", "vbn", "vss", "vss", N, TWO_FINGERS_W, SINK_L, 2, SINK_STACK, "tailcopy")
a("xtaildiode tailgate tailgate vdd vdd sg13_lv_pmos w=12u l=5u ng=3 $ three reference fingers, takes the 75 nA copy")
a("xtail source tailgate vdd vdd sg13_lv_pmos w=48u l=5u ng=12 $ 4 x the copy, 300 nA, weak inversion holds it down to 0.1 V")
a("")
a("* Input pair")
a("xinputp trn vgpp source inp sg13_lv_pmos w=80u l=10u ng=8 $ 800 um2 for offset, drawn as two wells of four fingers, four times the replica in heila_bias")
a("xinputn trp vgpn source inn sg13_lv_pmos w=80u l=10u ng=8 $ as xinputp")
a("")
a("* Folding sinks")
a("* 1960 um2 stack of fourteen for offset, the first stack's W/L at 187.5 nA, so the fold leg")
a("* carries about 35 nA; five fingers a level")
L += stack("sinka", "trn", "vbn", "vss", "vss", N, SINK_W, SINK_L, SINK_FINGERS, SINK_STACK, "sinka")
a("* as sinka")
L += stack("sinkb", "trp", "vbn", "vss", "vss", N, SINK_W, SINK_L, SINK_FINGERS, SINK_STACK, "sinkb")
a("")
a("* Regulated NMOS cascodes")
a("* Regulate the cascodes, since sg13_lv_nmos has gds/ID near 0.5 /V even at L 10u and a plain")
a("* cascode leaves the cell near 55 dB.")
a("xcascodea mirror gatea trn vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 30 at 35 nA with 0.2 V of source bias, saturated at 0.1 V")
a("xcascodeb out gateb trp vss sg13_lv_nmos w=4u l=10u ng=1 $ gm/ID 30 at 35 nA with 0.2 V of source bias, saturated at 0.1 V")
a("")
a("* Cascode amplifiers")
for side, sense in (("a", "trn"), ("b", "trp")):
    a(f"xauxtail{side} aux{side} ib vdd vdd sg13_lv_pmos w=4u l=5u ng=1 $ one 25 nA reference finger")
    a(f"xauxsense{side} gate{side} {sense} aux{side} vdd sg13_lv_pmos w=4u l=10u ng=1 $ gm/ID 29 at 12.5 nA, "
      "the well at vdd raises V_SG to keep 0.2 V of V_SD")
    a(f"xauxref{side} auxload{side} vref aux{side} vdd sg13_lv_pmos w=4u l=10u ng=1 $ matches the sense device")
    a("* two-device stack for output resistance, V_GS 0.13 V at 12.5 nA, table tt")
    L += stack(f"auxdiod{side}", f"auxload{side}", f"auxload{side}", "vss", "vss", N, "2u", "10u", 1, 2,
               f"auxdiod{side}")
    a("* mirror of the diode stack")
    L += stack(f"auxload{side}", f"gate{side}", f"auxload{side}", "vss", "vss", N, "2u", "10u", 1, 2,
               f"auxout{side}")
    a(f"xcomp{side} vdd gate{side} vdd vdd sg13_lv_pmos w=6u l=5u ng=1 $ 0.45 pF of inverted gate on the "
      "amplifier's output, 60 degrees in the cascode loop")
a("")
a("* PMOS cascode mirror")
a("* Keep the mirror devices small, because 240 um2 ones put the mirror pole near 30 kHz and")
a("* 9 degrees of lag into gm at 10 kHz.")
a("* 32 um2 in four, 35 nA")
L += stack("mirrora", "draina", "mirror", "vdd", "vdd", P, MIRROR_W, MIRROR_L, 1, MIRROR_STACK, "mirrora")
a("* 32 um2 in four, 35 nA")
L += stack("mirrorb", "drainb", "mirror", "vdd", "vdd", P, MIRROR_W, MIRROR_L, 1, MIRROR_STACK, "mirrorb")
a("xcascodepa mirror vcp draina vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 27 at 35 nA, saturated at 0.12 V")
a("xcascodepb out vcp drainb vdd sg13_lv_pmos w=8u l=10u ng=1 $ gm/ID 27 at 35 nA, saturated at 0.12 V")
a("")
a("* Sink bias")
a("xbiasn vbn ib vdd vdd sg13_lv_pmos w=12u l=5u ng=3 $ three 25 nA reference fingers")
a("* two sink fingers at 75 nA, same density as the sinks")
L += stack("diodn", "vbn", "vbn", "vss", "vss", N, TWO_FINGERS_W, SINK_L, 2, SINK_STACK, "diodn")
a("")
a("* Fold reference")
a("* Hold the folding nodes at vref, which follows the sink overdrive over corners where a")
a("* plain V_GS would not.")
a("xfollow vdd vbn vref vss sg13_lv_nmos w=10u l=10u ng=1 $ V_GS 0.13 V at 75 nA, vref tracks the sink overdrive")
a("* two sink fingers at 75 nA, same density as the sinks")
L += stack("followsink", "vref", "vbn", "vss", "vss", N, TWO_FINGERS_W, SINK_L, 2, SINK_STACK, "followsink")
a("")
a("* PMOS cascode bias")
a("* stack of four at the PMOS cascodes' current, leaves 0.14 V across the mirror at the top of the swing")
L += stack("diodp", "vcp", "vcp", "vdd", "vdd", P, "1.5u", "10u", 1, 4, "diodp")
a("* one sink finger at 37.5 nA, same density as the sinks")
L += stack("biasp", "vcp", "vbn", "vss", "vss", N, FINGER_W, SINK_L, 1, SINK_STACK, "biasp")
a(".ends")
folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
out = folder / "heila_gm.spice"
out.write_text("\n".join(L) + "\n")
print(f"wrote {out}")
