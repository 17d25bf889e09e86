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
for this. The bench drives the gate from A through a series injection, holds the source for
AC while drawing its AC current from VOUT, and reads the returned gate-source voltage.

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

Start-up into a load bounced between 0.7 V and 1.35 V
-----------------------------------------------------

With a 120 Ohm load the first start-up sink released at 1.04 V while E was still low (the EA
slews C_SET at about 6 V/ms), so the shunt loop set VOUT near VSET + Vsg(Mc), below the
release level. The sink came back on and the output cycled between 0.72 V and 1.35 V for
about 150 us (tt, 100 pF).

Cause: the release level is fixed by FB against VREF, but the level that the shunt loop holds
follows E, which lags.

Fix: while the sink is on, 10 uA charges E, but only up to the E that would hold VOUT where it
is now (a replica chain of Mc and the native follower from VOUT). The shunt loop then takes
over at the release level without a dip, and E cannot wind up with 1 uF. The sink has a
source resistor, and the comparator's tail rises to 5 uA while the sink is on, so the sink
lets go within tens of nanoseconds once the bias has settled. The loaded start-up settles in
104 us to 112 us at tt.

Output follows the input during a 10 us ramp with no load
---------------------------------------------------------

With 100 pF and no load the output reaches 1.31 V to 1.54 V near the end of the input ramp
(startup at tt, -40 C and 105 C, and the ff_hot and ss_cold development runs) before the
loop pulls it back.

Cause: PG is tied to VOUT by the 20 pF Miller capacitor, so while VIN rises the replica
carries that capacitor's displacement current, and the pass device copies it 50 times into
VOUT. At 0.2 V/us this is about 4 uA in the replica and 0.2 mA in the pass device, enough to
make a 100 pF output follow VIN. A standard-Vt M5 did not help, which rules out M5 leakage.

Fix: none yet. With the Miller capacitor cut to 5 pF (next entries) the peak is still 1.61 V
at tt, -40 C, because the start-up sink now fires while the bias is still settling near the
end of the ramp and the comparator lets go late. The startup_peak row holds it and is listed
as unmet.

Loop bench overstated the shunt margin
--------------------------------------

The first loop bench took v(A) as the voltage returned to M5, although M5's source sits on
VOUT, so the returned gate-source voltage is v(A) - v(VOUT). Where the gain from VOUT to A is
near 1 the error is large: a ladder candidate read 45.6 deg at 100 pF, 0.1 mA and really had
39.6 deg, and it oscillated at no load with 1.98 V at tt (a 50 mV limit cycle near 60 kHz in
the dc bench).

Cause: a measurement error in the bench, found while tuning the compensation. The double
injection was also applied at a port whose return is a difference of two nodes, where
Middlebrook's current formula does not hold.

Fix: the bench now returns v(A) - v(VOUT) and uses the voltage injection alone at the gate,
whose own current is only capacitive. The margins of the committed first cut, measured
again this way at tt, fell from 30 deg to 28 deg at worst.

Shunt loop still short of 45 deg at light load
----------------------------------------------

With a single 10 kOhm and 200 pF branch from A to VOUT the corrected bench reads 28 deg at
tt with 1 uF and 0.1 mA or 1 mA, and 32 deg at 300 pF with 10 mA.

Cause: the gain from VOUT to A steps from its DC value to 1 + gm_c Rz in one step, and the
phase lag of that step lands on the crossover for some load capacitance at every current.
At light load the pass-gate pole (the replica's gm over the gate capacitance and the Miller
capacitor) is low as well.

Fix, partial: the single branch became a three-step ladder (1.9 kOhm with 40 pF, 12 kOhm with
80 pF, 57 kOhm with 140 pF), the PG Miller capacitor fell from 20 pF to 5 pF, a 114 kOhm
resistor from A to VSS limits the DC gain at A, the replica became two units (ratio 25), M5
became 40/0.5 and the mirror 36/0.35. That version oscillated at no load, so a 25 uA preload
from VOUT keeps the pass device and the drive away from their slowest poles. The quiescent
current rose from 72 uA to 117 uA at tt. The worst margin at tt rose to 40 deg (1 nF,
0.1 mA), still listed as unmet.

Loaded start-up stuck at 0.75 V at ss_cold
------------------------------------------

After the replica became two units, the start-up into 120 Ohm at ss, -40 C stopped at 0.75 V
(startup_load).

Cause: the pass device now copies the replica current 25 times instead of 50, and the sink,
limited by a 1 kOhm to 2 kOhm source resistor and in triode with PG near 0.48 V, with M5 at 0.75 V of
gate drive, pulled only about 0.25 mA from PG, which gives 6.3 mA.

Fix: the sink became 20/0.5 with 0.53 kOhm. The loaded start-up
then settles in 133 us and recovers from a short in 158 us at ss_cold.

No regulated operating point at ss_cold, 10 mA, 10 pF to 100 pF
----------------------------------------------------------------

The AC benches (loop, psrr) at ss_cold with 10 mA and 10 pF, 30 pF or 100 pF find no
regulated operating point: Newton, gmin and source stepping fail, and ngspice's transient
fallback, which steps the supply on with the full load, ends at 1.04 V near the start-up
comparator's threshold, or takes many minutes. A transient with a 10 us ramp and the load
applied after start-up settles at 1.198 V there without ringing.

Cause: not found yet. A transient from zero with a 1 ns supply step, 10 pF and the 10 mA load
on from the start settles at 1.199 V in 300 us, so the circuit starts there; only the
operating-point search fails. A 1.5 ms fallback and a load that stays resistive up to 1.15 V
did not help. A 1 TOhm shunt on every node (.option rshunt) lets gmin stepping converge in
ngspice's default mode, but not under the HSPICE compatibility mode that the sign-off runs use.

Fix: none yet. The op check in the post script refuses these points, and their rows are
listed as unmet.
