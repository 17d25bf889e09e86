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

The AC benches (loop, psrr) at ss_cold with 10 mA found no regulated operating point: Newton, gmin
and source stepping failed, and ngspice's transient fallback ended at 1.04 V near the start-up
comparator's threshold, or took many minutes. A transient settled at 1.198 V there.

Cause: not a second DC state. Newton started from the end state of the transient fallback did not
converge, for the first-cut cells (VOUT 1.275 V, E 1.62 V) nor with the E clamp (1.04 V), while
Newton started from a settled regulated state converged. The search itself fails from the default
guess.

Fix: every AC bench steps the supply on in a 0.6 ms transient, writes its end state with wrnodev,
turns it into .nodeset lines of a copy of the deck, and lets Newton converge on its own from
there. The post scripts refuse a run whose log shows the transient fallback, and hold A, E and
VSET inside their windows. All ten loop points and all four psrr points at ss_cold with 10 mA
now find the operating point directly.

Output jumps to 1.61 V at the end of the input ramp
----------------------------------------------------

startup at tt, -40 C, 100 pF, no load: 1.61 V near the end of the 10 us ramp.

Cause: the comparator fired while NBIAS was still settling, with VOUT at 0.68 V. The sink pulled
PG from 1.14 V to 0.78 V within 0.1 us, and the comparator's PMOS mirror let go about 150 ns late
with VOUT rising at about 6 V/us.

Fix: a bias detector keeps the sink off until NBIAS is near its final value, a lead from VOUT on
the comparator input and a rate limit cut the sink early. The peak is now the final value.

Output follows the input ramp at 105 C with the sink off
---------------------------------------------------------

startup at 105 C (ss and ff): 1.36 V during the ramp.

Cause: before the bias is up the buffer has no sink current, so VSET rode up with VOUT through
the gate of Mc. Mc was off, A lagged VOUT through the ladder, and M5 turned M8 on.

Fix: the bias detector also pulls VSET down until the bias is up.

E winds up during an output short and a loaded start-up
--------------------------------------------------------

startup_load at ff_hot, 105 C: 1.57 V after the 50 us short is released, 1.51 V in the loaded
start-up.

Cause: while FB sits near zero the EA slews C_SET upward, and the E boost capped only itself.

Fix: a clamp that sinks up to 20 uA from E while the start-up sink is on, whenever a 1/30 copy of
Mc shows that Mc would carry less than I_B. E is then held where the present VOUT is kept,
whatever drives it. Both peaks now equal the final value.

Start-up switches created a DC state at 1.03 V
----------------------------------------------

loop at ss_cold, 10 mA, 1 nF and 3 nF: Newton converged at VOUT 1.03 V.

Cause: with a pull-up on the switch node from PBIAS, the boost and the clamp acted while the
comparator was only half on. That comparator is weak at ss, -40 C (its tail devices are in
triode), and the clamp then held E at the value for the present VOUT with A near ground.

Fix: the switches are driven by an inverter from the comparator output again, so they act only
once the sink is fully on. A two-threshold trip point was tried first and left E wound up at
10 pF and 100 pF.

Rate limit that never let the sink on at ss_cold
------------------------------------------------

startup at ss_cold, -40 C: 258 us to settle.

Cause: the rate limit's pull-down rested at 0.5 uA, above the comparator's 0.25 uA slow tail.

Fix: its rest current was cut to about 30 nA.

Mc in triode at ff_hot with light load
--------------------------------------

dc state at ff_hot, 1.98 V: Vsd(Mc) was 53 mV at no load and 73 mV at 0.1 mA, with gds of Mc
three times its gm, so the gain from VOUT to A fell below 1. At ss_cold with 10 mA, A sat at
0.21 V with M5 carrying 364 uA (scratch transients, schematic).

Cause: A is the drain of Mc and the gate of M5, and both sources sit on VOUT, so Vsd(Mc) equals
Vsg(M5). M5 (pfet_01v8_lvt) needs only tens of millivolts of gate drive at 105 C with a few
microamperes, and close to 1 V at -40 C with 0.36 mA.

Fix: the mirror ratio from M7 to M8 rose from 2 to 4, which halves the M5 current at 10 mA, and a
level shift of one PBIAS unit into 109 kOhm (bypassed by 3.6 pF) sits between A and the M5 gate.
The shift follows the bias current times a poly resistor, so it is 0.14 V at ff, 105 C, 0.11 V at
tt and 0.08 V at ss, -40 C (no load). Vsd(Mc) is now 0.26 V at ff_hot with no load, and A is 0.23 V at
ss_cold with 10 mA. Two other fixes were tried first. A ratio of 8 with an 8 uA bleed gave
0.16 V, but M5 then carried the bleed current at light load, the shunt gain at 0.1 mA rose four
times and the output oscillated by 30 mV peak to peak at ff_hot with no load (pm_shunt 0.4 deg at
10 pF, 0.1 mA). M5 with its well on VIN shifted its threshold by 0.14 V at ff, 105 C and 0.08 V
at ss, -40 C, but also let supply ripple into the drive and left a dead zone in which the
mirror was off at no load.

Loop bench read the shunt return through the body of M5
--------------------------------------------------------

Scratch runs of the loop bench showed the gain from the M5 gate to the mirror node rising by
18 dB from 10 kHz to 1 MHz (ff_hot, no load, 300 pF).

Cause: a measurement error. The break held the source of M5 but not its well, which sat on
VOUT, so VOUT still reached the M5 current through the body effect and a closed inner loop stayed
inside the measurement. The margins of the first cut were read with it.

Fix: M5 has its well on its own source, which is VOUT in the regulator, so the held SM5 breaks
the body path as well. With the corrected break the first cut's worst margin at the locked
points was 18.8 deg (ff_hot, 1 uF, 0.1 mA) instead of 26.7 deg.

Shunt margin at light load with 30 pF to 30 nF
-----------------------------------------------

pm_shunt and pm_shunt_between stay under 45 deg at light load with mid-range capacitances and,
at tt, with 10 mA and 10 pF to 100 pF.

Cause: at light load the shunt loop crosses over where the output pole (gm of Mc over C_L) and
the pass-gate pole (the replica's gm over the gate and Miller capacitance) meet, and the ladder's
step from its dc gain to its high-frequency gain adds its lag there. The replica carries a few
microamperes at ff, 105 C, because the pass device at 0.78 V of drop conducts up to 170 times the
replica current, not 25. Two demands meet at those crossovers: the load step needs the gain
from VOUT to A to stay high up to about 1 MHz, and the margin needs it near 1 or lower from
0.3 MHz to 3 MHz at light load. By the gain-phase relation, a gain that falls by a decade over
a decade lags about 90 deg, so no ladder meets both.

Three attempts, each on the loop grid of 110 points at tt, ff_hot and ss_cold (scratch runs of
the loop bench, schematic):

1. A search over the ladder (two and three steps), the Miller capacitor, the resistor from PG to
   VIN and the preload, 21 steps: worst locked point 27.5 deg, 25 points under 45 deg, undershoot
   40 mV to 43 mV.
2. Limited gain, with the dc load at A cut to 12 kOhm to 17 kOhm: worst 37.8 deg, 11 points
   under 45 deg, but the undershoot rose to 70 mV to 89 mV and the quiescent current to 144 uA.
3. The committed design (ladder of 1.9 kOhm with 60 pF and 7.5 kOhm with 80 pF, 71 kOhm at A,
   5.5 pF from PG to VOUT, 70 kOhm from PG to VIN): worst locked point 19.9 deg (ff_hot, 1 nF,
   0.1 mA) and 17.2 deg between them (ff_hot, 300 pF, 0.1 mA), undershoot 38.3 mV to 46.1 mV
   (signoff run at commit 64ce24a). With 20 kOhm from PG to VIN the margins were up to 7 deg
   better, but the start-up failed (next entry).

Fix: none that meets both rows. pm_shunt and pm_shunt_between stay listed as unmet with their best
figures, and the load step is kept.

On the extracted leaves (signoff run at commit a695f42) pm_shunt misses at 16 of 36 points: at
0.1 mA with 1 nF and 100 nF, at 1 mA with 100 nF and 1 uF, and at 10 mA with 10 pF, 100 nF and
1 uF, worst 18.4 deg at ff_hot, 1 nF, 0.1 mA. pm_shunt_between misses at 20 of 54 points, worst
16.2 deg at ff_hot, 300 pF, 0.1 mA.

Pass-gate resistor of 20 kOhm stalled the start-up at ss, -40 C
----------------------------------------------------------------

signoff run at commit 09aca17: the loop bench's settling transient at ss_cold, 10 pF,
0.1 mA ended at 0.93 V, so its operating point came from the transient fallback, and startup
peaked at 1.271 V at tt, 105 C. A scratch transient with the supply stepped on at ss_cold
wandered between 0.5 V and 1.04 V for 2 ms with E held at 0.41 V by the clamp.

Cause: the resistor from PG to VIN draws 40 uA to 75 uA at ss, -40 C that the start-up sink must
pull first, and the sink, with its gate at 0.55 V to 1 V there, cannot. At 105 C the resistor held
PG at VIN during the input ramp, so the sink started the output from 0.09 V at full strength and
the comparator let go late.

Fix: 70 kOhm. The loop bench's 0.6 ms settling transient at ss_cold, 10 pF, 0.1 mA then reaches
the regulated state (signoff run at 64ce24a), a scratch stepped start-up with 50 kOhm settled
within 400 us, and the start-up peak is 1.257 V at worst (ff_hot, -40 C). Opening the resistor while the sink is on, a three times
faster rate limit, and a 2.4 times larger sink resistor were tried first and left peaks of 1.25 V
to 1.32 V.

Undershoot at the corner crossings
----------------------------------

make crossings at commit 64ce24a: 54.3 mV at ss, 105 C, 1.62 V, 50.1 mV at 1.98 V and 50.6 mV at
tt with high passives, against 46.1 mV at ff_hot in CI.

Cause and fix: "Undershoot at 105 C and 1.62 V" below. The high passives lower I_B and with it
gm_c (37 uA and 0.45 mS at tt, 33 uA and 0.36 mS with high passives, at 0.5 mA on the schematic),
as the hot end lowers the pass device's gm.

Guard-ring vias at the ring's corners
-------------------------------------

The first divider layout (guard ring with via coverage on all four sides) gave mcon spacing
(ct.2) and metal1 width (m1.1) errors at the four corners of the generator's ring.

Cause: the generator's corner vias of the top and bottom sides sit too close to those of the
left and right sides.

Fix: via coverage on the left and right sides only (viagl, viagr); every drawn ring is tied
through those sides.

Via1 on a 0.23 um stripe
------------------------

The gate buffer (metal1 spacing, 23 errors), the error amplifier (via.5a, 1,482 errors) and the
bias (via.5a, via.4a) failed DRC where a via1 sat on a source or drain stripe, a resistor head or a
ring side.

Cause: the generator's metal1 stripes are 0.23 um wide, less than a via1 with its enclosure, and
a wide via pad came within 0.14 um of the ring.

Fix: the metal1 under each via1 is widened locally to 0.26 um and runs 0.03 um past the via box
(the strip helper in layout/draw.tcl and a tap helper in the bias script).

MIM arrays joined only within a column
--------------------------------------

LVS of the compensation at its first layout found 5 capacitors and 9 nets against 3 and 6, and
its bench ran from the transient fallback with a floating bottom plate (net_84_8_n113_m3). A 3 by
2 test array in the error amplifier extracted as three separate pairs.

Cause: the generator joins the units of one column only, a single row (ny 1) not at all, and with
bconnect 0 not even the bottom plates of a column.

Fix: a metal4 strap along one edge of every array touches the top plates of all its columns, and
the bottom plates lie on one metal3 sheet (compensation, FVF) or on metal4 edge bars (error
amplifier). The Miller capacitor is one column of three units.

Metal3 near a MIM capacitor
---------------------------

DRC of the compensation, the bias and the start-up cell reported capm.11 (1.34 um from capm to
unrelated metal3) and capm.2b_a (1.2 um from the bottom plate to other metal3) at via landings and
pins beside the arrays. In the compensation the first PG pin overlapped the VOUT sheet and LVS
found PG and VOUT shorted.

Cause: the landings of the top-plate nets were placed at the arrays' edges.

Fix: the landings moved 1.5 um or more away, at the end of metal4 taps, and the PG pin lies below
its strap, clear of the sheet.

Tail of the error amplifier split into fingers
----------------------------------------------

Drawn as 2 fingers of 6/2 the extracted amplifier had a gm_eff 5 % high (14.70 uS against
13.99 uS) and 2 dB more gain, and as 3 fingers of 4/2 (the three PBIAS units of the note) 13 %
high (15.84 uS).

Cause: a narrow finger carries more current per width than the schematic's single 12 um device,
so the tail current rises.

Fix: the tail is drawn as one 12 um finger, and the extracted and schematic gains agree within
0.01 dB (signoff run of signoff/tetrel_ea.toml).

Quiescent current refused as unsettled on the extracted leaves
--------------------------------------------------------------

signoff run at commit 69b63a8 with five drawn leaves: the quiescent post script refused its
figure (moves 1.29 uA over the last 50 us, allowed 1 uA).

Cause: with trapezoidal integration the supply current of the extracted capacitances alternates
by 0.1 uA from step to step, and the last point of the transient jumps by 1.2 uA.

Fix: the quiescent bench integrates with gear; it then settles at 99.8 uA at tt.

Device probe of the start-up sink in the extracted netlist
----------------------------------------------------------

Once the start-up cell was drawn, every dc run failed on a missing device,
@m.xldo.xldo.xcore.xstart.xmss.msky130_fd_pr__nfet_01v8[id].

Cause: extraction renumbers the devices and keeps only the net names.

Fix: the dc bench reads the voltage across the sink's 0.53 kOhm degeneration (SS_DEG), and the own
row startup_sink_off bounds it at 53 uV, which is 0.1 uA.

Metal2 short between two columns of the start-up cell
-----------------------------------------------------

A column of XCl's VOUT landing came within 0.3 um of XRl's FBL column in the first start-up
layout, and LVS found FBL and VOUT shorted.

Cause: the capacitor was placed over the resistor array's end bars.

Fix: XCl moved so that its columns clear bars 24 and 43.

Two pins of one net beside each other at the top level
------------------------------------------------------

DRC of the first assembled top found a via4 spacing error at the FVF's VOUT and SM5 pins, 1.2 um
apart, and metal4 spacing errors of 0.1 um between the landings on the bias's NBIAS and PBIAS pins
and the capacitor taps above them.

Cause: each pin had its own vertical and via4 onto the line, and the landings stopped short of the
taps of the same nets.

Fix: SM5 joins VOUT in metal4 beside the pins, with one vertical, and the landings on the bias
pins overlap the taps.

Start-up peak on the extracted leaves
-------------------------------------

signoff run at commit 69b63a8 with every leaf drawn: startup_peak 1.2776 V at ff_hot, -40 C
(limit 1.26 V), against 1.257 V on the schematic. The other start-up rows were met.

Cause: during the start-up at ff, -40 C the comparator and the sink fire about twenty times
while E climbs, and each kick lifts VOUT from about 0.95 V to 1.22 V or more; after the
comparator lets go the output rises for another 1.3 us while PG recovers, and the kicks grow
as E rises. The first start-up layout was one 266 um row whose high-impedance nets ran to
spines at its far end (RATE 113 fF, K 94 fF, FBL 72 fF, ST 61 fF against 5 fF wire loads).
Swapping the start-up cell alone back to its schematic gave 1.2586 V.

Attempts, each run with ``signoff sim signoff/tetrel.toml startup --corner ff_hot``:

1. A compact start-up layout of two rows around a shared channel (RATE 55 fF, K 20 fF, FBL 19 fF,
   ST 26 fF): 1.2635 V. Kept.
2. A lead of 0.4 pF on 250 kOhm at the same 100 ns: 1.2635 V. Not kept.
3. A lead of 0.5 pF on 200 kOhm: 1.2628 V. Not kept.

Scratch copies of the -40 C deck showed that the peak is not a smooth function of the wiring:
removing every wire capacitor of the start-up cell gave 1.2749 V, and removing those of the
comparator alone 1.2777 V, so the schematic's 1.257 V had little margin by chance.

The signoff run at commit a695f42 (every leaf drawn, the compact start-up cell) gave 1.265 V at
ss_cold, 105 C, with two of the six start-up runs over 1.26 V.

Fix: none yet. The row stands as unmet with its best figure. A fix must lower the envelope of
the kicks (an earlier cut of the sink, or a faster recovery of PG after it lets go) and be
judged over several steps and seeds.

Model: the pass device's current law
------------------------------------

Scratch run of the model's extraction at tt on the extracted leaves (netlists of the signoff run
at a695f42), first law, before the model was committed: the pass array's sweep left 25 % rms on
the log of the current, over the drain voltages of 0.1 V to 1.4 V, and 9 % within 0.15 V of
the working drain voltage, so the fit refused it.

Cause: the law was a square law with a mobility term (EKV interpolation with theta). The
0.15 um pass device follows a current closer to the 1.4th power of its overdrive, and its
threshold falls with drain voltage.

Fix: the exponent alpha and a barrier-lowering term sigma replace theta, and each law is fitted
over the currents that the loop uses. The pass fit leaves 2.3 % rms at tt.

Model: shunt margin at 10 pF and 10 mA
--------------------------------------

``signoff sim signoff/tetrel.toml model --corner tt`` with the model as first committed (9716680):
pm_shunt 68.2 deg on the model against 33.2 deg on the transistors at 10 pF
and 10 mA, where the shunt loop crosses near 56 MHz. The other points agreed within 13 deg.

Cause: every capacitance of the control block was measured to AC ground and placed to ground.
The gate of Mc sees VOUT through its gate-source capacitance and the follower's 4 kOhm, so at
tens of megahertz VSET follows VOUT, and Mc's drain takes a transcapacitive current from its
gate that the reciprocal capacitors did not carry.

Fix: the capacitances of A, VSET and VOUT in the control block and of PG and VOUT at the pass
device are taken as matrices, each node driven in turn with the others held, transcapacitances
included. Margin at the same point after the fix, in scratch runs of the model against the
transistor figures of those signoff sims: 47.7 deg with node-to-node capacitors (tt), and 46.3 deg
against 44.1 deg at ff_hot with the matrices (as committed in b429d43). The signoff run at 572fc54
gives 9.0 deg as the largest difference over the twelve points.

Model: no regulated state at ss_cold
------------------------------------

Scratch run of the model at ss_cold on the extracted leaves, before the fix (committed with it in
b429d43): the load
step began from VOUT near 0 V (4.2 V of undershoot) and the loop bench refused an operating point
at 37 nV.

Cause: the model has no start-up circuit, so VOUT at 0 V with the pass device off is a second
dc state, and fixed starting guesses (PG 0.8 V below VIN) led Newton into it when the pass
device needs 1.27 V of gate drive.

Fix: the starting guesses are the node voltages solved along the shunt loop from the fitted
laws at the deck's load current (model/extract.py, regulated_state).

Shunt margin with the second-version loop
-----------------------------------------

Scratch runs of the loop bench over 30 points a corner (10 pF to 1 uF, 0.1 mA, 1 mA and 10 mA)
at tt, ss_cold and ff_hot, with the changed blocks as schematics and every other leaf extracted
(netlists of ``signoff sim signoff/tetrel.toml loop`` at acb4ea4). The first line is the drawn
second-version loop that the review started from. Lags are in degrees at the shunt crossover,
printed by the loop bench for each stage (M5 to M, M to PG, PG to VOUT, VOUT to A).

.. list-table::
   :header-rows: 1
   :widths: 40 12 10 38

   * - Change
     - Worst
     - Misses
     - Where and why
   * - drawn loop: two rungs, 5.5 pF PG-VOUT
     - 16.2 deg
     - 36 of 90
     - ff_hot, 300 pF, 0.1 mA: PG 41.4, ladder 31.1, output 85.2, mirror 5.9
   * - 1. PG-VOUT cut to 1.8 pF
     - -30.9 deg
     - 41 of 90
     - ss_cold, 10 pF, 10 mA: the crossover rises to 157 MHz and the ladder lags 108 deg (Rz1 with
       the A-node capacitance); light load improves (ff_hot, 1 nF, 0.1 mA: 32.9 deg)
   * - 2. and Rz1 halved with C1 doubled (0.95 kOhm, 120 pF), then a third rung of 30 kOhm with
       200 pF
     - 23.9 deg, then 28.3 deg
     - 43 of 90
     - the ladder's range from 71 kOhm to Rz1 doubles, so its steps steepen: 55 deg to 66 deg of
       ladder lag at 10 nF to 1 uF; the load step's undershoot rose to 62 mV to 66 mV
   * - 3. five replica units with a cascode whose gate is the M5 gate, so the replica's drain
       follows VOUT at heavy load
     - none
     - every point
     - the return ratio is negative at 1 Hz (-8 to -22): the cascode carries the M5 gate drive
       into the replica current, a second loop of the wrong sign; no regulated state at 10 mA
   * - 4. third rung with the magnitude from 100 kHz to 2 MHz kept (1.86 kOhm, 58 pF; 6.6 kOhm,
       68 pF; 19 kOhm, 239 pF), with the release path of the entry below
     - 17.6 deg
     - 19 of 90
     - ff_hot, 300 pF, 0.1 mA: PG 41.2, ladder 30.8, output 85.3, mirror 5.1; ss_cold, 10 pF,
       10 mA: 35.9 deg, ladder 51.7, PG 40.8

Cause: the three mechanisms of the review are separate, and each handle moves another. The
ladder's range from Ra (71 kOhm, which the supply rejection at 1 kHz needs) to Rz1 must be spread
over the span of crossovers, 10 kHz to 70 MHz; with 365 pF of MIM its first pole lies near 6 kHz,
so its slope stays near half a decade a decade and its lag near 35 deg to 50 deg at mid
capacitances. The light-load points are held by the pass-gate pole (54 uS of replica and resistor
over about 7 pF), and the 5.5 pF that sets most of that capacitance is what holds 10 pF at 10 mA.
A magnitude model of the ladder, checked against these runs within 1 deg, gave no ladder of up to
800 pF with a worst point above 34 deg with the present pass gate.

The fourth change was drawn (a 15 by 14 grid of MIM units, 258,620 um2) and run on the extracted
leaves (``signoff run signoff/tetrel.toml`` at cbf8c6d, stopped after its dc, loop, noise, psrr,
load_step, steps and start-up benches): 6 of the 36 locked points under 45 deg against 16 before,
worst 18.4 deg (ff_hot, 1 nF, 0.1 mA), and 15.9 deg between them (ff_hot, 300 pF, 0.1 mA). But
the locked undershoot read 50.58 mV at ff_hot (limit 50 mV, 48.09 mV before): the third rung
lowers the ladder's magnitude from 30 kHz to 70 kHz to 0.6 to 0.9 of the two-step ladder's, and
the dip keeps deepening for a few microseconds after the edge, which the scratch runs on the
schematic had not shown (48.9 mV there). A reviewer's schematic runs also found new misses at 1 uF
and 0.1 mA (tt 41.3 deg, ss_cold 43.0 deg), where the crossover of 7 kHz to 13 kHz meets the new
rung's lag, while 17 points from 30 nF to 1 uF were mended.

Fix: none that keeps the undershoot. The ladder stays at its two rungs, as the review expected
("recovered by the class-AB drive of G1", which could not be built, next entry). pm_shunt and
pm_shunt_between stand in the pending list with their figures.

Class-ab pull-down that does not engage within the edge
-------------------------------------------------------

Scratch transients of the load steps (0.5 mA to 5 mA in 1 us, 100 pF) on the second attempt's
ladder, with two dip paths that idle off: a sensor at 1/30 of Mc's density against a 0.5 uA sink
driving a 250 uA sink on A, and the same sensor driving a PMOS into M. The undershoot was 62 mV to
66 mV at every corner with either path, as without it.

Cause: the sensor's drain must fall by a threshold of the PMOS that it drives, about 0.5 V, before
anything conducts, and a 0.5 uA sink slews it too slowly for a dip that forms within the first
half microsecond. A faster sensor, one whose gain is the mirror ratio times its own gm, puts a
flat transconductance of a few millisiemens into the loop whenever it conducts, which is the
fault the plan's review names.

Fix: none in this version. The fast pull-down on a dip stays the start-up cell's comparator and
sink, which fire at about 90 mV.

Output collapse at ss_cold on a step from light load
----------------------------------------------------

Scratch transient of the steps bench at ss_cold, 100 pF (0.1 mA to 10 mA in 1 us): VOUT fell to
0.05 V within half a microsecond while PG rose from 0.70 V to 0.84 V, and came back only after the
start-up sink fired.

Cause: M5 has its source on VOUT. At ss, -40 C with 10 mA it needs about 0.86 V of gate drive out
of VOUT - V(A) - shift, which leaves some 130 mV of headroom. Once a dip exceeds that, M5 loses
drive as VOUT falls, M8 lets go of PG, and the output falls further.

Fix attempted: M5 twice as wide (80/0.5). From 0.1 mA the dip fell to 146 mV to 177 mV, but the loop
bench then read a second unity crossing at 0.65 GHz to 0.9 GHz at every 10 mA point, where the
voltage injection at the M5 gate is loaded by the doubled gate capacitance. A reviewer's schematic
runs with a kick transient showed that crossing to be a probe artifact, but also that the wider M5
costs 10 deg to 17 deg at 10 mA with 10 pF to 300 pF (ss_cold, 10 pF: 34.9 deg to 20.4 deg) and
leaves the step from no load as it was, since A clamps at -0.08 V while the ladder holds it to
VOUT and M5's drive collapses whatever its width. M5 stays at 40/0.5 and the row step_dip stays
open; a pull-down on PG that does not go through A or the ladder is needed.

Slew of A across the ladder on a step from light load
-----------------------------------------------------

Scratch transient of the step from 0.1 mA to 10 mA in 1 us at ss_cold, 10 pF (decks of
``signoff sim signoff/tetrel.toml steps --corner ss_cold`` at 0a16f4e, tetrel_fvf as a schematic,
every other leaf extracted): 0.2 us into the edge, with 2 mA drawn, VOUT was 0.74 V. A had fallen
with VOUT from 0.49 V to -0.01 V, the M5 drive (VOUT less A_SHIFT) had risen only from 0.63 V to
0.66 V where 10 mA needs 0.88 V, and the mirror node M had not moved (0.66 V).

Cause: once VOUT dips, Mc cuts off, and A can fall against VOUT only as fast as I_B discharges the
ladder's 140 pF, 30 uA over 140 pF or 0.21 V/us, while the M5 drive must rise by about 0.25 V within
the edge. With 10 pF the output cannot wait for it: the pass current must follow the edge within
some 15 ns to hold 120 mV.

Attempts, each on the steps, load_step and loop decks of that commit with the changed leaves as
schematics, the third drawn and run whole. Margins are the shunt loop's at ss_cold, 10 pF, 10 mA
(35.1 deg on the same schematic mix before) and ff_hot, 1 nF, 0.1 mA (20.2 deg); lags in degrees at
the crossover.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Change
     - Figures
   * - 1. I_B 45 uA and 60 uA
     - 60 uA: lowest VOUT 1.150 V on the step (no collapse); 45 uA: 10 mA, 10 pF at ff_hot fell
       from 51.8 deg to 40.3 deg, since gm_c and with it the ladder's gain at the crossover grow
       with I_B
   * - 2. I_B 60 uA with 0.41 kOhm from VOUT to the source of Mc, to hold gm_c
     - lowest VOUT 1.131 V; ff_hot, 1 nF, 0.1 mA 39.0 deg; ss_cold, 10 pF, 10 mA 25.0 deg (ladder
       60.3, PG 38.3, output 53.6 at 74 MHz); undershoot 51.3 mV at ff_hot, over its limit of 50
   * - 3. I_B 45 uA with 0.3 kOhm (drawn; ``signoff run signoff/tetrel.toml`` at d0707dd, extracted
       leaves)
     - step_dip 181.3 mV (ss_cold, 100 pF, from no load; 100 mV to 110 mV at tt and ff_hot);
       step_settle 26.3 us at ff_hot, 3.9 us at ss_cold; undershoot 47.4 mV; startup_peak met;
       but noise 45.6 uVrms at ff_hot, 100 nF (limit 40, 29.9 before), pm_shunt 15.0 deg at
       ss_cold, 10 pF, 10 mA (ladder 69.4, output 53.6, PG 38.4, mirror 3.5 at 73.7 MHz), 15 of 36
       points under 45 deg, and model_undershoot 32.0 % at ff_hot
   * - 4. I_B 60 uA with 0.3 kOhm
     - step from no load 75 mV to 79 mV at ss_cold; undershoot 45.4 mV at ff_hot; ss_cold, 10 pF,
       10 mA 15.6 deg
   * - 5. as 4, with Rz1 cut to 1.3 kOhm
     - undershoot 44.8 mV at ff_hot; ss_cold, 10 pF, 10 mA 36.7 deg; worst locked points 30.9 deg
       (ff_hot, 1 nF, 0.1 mA) and 34.8 deg (ss_cold, 100 nF, 0.1 mA), 9 of 24 under 45 deg; noise
       56.3 uVrms at ff_hot, 100 nF
   * - 6. Mc cut to 30 um for 60 uA, to hold gm_c by its inversion level
     - E at 0.453 V at ss_cold, under its 0.5 V window; the loop bench refuses the operating point
   * - 7. a dip boost: a copy of Mc at 1/10 of its density against a 2 uA PBIAS unit, the current
       that the copy falls short by mirrored 100 times onto A
     - the output still collapses (to 3 mV to 7 mV over three sizes): the boost's gate rises
       0.15 us into the edge and lifts VOUT back to 1.14 V for about 50 ns, after which the pass
       gate has not moved far enough

The noise bench's split by block shows where the source resistor fails (attempts 3 to 5, ff_hot,
100 nF): the bias block's share rose from 16.5 uVrms to 41.2 uVrms and 50.8 uVrms while the FVF's
own stayed near 11 uVrms. NBIAS noise reaches A through I_B, whose transconductance grows with its
current, and the resistor lowers the gm of Mc that turns that current into output voltage.

Fix: none kept; attempt 3 was taken out again. The direction that the figures leave is I_B near
45 uA to 60 uA with its gate filtered apart from NBIAS, so that its noise does not grow with it,
and Rz1 lowered with it.

E clamp held off during load steps
----------------------------------

Scratch transient of the steps bench at ss_cold, 100 pF, with the E clamp's switch delayed by about
10 us (a 0.12 uA discharge of 1.8 pF): after the step from 0.1 mA to 10 mA the output swung
between 0.69 V and 1.05 V for 40 us and settled in 152 us, against 116 us with the clamp at once.

Cause: with E left alone the comparator, its sink and the shunt loop form a relaxation
oscillator at ss, -40 C with 10 mA, since the loop cannot hold 10 mA below about 1.1 V (previous
entry) and the sink lets go above its threshold. The clamp stops it by lowering VSET.

Fix: the clamp acts at once, as before.

Release path that steals the mirror current
-------------------------------------------

A release path was drawn into tetrel_fvf: a sensor at 1/120 of Mc's density (pfet_01v8_lvt 1/1,
gate on VSET) against one NBIAS unit, whose drain turns on an NMOS that takes M5's current from the
M7 diode once VOUT rises some 40 mV, so that M8 lets go of PG at once. Figures from the signoff run
at ddeaf65 (extracted leaves), from scratch transients of a held path, and from one reviewer's
mismatch runs on the schematic:

- release_peak from 10 mA to no load: 1.335 V at ff_hot, 10 pF against 1.392 V without the path,
  but 1.377 V at ss_cold, 10 pF against 1.317 V and 1.369 V at tt, 10 pF against 1.345 V; every
  point stayed over 1.26 V, and the on and off ringing after the release grew from 2 to 6 cycles
  to 12 to 16.
- held at partial conduction by a test current into the sensor's drain, with no load, the output
  oscillated at every corner (95 mV to 275 mV peak to peak), and a loop bench that held the steal
  at full conduction read 8.6 deg at ff_hot, 1 nF, 0.1 mA.
- at idle the sensor carries 74 % to 88 % of its sink's current, not a quarter, since Mc carries
  I_B plus the 71 kOhm current and the sensor sits at a larger drain voltage. In 200 mismatch
  samples with no load the path conducted in 6 at ss_cold and 7 at ff, -40 C, 1.98 V, and each of
  the six run at 10 pF oscillated (111 mV to 170 mV peak to peak).

Cause: the path's gain from VOUT to M is flat, since it bypasses the ladder, which the plan's
review warned of (H2), and its threshold rests on a density ratio that the current in Ra moves by
more than the design margin. The shunt break at M5's gate leaves this loop closed, so the loop bench
could not show it either.

Fix: the path was removed. A release path needs its gain shaped like the ladder's, a sensor
referred to I_B alone with its drain voltage matched to Mc's, and a break that opens it for the
loop bench.

Dip path into the mirror node
-----------------------------

A dip path was tried in scratch runs of the steps, load_step and noise decks that ``signoff sim
signoff/tetrel.toml`` wrote at 0a16f4e and 6c64b69 (whose leaves other than tetrel_fvf are the
same), with tetrel_fvf as a schematic and every other leaf extracted. A sensor (pfet_01v8_lvt
48/1, gate on VSET, source on VOUT) worked against a 4 uA NBIAS sink at node ZS. When VOUT dips
against VSET the sensor falls short of the sink, a diode from VOUT (pfet_01v8_lvt 2/0.5) carries
the shortfall, and its copy Pq (100/0.5) adds 50 times that current at M, beside M5. At idle the
sensor carries more than the sink, ZS sits 24 mV to 33 mV under VOUT and Pq is off apart from
leakage.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Change
     - Figures
   * - 1. a sensor of 12/1 against 2 uA, Pz 1/0.5, Pq 200/0.5, bleed on M at 1 uA
     - ff_hot, no load: Pq leaks 5.1 uA into M at a gate drive of 3 mV, since its drain sits 1.3 V
       below its source (drain-induced barrier lowering). The output rests at 1.56 V to 1.78 V and
       VSET at its floor
   * - 2. Pq 100/0.5, bleed at 6 uA to swallow its 3 uA of leakage
     - step_dip 112.6 mV at ss_cold, 10 pF, from no load (1192 mV before; 123 mV on a scratch deck
       of the same step, "Review of the dip path", D3), 110.1 mV at ss_cold,
       100 pF, 84.5 mV at tt, 100 pF, 74.7 mV at ff_hot, 10 pF; step_settle 3.3 us to 5.6 us;
       undershoot 38.5 mV at ff_hot, 36.1 mV at ss_cold, 37.8 mV at tt; noise 28.0 uVrms at
       ff_hot, 100 nF. But at ff_hot, 100 pF the output oscillates with no load after the release
       (1.17 V to 1.23 V at 3.1 MHz), the tt, 10 pF point found no dc operating point, and
       release_peak is unchanged (1.286 V to 1.343 V)
   * - 3. the 6 uA bleed without the path
     - the same oscillation at ff_hot, 100 pF, no load (1.155 V to 1.241 V); the step from no load
       at ss_cold, 10 pF still collapses
   * - 4. Pq 50/1 (0.17 uA of leakage at ff_hot), bleed at 1 uA and at 3 uA
     - ff_hot quiet after the release; the step from no load at ss_cold, 10 pF collapses (0.03 V
       0.6 us into the edge). Pq 100/1 and 150/1, and an 8 uA sink with the sensor doubled, also
       collapse
   * - 5. Pq into its own diode with its own 6 uA bleed, copied four times onto PG
     - ff_hot quiet; at ss_cold the path switches fully on and off (ZS between 0.16 V and 1.01 V)
       and the output collapses 1.5 us into the edge
   * - 6. Pq 50/1 into its own diode with a 2 uA bleed, copied twice as a sink on X2, the lower
       ladder node, instead of onto PG
     - ff_hot quiet; at ss_cold, 10 pF the output is down to 0.46 V 0.2 us into the edge and
       collapses, since X2 reaches A only through 9.4 kOhm of the ladder

One reviewer worked change 2 through in its own scratch runs ("Review of the dip path" on the
design review page): held on by a dc sink at ZS with Pq at 18 uA to 109 uA, the shunt margin at
ss_cold, 10 pF, 10 mA read -13.6 deg to -36.7 deg on a break at the M8 gates (21.5 deg idle),
and a start-up with a 10 us ramp at tt, 100 pF and at ss_cold, 10 pF ends in a limit cycle
(1.02 V to 1.33 V) that the settled state does not show.

Cause: the path's gain from VOUT to M is the sensor's transconductance times 50, flat in
frequency and past the ladder, so whenever it conducts it moves the crossover far above the PG
pole. Carrying 200 uA within the 120 mV dip limit needs some 2 mS, twice gm_c, so a path that is
strong enough is also too strong for the margin unless its gain falls with frequency. The path
held the ss_cold step only together with the 6 uA bleed, which triples M5's idle current and gm
and with it the light-load crossover (at ff_hot, 1 nF, 0.1 mA on the reviewer's break, 7.3 deg
with the path and 2.2 deg with the bleed alone).
The loop bench's break at M5's gate leaves any path into M closed, so the pm rows cannot show it.

Fix: none; the path is not in the design. A dip path needs its gain shaped in frequency, a bleed
that does not raise M5's idle current at ff_hot, and a loop bench break at the M8 gates that
opens every path into M.

Shunt margin with the light-load fold and the third rung
--------------------------------------------------------

Scratch runs of the loop bench over 30 points a corner and of the load_step bench at tt, ss_cold
and ff_hot, with tetrel_fvf and tetrel_comp as schematics and every other leaf extracted (netlists
of the signoff run at 6c64b69). The first line is the committed design on that mix.

.. list-table::
   :header-rows: 1
   :widths: 46 10 10 12 22

   * - Change
     - Worst
     - Misses
     - Undershoot
     - Where the worst point lies
   * - two rungs, diode replica
     - 15.7 deg
     - 36 of 90
     - 46.7 mV
     - ff_hot, 300 pF, 0.1 mA
   * - 1. third rung, 30 kOhm with 200 pF
     - 15.7 deg
     - 25 of 90
     - 48.9 mV
     - ff_hot, 300 pF, 0.1 mA
   * - 2. both replica units moved to D, a diode at about 0.6 V mirrored out of M at 1/4, no limit
     - 31.7 deg
     - 32 of 90
     - not run
     - ss_cold, 100 pF, 10 mA; at 10 mA the fold's own loop crosses far above the mirror poles
       and three points had no dc solution
   * - 3. change 1 and four more diode units behind a 30 uA PBIAS source
     - 32.2 deg
     - 10 of 90
     - 48.3 mV
     - ff_hot, 300 pF, 0.1 mA
   * - 4. change 1 and a fold: two units with a 40 uA PBIAS limit, a quarter of their current out
       of M
     - 33.6 deg
     - 13 of 90
     - 42.3 mV
     - ss_cold, 30 pF, 10 mA
   * - 5. changes 3 and 4 together
     - 33.1 deg
     - 11 of 90
     - 42.9 mV
     - ss_cold, 30 pF, 10 mA
   * - 6. change 1 with Rz1 0.95 kOhm and C1 120 pF
     - 17.7 deg
     - 41 of 90
     - 120.6 mV
     - ff_hot, 300 pF, 0.1 mA
   * - 7. change 1 with Rz1 1.27 kOhm and C1 91 pF
     - 18.1 deg
     - 36 of 90
     - 65.0 mV
     - ff_hot, 300 pF, 0.1 mA
   * - 8. change 4 with Rz1 1.6 kOhm and C1 73 pF
     - 39.6 deg
     - 11 of 90
     - 46.9 mV
     - tt, 1 uF, 0.1 mA
   * - 9. change 8 with half of the fold current out of M (drawn)
     - 39.2 deg
     - 8 of 90
     - 43.1 mV
     - tt, 1 uF, 0.1 mA
   * - 10. changes 5 and 8 together
     - 38.3 deg
     - 7 of 90
     - 46.7 mV
     - tt, 1 uF, 0.1 mA
   * - 11. change 10 with Rz3 45 kOhm
     - 41.0 deg
     - 10 of 90
     - 46.3 mV
     - tt, 1 uF, 0.1 mA

The fold is what makes the third rung affordable. Its units run with about 0.6 V on their drains,
so at light load they carry more of the pass current than the diode replica at its own Vsg, and
since their current leaves M, PG gains conductance through the mirror (twice their gm, since M8
copies M7 four times) while M8 does not carry their current. At 10 mA the PBIAS source limits the fold to 19 uA at ss_cold to 45 uA at
ff_hot, so M5 supplies at most about 23 uA more, and the fold's own loop is open there. Change 9 was drawn because it misses
one point more than change 10 but keeps 3.6 mV more of the undershoot and needs no extra diode
units.

Change 9 on the extracted leaves (``signoff run signoff/tetrel.toml`` at 3be6026): 8 of the 36
locked points under 45 deg (16 before), 4 of the 54 between them (20 before), worst 32.7 deg and
33.8 deg. The undershoot is 46.9 mV at ss_cold (48.1 mV at ff_hot before), pm_outer 64.0 deg at
ff_hot, 1 uF, 0.1 mA (69.0 deg before, the shunt crossover at 1 uF now lies near 10 kHz), and
the quiescent current 109.0 uA. The points still missed, with the stage lags that the loop bench
prints at the shunt crossover:

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 10 10 10

   * - Point
     - Margin
     - Crossover
     - Output
     - Ladder
     - PG
     - Mirror
   * - ss_cold, 10 pF, 10 mA
     - 32.7 deg
     - 59 MHz
     - 49.2
     - 55.1
     - 39.9
     - 3.2
   * - ss_cold, 30 pF, 10 mA
     - 33.8 deg
     - 53 MHz
     - 63.5
     - 50.6
     - 29.4
     - 3.0
   * - tt, 1 uF, 0.1 mA
     - 38.1 deg
     - 10 kHz
     - 89.5
     - 51.2
     - 0.2
     - 0.1
   * - ff_hot, 1 uF, 0.1 mA
     - 39.1 deg
     - 9.6 kHz
     - 89.4
     - 50.2
     - 0.4
     - -0.1
   * - tt, 10 pF, 10 mA
     - 39.7 deg
     - 51 MHz
     - 43.5
     - 50.1
     - 43.5
     - 3.6
   * - tt, 30 pF, 10 mA
     - 40.3 deg
     - 46 MHz
     - 59.0
     - 46.1
     - 31.7
     - 3.4
   * - ss_cold, 1 uF, 0.1 mA
     - 41.8 deg
     - 9.7 kHz
     - 89.5
     - 47.7
     - 0.1
     - 0.1
   * - ss_cold, 100 pF, 10 mA
     - 42.4 deg
     - 39 MHz
     - 75.9
     - 38.8
     - 21.0
     - 2.4
   * - ff_hot, 30 pF, 0.1 mA
     - 42.8 deg
     - 6.3 MHz
     - 79.2
     - 20.4
     - 41.7
     - -3.5
   * - ff_hot, 10 pF, 0.1 mA
     - 42.9 deg
     - 7.9 MHz
     - 72.1
     - 19.5
     - 40.4
     - 5.7
   * - ff_hot, 100 nF, 10 mA
     - 43.1 deg
     - 280 kHz
     - 87.4
     - 49.2
     - 0.3
     - 0.1
   * - tt, 100 nF, 10 mA
     - 44.5 deg
     - 287 kHz
     - 87.5
     - 47.8
     - 0.2
     - 0.1

Cause: three groups remain. At 10 mA with 10 pF to 100 pF the crossover lies at 40 MHz to 60 MHz,
where Rz1 with the capacitance at A and the PG pole both lag; a smaller Rz1 mends these points but
the undershoot then rises (changes 6 and 7). At 0.1 mA with 1 uF the crossover has fallen to about
10 kHz, between the ladder's first pole (near 6 kHz over 353 pF) and the third rung's zero, and at
100 nF with 10 mA it lies between the third rung's and Rz2's zeros; a larger Rz3 moves the first
group's lag onto the second (change 11). At ff_hot with 10 pF to 30 pF and 0.1 mA the PG pole
still lags about 40 deg.

The steps over the full load range are worse at tt and ff_hot than before: from no load to 10 mA
the dip is 851 mV at tt, 10 pF and 174.8 mV at ff_hot, 10 pF (255.8 mV and 118.5 mV before), since
the third rung and the smaller Rz1 lower the ladder's gain within the edge, while the release
peak fell from 1.392 V to 1.355 V. Scratch runs of the steps bench at tt, 100 pF on the same mix
gave 255.8 mV before, 271 mV with the fold alone, 428 mV with the new ladder alone and 698 mV with
both.

With no load, which the own rows pm_shunt_idle and pm_outer_idle now run at all ten capacitances,
the shunt margin is under 45 deg at 19 of 30 points, worst 33.2 deg at ff_hot, 1 uF (ladder 57 deg
at 5.1 kHz), and the outer margin reads 43.2 deg there. A scratch run of the cells before the fold
and the third rung (tetrel_fvf and tetrel_comp as schematics) read 4.8 deg to 61.9 deg for the
shunt loop with no load, worst at ff_hot, 300 pF, where the new cells read 42.8 deg, but 48.6 deg
and 57.3 deg at ff_hot, 1 uF. The third rung brings the shunt crossover at 1 uF with no load down to
about 5 kHz, onto the outer loop's, so it costs the outer margin there.

Fix: none yet for the twelve points and the no-load points. The rows pm_shunt and pm_shunt_between stand in the pending
list with these figures, and the step rows with theirs.

Undershoot at 105 C and 1.62 V
------------------------------

The load step (0.5 mA to 5 mA in 1 us, 100 pF) on the extracted leaves at commit 32c80c1 dipped
55.7 mV with typical transistors at 105 C and 1.62 V, 62.2 mV at ss with high passives there and
49.3 mV at ff with low passives, against 46.9 mV at worst at the three sign-off corners (scratch
runs of bench/load_step.sp with the step 250 us after the supply ramp; the bench itself gave 55.7 mV
at tt, 105 C, 1.62 V).

Cause: the dip forms within the first half microsecond of the edge and follows the gain from VOUT
to the pass current there, not the slew of A: I_B raised by half with a 0.55 kOhm source resistor
on Mc, so that gm_c stays as it was, left the dip within about 2 mV (attempt 4). At 0.5 mA the pass
device runs near weak inversion, so its gm falls as the temperature rises. With an ac current into
VOUT at 0.5 mA (FVF and compensation as schematics) the output impedance at 1 MHz read 89 Ohm at
tt, 105 C, 1.62 V against 74 Ohm at tt, 27 C, while the gain from VOUT to PG was the same (1.69
against 1.65). At 1.62 V the pass device has 0.42 V of drop and needs more gate swing for 5 mA:
PG moves 243 mV at tt, 105 C, 1.62 V against 204 mV at tt, 27 C.

Attempts, scratch runs with devices added to or changed in the extracted netlists of tetrel_fvf
and tetrel_comp, every other leaf extracted. Dips at tt and at ss, 105 C, 1.62 V; margins of the
shunt loop over its three grids at tt, ss_cold and ff_hot (locked 36, between 54, no load 30).

.. list-table::
   :header-rows: 1
   :widths: 42 14 30 14

   * - Change
     - Dip (tt; ss)
     - Shunt points under 45 deg
     - Worst
   * - as committed at 32c80c1
     - 55.7; 62.2 mV
     - 8, 4, 19
     - 32.4 deg
   * - 1. I_B 1.25 times (Mib 75 um)
     - 46.5; 50.4 mV
     - 9, 9, 16
     - 24.0 deg
   * - 2. I_B 1.5 times
     - 40.7; 43.4 mV
     - 11, 13, 14
     - 17.0 deg
   * - 3. as 2, Rz1 1.20 kOhm
     - 41.5; 45.1 mV
     - 14, 10, 21
     - 34.3 deg
   * - 4. as 2, 0.55 kOhm from VOUT to Mc's source
     - 57.4; 60.2 mV
     - not run
     -
   * - 5. all of the fold current out of M
     - 51.9; 58.8 mV
     - 11, 5, 6
     - 31.0 deg
   * - 6. twice the fold current out of M, fold limit halved
     - 42.5; 47.4 mV
     - 18, 12, 6
     - 31.0 deg
   * - 7. 60 pass units, 55 pF for Cc1, or M5 60 um, each alone
     - 51.9 to 48.6; 58.0 to 53.8 mV
     - not run
     -
   * - 8. I_B 1.33 times, Rz1 1.31 kOhm
     - 45.0; 49.3 mV
     - 13, 7, 21
     - 34.1 deg
   * - 9. I_B 1.25 times, fold as 5, Rz1 1.40 kOhm
     - 44.1; 49.1 mV
     - 12, 6, 9
     - 31.2 deg
   * - 10. I_B 1.33 times, fold as 5, Rz1 1.26 kOhm (drawn)
     - 42.7; 47.7 mV
     - 13, 6, 13
     - 34.7 deg
   * - 11. as 10, Rz1 1.17 kOhm
     - 43.2; 48.7 mV
     - 14, 9, 15
     - 38.8 deg
   * - 12. as 10, Rz2 6.55 kOhm
     - 43.6; 48.6 mV
     - 14, 7, 11
     - 34.7 deg

Seven more mixes of the same three changes (I_B 1.25 to 1.37 times, three quarters or all of the
fold current out of M, Rz1 1.20 kOhm to 1.40 kOhm) fell between these rows: with I_B 1.25 times,
attempt 10 misses one locked point fewer (12, 5, 13) but dips 50.4 mV at ss. Cp a third larger left the
dip as it was; on the schematic cells the fold's limit halved lowered it by 1.8 mV at most, and
quartered raised it by up to 3.6 mV.

Each change that lowers the dip raises the loop gain somewhere on the grid. More I_B raises gm_c,
and with it the 10 mA crossovers at 10 pF to 100 pF (attempts 1 and 2) and the light-load
crossovers at 30 pF to 1 nF, where PG lags; the smaller Rz1 holds gm_c Rz1, the gain at 40 MHz to
60 MHz. More fold current out of M raises PG's conductance with no load, which lifts those points,
but once the fold limits, near 1 mA of load, its whole current adds to M5's bias, and so to the
gain at 1 mA and during a step.

Fix: attempt 10, drawn. Mib has eight fingers (80 um, I_B 48 uA at tt, 40 uA at ss_cold, 63 uA
at ff_hot, 37 uA at tt before), Mnm matches Mnd (32 um), and Rz1 is 1.26 kOhm. ``signoff run
signoff/tetrel.toml`` at commit b0ce9bb on the extracted leaves: undershoot 30.7 mV to 33.6 mV,
undershoot_hot 37.4 mV to 47.9 mV (ss at 105 C and 1.62 V the worst), quiescent current
127.4 uA (109.0 uA before), noise 32.1 uVrms (30.2 uVrms), pm_outer_idle 47.6 deg (43.2 deg). The
shunt loop's worst margins rose to 34.3 deg (locked), 35.1 deg (between) and 35.2 deg (no load),
but more locked points miss: 14 of 36 against 8, seven of them within 1 deg of 45 deg, at 100 nF
and 1 uF, where the higher gm_c moves the crossover onto more of the ladder's lag, and at ff_hot,
10 pF, 1 mA. Between the grids 6 of 54 miss (4 before) and with no load 13 of
30 (19 before).

Stage lags at the worst points of that run, as the loop bench prints them (degrees at the shunt
crossover; the level shift adds under 1 deg at these points):

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 10 10 10 10

   * - Point
     - Margin
     - Crossover
     - Output
     - Ladder
     - PG
     - Mirror
   * - ss_cold, 10 pF, 10 mA
     - 34.3 deg
     - 59 MHz
     - 48.8
     - 53.6
     - 40.1
     - 3.4
   * - ss_cold, 30 pF, 10 mA
     - 35.1 deg
     - 53 MHz
     - 63.1
     - 49.3
     - 29.5
     - 3.3
   * - ff_hot, 1 uF, no load
     - 35.2 deg
     - 6.0 kHz
     - 89.2
     - 55.0
     - 0.3
     - -0.3
   * - tt, 1 uF, no load
     - 36.4 deg
     - 6.3 kHz
     - 89.4
     - 53.7
     - 0.2
     - -0.1
   * - ff_hot, 1 uF, 0.1 mA
     - 40.0 deg
     - 10 kHz
     - 89.4
     - 49.5
     - 0.4
     - -0.1
   * - tt, 10 pF, 10 mA
     - 40.5 deg
     - 51 MHz
     - 43.1
     - 49.2
     - 43.7
     - 3.9
   * - ff_hot, 100 nF, 10 mA
     - 41.4 deg
     - 322 kHz
     - 87.7
     - 50.6
     - 0.3
     - 0.2
   * - ff_hot, 10 pF, no load
     - 42.8 deg
     - 6.0 MHz
     - 79.2
     - 24.4
     - 41.7
     - -7.7
   * - ff_hot, 10 pF, 0.1 mA
     - 43.5 deg
     - 9.4 MHz
     - 74.1
     - 22.1
     - 40.2
     - 0.6
   * - ff_hot, 10 pF, 1 mA
     - 44.7 deg
     - 22 MHz
     - 56.0
     - 28.3
     - 43.4
     - 8.4
