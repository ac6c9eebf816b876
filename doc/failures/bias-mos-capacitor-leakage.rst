Gate leakage of MOS capacitors in the bias
==========================================

The second delay of rdy used an NMOS gate capacitor of 100 um2 charged by about 4 nA.
At tt its node stopped at 0.81 V, where the gate tunnelling current of the thin oxide
matched the charging current. The same oxide leaks four times more at the ff process.
The tunnelling also rules out thin-oxide capacitors on the gate nets. With 1 V across
180 um2, a PMOS capacitor to vdd passes 7 nA at tt and 25 nA at ff_hot into the net, and
up to 1.1 V appears at nf = 0.3 V. The 15.6 nA that sets vgp3 cannot absorb that.

Both delays and the four gate nets now use cap_cmim, which leaks nothing, with the 2 pF
on each gate net that the interface asks for. The MIM plates can sit over the bias
devices.
