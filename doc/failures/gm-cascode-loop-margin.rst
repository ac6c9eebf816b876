Regulated-cascode loops ring
============================

The gm cell's two regulated cascodes had 33 to 40 degrees of phase margin (``gmloop``
bench, output on 14 pF, schematic), and 25 to 31 degrees once the cell was resized for
offset. The cascode amplifier's output (gatea, gateb) carries only the cascode's gate, so
its pole sat near the pole of the folding node, and both lie within a factor of three of
the loop's 340 to 450 kHz crossing.

Each amplifier output now carries an inverted 6/5 um PMOS gate to vdd, about 0.45 pF.
The loops cross at 80 to 130 kHz with 65 to 73 degrees at tt, ss_cold and ff_hot. At
ff_hot the gate's tunnelling current lowers the loop's DC gain from 36 to 21 dB, and the
cell's DC gain at 0.6 V falls from 79.4 to 75.0 dB, still above the 64 dB row.

Tried first, on the same bench:

- A 0.3 pF MIM capacitor on each output gave 70 degrees, but needs MIM in the gm cell's
  row layout, which places transistors only.
- Wider cascodes (12 and 20 um), whose gate-source capacitance splits the poles, gave 48
  and 57 degrees, and the gm block bench then lost its operating point at tt.
- A 4/5 um PMOS gate gave 59 to 64 degrees, short of 60 at ss_cold.
