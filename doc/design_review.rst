Design review
=============

The plan was reviewed before design work by readers who had no part in it. They worked
concrete cases through it (headroom, range, stability and start-up at the worst corner,
noise and supply rejection budgets, and the cost of the runs) and reported the faults below
with their failing cases. A second reading of the plan added S1 to S5, and the first cut
added R13 while its loop bench was built.

Figures are from the schematic (tetrel_core and tetrel_pass with junction areas and wire
loads), made by ``signoff run signoff/tetrel.toml`` and ``signoff sim`` on the benches named.
R1 to R13 and S1 to S5 give the figures of the first cut (signoff run of 2026-12-21). F1 to F10
give those of the signoff run of 2026-12-22 at commit 64ce24a, where the later design changed
them. T1 to T5, the review of the drawn regulator, give those of the signoff run at commit a695f42
on the extracted leaves (capacitance only) and of ``make blocks``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure of this cut
   * - R1
     - No pass-gate operating point at ss, -40 C, 1.62 V, 10 mA with a source-follower drive
     - high
     - PG is the gate of a diode-connected replica unit referred to VIN, steered from A
       through M5 and an NMOS mirror
     - dc at ss_cold, 1.62 V, 10 mA: VOUT 1.2001 V with PG at 0.356 V
   * - R2
     - Pass device cannot be turned off at ff, 105 C, 1.98 V, no load
     - high
     - Replica drive and pfet_01v8 pass device; the first cut also needed a bleed at the
       mirror input and a smaller floor (see the failures page)
     - dc at ff_hot, 1.98 V, no load: VOUT 1.2004 V with PG at 1.682 V (VIN - 0.30 V)
   * - R3
     - Shunt loop unstable at 10 pF with 1 mA and 10 mA
     - high
     - Buffer moved out of the shunt loop. Both Cc placements were measured at the M5
       break, tt, with ideal VSET: Cc 1.8 pF with Rz 14 kOhm from A to VOUT gave -97 deg
       at 10 pF, 10 mA and 58 deg at 100 nF, 10 mA; Cc 1.8 pF from PG to VOUT gave
       -108 deg and 78 deg (read with the first bench, see R13). The cut uses both: a
       three-step ladder from A (1.9 kOhm with 40 pF, 12 kOhm with 80 pF, 57 kOhm with
       140 pF) and 5 pF from PG, with a 25 uA preload
     - loop, pm_shunt: 70.0 deg at tt, 10 pF, 10 mA and 51.7 deg at tt, 100 nF, 10 mA;
       worst 26.7 deg at ff_hot, 1 uF, 0.1 mA (listed as unmet)
   * - R4
     - PSRR at 1 kHz, outer margin and shunt margin share no value of the FVF gain
     - high
     - Replica drive keeps supply ripple off Vsg(Mp)
     - psrr at 1.62 V, 10 mA: 37.1 dB at ss_cold, 1 uF (limit 36), and no trusted figure at
       ss_cold, 10 pF (listed); loop at 1 uF, 0.1 mA, ff_hot: pm_outer 53.9 deg
   * - R5
     - EA noise and offset set by its folding devices
     - high
     - Folding sinks and loads degenerated with res_high_po, loads of 400 um2 a side,
       C_SET 250 pF; block bench NEF 1.63 to 1.79, offset sigma 0.80 mV over 30 seeds
     - noise, worst 27.3 uVrms at ff_hot, 1 nF, of which the EA gives 14.1 uVrms;
       output_error_mismatch, worst 0.63 % over 30 seeds at tt
   * - R6
     - Divider noise over its share
     - medium
     - Divider at 10 uA (four 30 kOhm units)
     - noise, vn_divider_uvrms 3.6 uVrms at tt, 1 uF and 4.2 uVrms at ff_hot, 1 nF
   * - R7
     - Start-up is linear settling of the outer loop, close to 300 us
     - medium
     - Partly: while the start-up sink is on, 10 uA charges E up to the value that holds the
       present VOUT; the last part is still linear settling of the outer loop (2.6 kHz at
       ss_cold)
     - startup, worst 272 us at ss_cold, 105 C (limit 300)
   * - R8
     - VSET below the EA output floor at ss, -40 C
     - medium
     - Mc is pfet_01v8_lvt 120/1 in its own well on VOUT; the native buffer keeps E in range
     - dc at ss_cold, 1.62 V, 10 mA: VSET 0.478 V (under the 0.5 V budget) with E at
       0.665 V, inside the EA range of 0.40 V to VIN - 0.32 V
   * - R9
     - The locked configuration by itself runs no DRC, LVS or extraction
     - high
     - Layout is the next stage of work; each drawn leaf gets its layout key and an analog
       configuration
     - listed as pending (layout)
   * - R10
     - The PG probe needs both injections
     - medium
     - The outer probe at SNS injects a voltage and a current and combines the two ratios.
       The shunt break moved from PG to the M5 gate (R13), whose load is a gate, and whose
       return is a difference of two nodes, so the voltage injection alone is used there
     - tests/test_middlebrook.py: a network with equal driver and load impedances, where a
       voltage injection alone reads 101 against a true 50
   * - R11
     - A corner crossing was listed as not run in CI although it is
     - low
     - The crossings that CI does not run are ss at 105 C, ff at -40 C and tt transistors
       with high and with low passives
     - listed as pending (crossings)
   * - R12
     - The replica drive never starts
     - high
     - A floor of about 0.12 uA in M8's place, and a start-up sink on PG driven by a
       comparator of FB against VREF (S1)
     - startup at -40 C and 105 C: settles in 169 us to 272 us
   * - R13
     - The shunt return ratio at PG reads -170 at DC (tt, 10 mA, 10 pF)
     - high
     - M5 draws its current from VOUT, so breaks at PG or at the M5 gate alone leave a
       positive loop closed. The shunt loop is broken at the gate-source port of M5
     - loop: the return ratio is negative feedback at DC at every point that has a
       regulated operating point. The first bench read v(A) instead of v(A) - v(VOUT) as
       the return, which overstated the margin where the gain from VOUT to A is near 1
       (failures page); it was corrected
   * - S1
     - The regulator never starts into a load, because the start-up current is capped
       below about 40 uA
     - high
     - Start-up sink on PG, on while FB is more than about 45 mV below VREF (a 4:1 pair),
       off in regulation, with the capped E boost of S5
     - startup_loaded (own row): 46 us to 133 us; short_recovery (own row) after a 50 us
       short with the 120 Ohm load: 111 us to 158 us
   * - S2
     - Shunt-loop stability is not judged between 1 nF and 100 nF
     - high
     - The ladder was tuned over 30 pF, 100 pF, 300 pF, 3 nF, 10 nF and 30 nF as well
     - pm_shunt_between and pm_outer_between (own rows): worst 42.1 deg at tt, 300 pF,
       0.1 mA (listed as unmet)
   * - S3
     - The start-up bench passes a regulator that never starts
     - high
     - The start-up post script refuses a final value more than 3 % from 1.2 V, and the run
       lasts 1 ms from zero volts
     - tests/test_post.py: an output that rests at 0.3 V fails; startup: final value
       1.2001 V to 1.2004 V at every corner
   * - S4
     - The assembled top-level layout gets no DRC, LVS or extraction
     - high
     - not built yet (no layout)
     - listed as pending (layout)
   * - S5
     - Power-up with 1 uF drives the output to about 1.7 V for over 10 ms
     - medium
     - The E boost is capped at the E that holds the present VOUT, so E cannot wind up
       while a 1 uF output charges
     - startup_peak_1u (own row), 1 uF, no load, 1.98 V: 1.225 V at worst (limit 1.26 V).
       With 100 pF the start-up peak reaches 1.61 V (startup_peak, listed as unmet)

Review of the first cut
-----------------------

The first cut was read as a design review would read it: every cell, every bench, the post
scripts and the run folders of a clean-clone CI run. F1 to F10 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure of this cut
   * - F1
     - Mc leaves saturation at ff_hot with light load (Vsd 70 mV at 0.1 mA), so the shunt loop
       loses its gain
     - high
     - Mirror ratio from 2 to 4, and a level shift of one PBIAS unit into 109 kOhm (bypassed by
       3.6 pF) between A and the M5 gate, 0.14 V at ff, 105 C and 0.08 V at ss, -40 C. The well of
       M5 moved to its own source, which also corrected the shunt probe (failures page)
     - dc, own rows mc_headroom and sink_headroom at no load, 0.1 mA and 10 mA: Vsd(Mc) 0.210 V
       at worst (ff_hot, no load), V(A) 0.236 V at worst (ss_cold, 10 mA); loop prints
       fc_shunt_hz at every point, 1 uF included
   * - F2
     - No DC operating point at ss_cold with 10 mA, AC figures from the transient fallback
     - high
     - Not a second DC state. The AC benches start Newton from .nodeset lines written from a
       settled 0.6 ms transient, and the post scripts refuse the transient fallback and hold A,
       Vsd(Mc), E and VSET inside their windows
     - loop, psrr and noise: every point at every corner has a direct operating point;
       tests/test_post.py: fallback log, missing log, five windows, missing node voltages
   * - F3
     - Devices that the kit's layout generators cannot draw
     - high
     - Every res_high_po is at 0.35, 0.69, 1.41 or 2.85 um and every cap_mim_m3_1 is an array of
       units of 30 um by 30 um or less, at the values they set before (EA degeneration 1.41/73.78,
       bias core 1.41/70.96, bias filters 22.58 um units, start-up sink 2.85/3.35, ladder and
       Miller capacitors in 30 um units)
     - read from every cell; LVS belongs to the drawing stage (listed as pending, layout)
   * - F4
     - Output at 1.61 V at power-up with 100 pF and no load
     - medium
     - Bias detector holds the sink off and VSET down until the bias is up, lead and rate limit on
       the comparator, 70 kOhm from PG to VIN (failures page)
     - startup_peak (own row): 1.257 V at worst (ff_hot, -40 C)
   * - F5
     - The transistor check in the post scripts refuses every extracted netlist
     - medium
     - The leaves are the blocks, read from signoff/tetrel.toml by meas/runcheck.py in the same
       commit. A drawn leaf must come as Magic's extraction and may hold parasitic capacitors and
       its substrate ties; a schematic leaf holds kit devices and Cw_ wire loads only. Ideal
       sources, switches, controlled sources and other resistors are refused in both
     - tests/test_post.py: an extracted leaf with parasitics is accepted; V, I, E, G, S, B and R
       elements are refused in it; a drawn leaf given as a schematic and a missing leaf are
       refused; every signoff run since commit 20ecf70 passed the check on the drawn leaves
   * - F6
     - Undershoot with little margin at every corner (70.8 mV at ff_hot)
     - medium
     - F1's gain at light load and the resistor from PG to VIN
     - undershoot: 46.1 mV at worst (ff_hot); make crossings: 54.3 mV at ss, 105 C, 1.62 V and
       50.6 mV at tt with high passives (listed as unmet)
   * - F7
     - psrr_1k with 1.1 dB of margin, from a transient end state
     - medium
     - Measured again from direct operating points
     - psrr_1k: 37.9 dB at worst (ss_cold, 1 uF), 1.9 dB of margin
   * - F8
     - Quiescent current past the plan's 100 uA
     - low
     - The 25 uA preload was removed
     - quiescent: 101.3 uA at tt
   * - F9
     - E winds up during an output short and a loaded start-up (1.57 V)
     - high
     - A clamp sinks up to 20 uA from E while the start-up sink is on, whenever a copy of Mc shows
       that Mc would carry less than I_B
     - startup_load_peak and short_recovery_peak (own rows): 1.2003 V at worst
   * - F10
     - A model with fixed drive parameters cannot show the light-load failure
     - medium
     - Verilog-A model (Behavioural model) whose transistors follow one law from weak to strong
       inversion, fitted to block simulations at each corner, so gm_c, the resistance at A, gm of
       M5 and the mirror and pass-gate poles move with the load current; the stability map takes
       its parameters from block simulations at each of its nine corners
     - model_pm_outer and model_pm_shunt (own rows, 10 deg at most): 2.8 deg and 9.0 deg at
       worst (ff_hot). From 0.1 mA to 10 mA the model's gm of M5 rises 12 to 16 times, the
       mirror and pass-gate poles 14 to 43 times and gm of the pass device 19 to 21 times; gm_c
       stays within 12 % and the resistance at A rises 1.5 times at ff_hot, since Mc now holds
       0.23 V or more there (model_fit, signoff run at 572fc54)

The shunt margin at light load stays under 45 deg (pm_shunt 19.9 deg at ff_hot, 1 nF, 0.1 mA;
pm_shunt_between 17.2 deg at ff_hot, 300 pF, 0.1 mA) after three recorded attempts, and is listed
as unmet. The start-up sink stays off in regulation over 30 mismatch samples (startup_sink_off,
own row, 6.2e-5 uA at most).

Review of the drawn regulator
-----------------------------

Every leaf was drawn, signed off alone and listed with its layout, so every row of
``signoff/tetrel.toml`` simulates the extracted leaves. The assembled top cell was then read
as the review reads a top level: DRC, LVS against ``cells/tetrel_ldo.spice``, extraction of the
whole, and the load step on the whole extracted top.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure of this stage
   * - T1
     - The top cell joins eight leaves through hand-drawn metal4 and metal5 wiring that no
       schematic row sees, so a missed or crossed connection would go unnoticed
     - high
     - signoff/tetrel_ldo.toml runs DRC, LVS of the flattened top against tetrel_ldo.spice (whose
       levels include every leaf's schematic) and extraction of the whole
     - DRC clean, LVS match, ldo_output 1.2000 V to 1.2003 V at 10 mA over the three corners
       (make blocks)
   * - T2
     - The locked rows run on the extracted leaves, not on the extracted top, so the channel's
       capacitance on A, PG, E and VSET is not in them
     - medium
     - The load step, the row with the least margin that uses tetrel_ldo alone, was run on the
       top cell extracted whole (scratch copy of the ff_hot deck with build/extracted/tetrel_ldo.spice
       in place of the leaves); the loop benches need the split ports of tetrel_ldo_open and were
       not run on it
     - undershoot 48.35 mV at ff_hot on the whole top against 48.02 mV on the extracted leaves in
       the same scratch comparison (48.09 mV in the signoff run at a695f42; limit 50 mV)
   * - T3
     - Magic writes the kit's low-tap-density marker over the top cell's interior, which relaxes
       the latch-up tap distance there
     - low
     - None needed: every leaf passes the 6 um rule in its own DRC, and the top cell adds only
       metal4, metal5 and their vias
     - drc of every leaf configuration (make blocks)
   * - T4
     - The start-up peak misses on the extracted leaves (1.2776 V at ff_hot, -40 C with the first
       start-up layout, against 1.257 V on the schematic)
     - medium
     - A compact start-up layout and two lead sizes were tried (failures page); the best at
       ff_hot, -40 C is 1.2635 V, and the signoff run at a695f42 gives 1.265 V at ss_cold, 105 C;
       listed as unmet
     - startup_peak (own row)
   * - T5
     - Extraction is capacitance only, so the drop in the supply and output wiring at 10 mA is not
       simulated
     - low
     - The pass array's VIN and VOUT verticals are 3 um and 2 um of metal4 and the channel lines
       1.6 um of metal5; their resistance is not extracted or bounded by a row
     - not covered

Review of the drawn regulator's loop and its second version
-----------------------------------------------------------

The drawn regulator was read again with the loop bench's response split at M, PG, VOUT and A,
and with the load stepped over its full range (G1 to G5). The plan's second version of the shunt
loop was then read by one reviewer who worked it through at the worst corners (H1 to H5). Figures
in the last column are from the signoff run named in the README's results table, on the extracted
leaves, unless a scratch run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with the figure of this cut
   * - G1
     - A step from no or light load to 10 mA drops the output to nearly zero at ss_cold
     - high
     - Not mended. Once Mc cuts off, A falls against VOUT only at I_B over the ladder's 140 pF
       (0.21 V/us), so M5 runs out of gate drive within the edge, and a dip path that idles off
       could not be made to engage within the edge (failures page). I_B at 45 uA with a source
       resistor on Mc took the dip to 181 mV but the output noise to 45.6 uVrms through NBIAS, and
       was taken out (failures page, "Slew of A across the ladder on a step from light load"). A
       dip path into M held the step only beside a bleed that makes the light-load loop oscillate,
       and its own loop read negative margins when it conducted (D1 to D7)
     - steps (own rows step_dip and step_settle): listed as unmet with their figures
   * - G2
     - Load release was never measured; 10 mA to 0 lifts the output to 1.36 V to 1.39 V
     - medium
     - Not mended. The steps and load_step benches now measure the release. A release path that
       steals M5's current from the mirror was drawn and removed: it lowered the peak at ff_hot
       only, and it oscillated whenever it conducted, at idle too in some mismatch samples
       (failures page)
     - steps (own row release_peak) and load_step's release_peak_v: listed as unmet
   * - G3
     - The light-load shunt margin is set by a starved PG pole
     - high
     - Mended in part. Cutting the PG-VOUT capacitor or a cascoded replica with more units broke the
       10 mA, 10 pF points or the dc loop (failures page, attempts 1 and 3). A light-load fold (two
       pass units at about 0.6 V of drain, limited to 40 uA, half their current out of M) gives PG
       a conductance through the mirror that M8 does not carry at 10 mA; ff_hot, 1 nF, 0.1 mA went
       from 18.4 deg to 47.0 deg, and ff_hot with 10 pF to 30 pF at 0.1 mA still misses (42.8 deg,
       PG 41.7 deg)
     - pm_shunt, pm_shunt_between: listed as unmet, 12 of 90 points under 45 deg
   * - G4
     - The shunt margin with 100 nF to 1 uF is set by the ladder's lowest pole
     - high
     - Mended in part. A third rung of 30 kOhm with 200 pF is drawn beside the light-load fold,
       which lowers the undershoot enough to pay for it (46.9 mV worst). At 1 uF with 0.1 mA the
       crossover falls to about 10 kHz, where the rung's zero is still above it (38.1 deg at tt),
       and 100 nF with 10 mA reads 43.1 deg to 44.5 deg
     - pm_shunt at 100 nF and 1 uF: listed as unmet; the loop bench prints the ladder's lag at
       each point
   * - G5
     - The shunt margin at 10 mA with 10 pF to 100 pF is set by Rz1 and node A
     - medium
     - Mended in part. Rz1 went from 1.9 kOhm to 1.6 kOhm with C1 from 60 pF to 73 pF; ss_cold,
       10 pF, 10 mA reads 32.7 deg (24.0 deg before, ladder 55 deg, PG 40 deg at 59 MHz). A
       smaller Rz1 mends these points but the undershoot rises to 65 mV and more (failures page,
       "Shunt margin with the light-load fold and the third rung")
     - pm_shunt at 10 pF and 10 mA: listed as unmet
   * - H1
     - A linear loop within the lag budget cannot meet the undershoot row by itself
     - high
     - Confirmed: the third rung alone moved the undershoot over its limit, and no dip path that
       idles off engaged within the edge. With the light-load fold the three-rung ladder holds the
       undershoot at 46.9 mV, and the full-range steps from no load got worse at tt and ff_hot
     - undershoot (locked row)
   * - H2
     - A conducting class-AB path with flat gain crosses over far above the PG pole
     - high
     - Confirmed on the release path, which oscillated when held at partial conduction and read
       8.6 deg at ff_hot, 1 nF, 0.1 mA at full conduction; the shunt break at M5 leaves such a
       path's loop closed (failures page). The path was removed
     - pm_shunt_class_ab and pm_outer_class_ab: listed as not built
   * - H3
     - The start-up comparator trips within a large step and its E clamp holds E at the dipped
       output
     - high
     - The clamp stays as it is: with it held off for 10 us the comparator, its sink and the loop
       oscillated at ss_cold (failures page)
     - steps (step_settle), startup, startup_loaded, short_recovery and their peak rows
   * - H4
     - An idle class-AB sink on PG becomes 50 uA in the pass device at ff_hot with no load
     - high
     - No class-AB path stays in the design; the start-up sink that pulls PG down on a dip is off in
       regulation
     - dc (function at ff_hot with no load), quiescent, startup_sink_off
   * - H5
     - The PG pole needs about 2 pF on PG to sit seven times above the light-load crossover
     - medium
     - Not mended as such. PG keeps its 5.5 pF to VOUT; the fold raises its conductance at light
       load instead (G3)
     - pm_shunt at ff_hot with 0.1 mA

Review of the proposed drive
----------------------------

Before the second-version drive was drawn further, one reviewer who had no part in it read the
plan and the proposed cells (a third ladder rung, M5 twice as wide and the release path) and
worked them through on the schematic, with mismatch and transients. P1 to P8 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The release path oscillates whenever it conducts (95 mV to 275 mV peak to peak held at
       partial conduction, every corner), a flat-gain loop past the ladder
     - high
     - The release path was removed
     - failures page, "Release path that steals the mirror current"
   * - P2
     - Its sensor carries 74 % to 88 % of its sink at idle; in 200 mismatch samples it conducted in
       6 at ss_cold and 7 at ff, -40 C, and those run at 10 pF oscillated
     - high
     - The release path was removed
     - as P1
   * - P3
     - The release path does not lower the release peak (ss_cold, 10 pF: 1.313 V to 1.370 V)
     - high
     - The release path was removed; release_peak stays listed as unmet
     - steps, release_peak
   * - P4
     - The wider M5 costs 10 deg to 17 deg at 10 mA with 10 pF to 300 pF
     - high
     - M5 stays at 40/0.5
     - pm_shunt
   * - P5
     - The wider M5 leaves the step from no load to 10 mA at ss_cold collapsing (0.022 V)
     - high
     - M5 stays at 40/0.5; step_dip stays listed as unmet
     - steps, step_dip
   * - P6
     - The third rung puts its lag on the 1 uF, 0.1 mA crossover (tt 41.3 deg, ss_cold 43.0 deg)
     - medium
     - The third rung was removed for the undershoot (G4)
     - pm_shunt
   * - P7
     - The voltage-only probe at the M5 gate reads a false crossing near 0.7 GHz with the wider M5
     - high
     - M5 stays at 40/0.5; the probe is as before
     - loop
   * - P8
     - Mc's headroom at ff_hot with no load falls to 0.169 V with the wider M5
     - low
     - M5 stays at 40/0.5
     - mc_headroom

Review of the dip path
----------------------

A dip path into M (failures page, "Dip path into the mirror node", change 2) was read by one
reviewer who had no part in it, and worked through in scratch runs with tetrel_fvf as a schematic
and the other leaves extracted. Its loop probe injects at the M8 gates, so the loop through M5
and the loop through the path are both open; it read 19.0 deg at ff_hot, 1 nF, 0.1 mA on the
committed cells against 17.9 deg from the loop bench's break at M5. D1 to D7 are its findings.
The 36 grid points, the comparator's offset spread, start-up at ff_hot, PSRR and a drawn path
were not run. The path is not in the design, so no row covers these cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A start-up with a 10 us ramp at tt, 100 pF and at ss_cold, 10 pF, both with no load, ends in
       a limit cycle (1.02 V to 1.33 V, a pulse of Pq every 0.45 us) that the settled state does
       not show
     - high
     - The path was not kept
     - startup with the path, scratch run
   * - D2
     - Held on by a dc sink at ZS, the path takes the shunt margin at ss_cold, 10 pF, 10 mA from
       21.5 deg to -13.6 deg (Pq 18 uA), -30.4 deg (61 uA) and -36.7 deg (109 uA); at tt -1.0 deg to
       -32.2 deg
     - high
     - The path was not kept; its gain is flat and past the ladder
     - loop with a break at the M8 gates, scratch run
   * - D3
     - The step from no load at ss_cold, 10 pF reaches 1.0772 V (123 mV), over the step_dip limit,
       and rings at about 25 ns during the edge; of four mismatch seeds two collapse
     - high
     - The path was not kept; step_dip stays listed as unmet
     - steps with the path, scratch run
   * - D4
     - At tt and ff_hot the step is carried by the 6 uA bleed, not the path (tt, 10 pF: 1.1162 V
       with it, 1.1153 V with the bleed alone)
     - high
     - The path was not kept
     - as D3
   * - D5
     - The 6 uA bleed triples M5's idle current: at ff_hot, 1 nF, 0.1 mA 7.3 deg with the path and
       2.2 deg with the bleed alone (19.0 deg committed), and with the path the output oscillates
       with no load at 100 pF (3.1 MHz) and 1 nF (1.25 MHz)
     - high
     - The bleed stays at 1 uA
     - pm_shunt and steps, scratch run
   * - D6
     - Pq idles at 2.9 uA to 3.2 uA at ff_hot, no load, over eight mismatch seeds, swallowed by the
       bleed rather than held off by construction
     - low
     - The path was not kept
     - idle operating point, scratch run
   * - D7
     - The quiescent current rises by 10 uA to 14 uA (134 uA to 143 uA at ff_hot, 7 uA under the
       limit)
     - medium
     - The path was not kept
     - quiescent, scratch run

Review of the light-load fold
-----------------------------

The light-load fold and the third rung (failures page, "Shunt margin with the light-load fold and
the third rung", change 9) were read by one reviewer who had no part in them and worked through in
scratch runs with tetrel_fvf and tetrel_comp as schematics (with junction areas) and the other
leaves extracted. Besides the loop bench's break at M5, the reviewer broke the fold's own loop at
the gate of Mnm with the M5 gate and source held. R1 to R9 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With no load the shunt margin is under 45 deg: ff_hot 41.1 deg at 10 pF, 40.6 deg at 30 pF,
       42.0 deg at 100 pF, 43.7 deg at 300 pF; tt 42.8 deg at 300 pF (4.8 deg at ff_hot, 300 pF
       before the fold). The fold carries 7 uA to 11 uA there and PG still lags 41 deg to 48 deg
     - medium
     - Not mended. No locked row holds the no-load loop, so own rows pm_shunt_idle and
       pm_outer_idle now run the loop bench with no load at all ten capacitances. On the extracted
       leaves 19 of 30 points miss, worst 33.2 deg at ff_hot, 1 uF, where the outer loop also reads
       43.2 deg, since the third rung brings the shunt crossover down to about 5 kHz
     - pm_shunt_idle and pm_outer_idle: listed as unmet
   * - R2
     - The fold costs 4.6 deg at ff_hot, 10 pF, 0.1 mA (46.1 deg against 50.7 deg before, on the
       reviewer's mix)
     - low
     - Not mended; the extracted leaves read 42.9 deg there
     - pm_shunt: listed as unmet
   * - R3
     - The fold's own loop: gain 3.9 at ff_hot and 1.4 at tt with 0.1 mA, crossing between
       0.5 MHz and 6 MHz with 96 deg to 156 deg of margin; under 1 at 1 mA and more. With the main
       loop closed the loop keeps at least 0.79 from -1 everywhere, so the reading at the M5 break
       holds
     - none
     - Nothing to mend
     - scratch runs
   * - R4
     - A break at the M8 gates does not open every loop: M5 draws its current from VOUT, so the
       return ratio there reads -75 at DC (tt, 1 nF, 1 mA) and gives no margin
     - low
     - The M5 break and the Mnm-gate break are used together
     - loop, scratch runs
   * - R5
     - With the fold M carries feedback from PG, so lag_mirror reads a lead of 21 deg to 31 deg
       and lag_pg 29 deg to 48 deg at 0.1 mA and with no load; the PG budget cannot be read from
       either figure alone
     - low
     - Not mended; the failures page gives both, and their sum is the lag of the gate drive
     - loop
   * - R6
     - The fold's limit is 19 uA at ss_cold, 29 uA at tt and 45 uA at ff_hot, not 40 uA, and
       reaches 90 % at 1.0 mA to 1.8 mA of load; the loop where it leaves the limit reads 56.7 deg
       to 67.8 deg, and steps across it show one extremum and no ringing
     - low
     - The cell's comment was corrected
     - scratch runs
   * - R7
     - The fold adds 9.3 uA of quiescent current at tt (110.5 uA against 101.2 uA), and Mnm takes
       5.3 uA of M5's 7.6 uA at ff_hot with no load, leaving M7 1.3 uA; A sits at 0.229 V at
       ss_cold, 10 mA
     - low
     - Within the plan's 125 uA budget; the fold's line is the one taken from "class-AB idle and PG
       conductance"
     - quiescent, sink_headroom
   * - R8
     - Offsets of 7 mV between Mnd and Mnm and 10 mV between the fold units and the array (rough
       3 sigma, not the kit's mismatch models) move Mnm's current by -19 % to +23 % and the margin
       by 1.3 deg at most
     - low
     - Nothing to mend
     - scratch runs
   * - R9
     - Start-up, supply rejection and noise: settling 201.4 us at ss_cold, 105 C, peak 1.268 V (over
       1.26 V before the fold as well), PSRR at 1 kHz 37.59 dB, noise at ff_hot, 100 nF, 1 mA
       29.76 uVrms (about 1 uV more, from the bias through Mlf)
     - low
     - Nothing new from the fold
     - startup, startup_peak, psrr_1k, noise

The reviewer did not run the extracted layouts, the locked points at 100 nF, 1 uF and 10 mA, the
points between them, the undershoot row, the full steps bench (only 0.1 us edges at ff_hot), the
kit's mismatch models, the short or start-up at tt and at ff_hot, 105 C; the signoff run of the
results table covers the extracted rows.

Undershoot at the supply and temperature ends
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - Undershoot 55.7 mV at tt, 105 C, 1.62 V (62.2 mV at ss there), ends no bench reached
     - high
     - I_B 48 uA, all of the fold current out of M, Rz1 1.26 kOhm (failures page)
     - undershoot_hot, 47.9 mV; make crossings
