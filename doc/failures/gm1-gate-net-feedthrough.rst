Feedthrough at 1 MHz through gm1's shared gate net
==================================================

With both of gm1's devices on one gate net, vgp1, the gate-bulk capacitance of the in-side
device moved vgp1 by -24.8 dB against `in` at 1 MHz (ff_hot), and the nf-side device passed
that on to nf. The whole filter reached only 51.8 dB at 1 MHz at ff_hot (ac bench, mid
codes, schematic). The offset resize doubles both devices and with them the gate-bulk
capacitance on both sides, so more decoupling on vgp1 would not have kept up.

gm1's two gates now sit on nets of their own, vgp1p and vgp1n, each fed from vgp1 through a
490 kOhm rhigh resistor and decoupled by its own 2 pF MIM capacitor to vss. The heila_gm
cell has a gate port for each input device for this, and gm2 and gm3 tie both ports to one
net. The in-side gate now moves by -25.5 dB at 1 MHz (tt), but vgp1 follows it by only
-42.7 dB and the nf-side gate by -43.5 dB.

| corner | attenuation at 1 MHz before | after |
|---|---|---|
| tt | 59.9 dB | 76.9 dB |
| ss_cold | 67.2 dB | 84.2 dB |
| ff_hot | 51.8 dB | 69.7 dB |

The after figures are from the ac bench on the schematic, with the 800 um2 input devices in
the gm cells and the resized buffer. Both gates drop alike below vgp1 from their tunnelling
current, 5 uV at tt and 9 uV at ff_hot, 16 nV apart. The resistors add their noise as a
gate difference, 118 uV input-referred from 10 Hz to 10 kHz at tt against 102 uV with
one shared net (noise bench). A 250 kOhm pair cost only 2.4 dB at 1 MHz and 7 uV less
noise, but it left more of each well's signal on its gate in the band and raised the gain
at 5 kHz by 0.29 dB at tt, away from the Butterworth value.
