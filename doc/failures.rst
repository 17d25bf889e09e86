Design failures
===============

Each entry names what failed, its cause and the fix. Figures are from the schematic at the
corner named, from the run given.

Shunt return ratio at the pass gate reads negative at DC
--------------------------------------------------------

A double injection at PG (tt, 10 mA, 10 pF) gave a return ratio of -170 at 10 Hz, and a
second one at the gate of M5 alone gave -21.

Cause: M5 has its source on VOUT, so its current is drawn from VOUT and its gate-source
voltage carries VOUT directly. Two positive loops exist besides the intended one. With PG
broken, VOUT to A to M5 and back to VOUT (through the M5 source current) stays closed with a
gain near 12. With only the M5 gate broken, VOUT to the M5 source to the mirror to the pass
device stays closed. Either break leaves an open-loop pole in the right half plane, so no
phase margin can be read there.

Fix: the shunt loop is broken at the controlling port of M5 (gate and source), which every
path through the gate drive crosses. The core brings out the M5 gate (GM5) and source (SM5)
for this. The negative loop gain then reads 34 to 127 at DC. The double injection is made at
the gate, and the bench holds the source for AC while drawing its AC current from VOUT.

Shunt loop unstable at 10 pF
----------------------------

With 1.8 pF and 14 kOhm from A to VOUT, or 1.8 pF from PG to VOUT, the shunt loop crossed
at 0.6 GHz with -97 deg to -110 deg of margin (tt, 10 mA, 10 pF, ideal VSET).

Cause: the gain from A to the output current is about K N gm5, 30 times the output
conductance at 10 mA, so the loop keeps its gain far past the mirror and pass-gate poles
when the load is small.

Fix: 200 pF with 10 kOhm from A to VOUT (the gain from VOUT to A falls to 1 + gm_c Rz above
the zero) and 20 pF from PG to VOUT (a Miller integrator around the pass device). Margins at
the eight probe points then lay between 46 deg and 80 deg with ideal VSET.

Output rises to 1.80 V at ff_hot with no load
---------------------------------------------

The first closed-loop run held 1.80 V at ff, 105 C, 1.98 V and no load.

Cause: M5 (pfet_01v8_lvt, 20/0.5) leaked 0.7 uA with zero gate drive, and the 0.68 uA floor
added to it. Fifty times their sum exceeded what I_B and the divider draw from VOUT.

Fix: a 1 uA bleed at the mirror input swallows the M5 leakage, and the floor was cut to
about 0.12 uA (1/8). The output then regulates at 1.1997 V there.

False operating points at 10 mA
-------------------------------

The AC benches found operating points with VOUT at 0.89 V and then 0.54 V at 10 mA, although
the transients regulate.

Cause: with M5 conducting from VOUT while Mc is off, a state where M5 alone sets the full load
current is a DC solution. The first start-up sink, an NMOS detector on VOUT, made a second one
by regulating VOUT at its own threshold, where M5 cannot yet carry a large load (this would
also have held a heavily loaded start-up near 0.5 V).

Fix: the start-up sink is driven by a comparator of FB against VREF with an 8:1 pair, so it
releases only above about 1.04 V, where M5 carries the full load. No DC solution below that
carries 10 mA, and every AC bench now starts from the regulated state.
