# Tetrel

Tetrel is a low-noise 1.2 V, 10 mA linear regulator in SKY130 for the PLL and clock-buffer
supply of an accelerator die. It runs from 1.62 V to 1.98 V over -40 C to 105 C and is meant
to be stable with any load capacitance from 10 pF to 1 uF. Two loops share the PMOS pass
device. A flipped-voltage-follower shunt loop (Mc, M5 and a replica-referred gate drive)
carries the fast load response, and an outer loop through a folded-cascode error amplifier
holds the DC value against a 0.6 V reference. The circuits are hand-written SPICE at
transistor level on the kit's devices.

```
 VREF --(+) EA --- E --+-- C_SET                   VIN ---+-----------------+
 FB ----(-)            +-- native follower -- VSET        |                 |
  |                                                replica, 2 units     Mp, 50 units
 divider (1/2) <-- SNS                                    |                 |
                     Mc: S=VOUT G=VSET D=A, I_B: A to VSS PG ---------------+ gate
                     A + 0.11 V shift -> M5: S=VOUT -> M7 =4=> M8 from PG   |
                     RC ladder: A to VOUT, Cp: PG to VOUT, 70k: PG to VIN   VOUT -- load
                     fold: 2 units limited by 40 PBIAS units, their current out of M
                     start-up sink on PG (FB against VREF) with E clamp
 bias: beta multiplier with start-up, filtered NBIAS and PBIAS
```

## Ports

| Port | Function |
|---|---|
| VIN | input, 1.62 V to 1.98 V |
| VOUT | regulated output, 1.2 V |
| SNS | divider input, tied to VOUT at the load |
| VREF | 0.6 V reference input (a bench source) |
| VSS | ground |

`cells/tetrel_ldo.spice` holds no devices. It wires `tetrel_core` (the blocks other than the
pass device) and `tetrel_pass` in `tetrel_ldo_open`, whose pass gate (PG_DRV, PG), shifted drive
node (A_SHIFT) and M5 gate and source (GM5, SM5) are brought out for the loop probes, and
`tetrel_ldo` joins them. The blocks are the leaves of `signoff/tetrel.toml`. Each is drawn, so
every row simulates its extracted netlist (capacitance only).

| Block | Schematic | Layout | Own configuration |
|---|---|---|---|
| error amplifier and C_SET | cells/tetrel_ea.spice | layout/tetrel_ea.tcl | signoff/tetrel_ea.toml |
| gate buffer | cells/tetrel_gbuf.spice | layout/tetrel_gbuf.tcl | signoff/tetrel_gbuf.toml |
| FVF control and gate drive | cells/tetrel_fvf.spice | layout/tetrel_fvf.tcl | signoff/tetrel_fvf.toml |
| start-up sink and E clamp | cells/tetrel_start.spice | layout/tetrel_start.tcl | signoff/tetrel_start.toml |
| compensation | cells/tetrel_comp.spice | layout/tetrel_comp.tcl | signoff/tetrel_comp.toml |
| bias | cells/tetrel_bias.spice | layout/tetrel_bias.tcl | signoff/tetrel_bias.toml |
| divider | cells/tetrel_div.spice | layout/tetrel_div.tcl | signoff/tetrel_div.toml |
| pass device | cells/tetrel_pass.spice | layout/tetrel_pass.tcl | signoff/tetrel_pass.toml |
| assembled regulator | cells/tetrel_ldo.spice | layout/tetrel_ldo.tcl | signoff/tetrel_ldo.toml |

## Layout

Each layout script places the kit's device generators with `magic::gencell` and draws its own
straps, using the small helpers of layout/draw.tcl. The pass device is three rows of 10/0.15
fingers with the two replica fingers sharing one drain strip at the centre of the middle row,
gates strapped above and below every row, and VOUT taken from a centre bus. The error
amplifier's pair is a cross-quad with four dummies in its own well on TAIL, its loads and
sinks are common centroid, and C_SET lies at its west end. The divider's units are interleaved
between two dummies, the beta multiplier's unit sits in the middle of its four ratio devices
between dummies, and the compensation's ladder and Miller capacitors share one VOUT bottom-plate
sheet, with the third rung's 200 pF above the other two. The light-load fold's two pass units sit
side by side in the FVF cell, and its 1:1 mirror is one row of eight equal fingers with the diode's
four outside. The top cell places the eight leaves around one channel, in which every net has a metal5
line and metal4 verticals drop onto each leaf pin, with C_SET and the ladder more than 300 um
west of the pass array.

![assembled layout](doc/layout.png)

Each own configuration runs DRC (KLayout's deck and Magic's full rules), LVS, extraction and one
row on the block alone at tt, ss_cold and ff_hot. From `make blocks` at commit ee0186f, extracted
layout, except tetrel_start, whose compact layout was run with `signoff run
signoff/tetrel_start.toml` at commit a695f42, and tetrel_comp, tetrel_fvf and tetrel_ldo, run with
`signoff run` on their own configurations at commit b0ce9bb. Wiring is the sum of the extracted capacitors:

| Cell | Area | Wiring | Row | Worst | Limit |
|---|---|---|---|---|---|
| tetrel_pass | 468 um2 | 222 fF | drop at 10 mA, gate at 0.3 V | 0.198 V (ss_cold) | 0.42 V or less |
| tetrel_div | 855 um2 | 7 fF | ratio error, 30 mismatch samples | 0.36 % | within 0.5 % |
| tetrel_comp | 255,184 um2 | 19.4 pF | ladder capacitance at 1 kHz | 328 pF to 411 pF | 280 pF to 430 pF |
| tetrel_gbuf | 431 um2 | 19 fF | shift from E to VSET at 10 uA | 0.054 V to 0.223 V | 0.02 V to 0.25 V |
| tetrel_fvf | 7,645 um2 | 652 fF | level shift, A to the M5 gate | 0.103 V to 0.123 V | 0.05 V to 0.2 V |
| tetrel_bias | 8,575 um2 | 574 fF | unit NBIAS current after a supply ramp | 0.686 uA (ss_cold) | 0.55 uA to 1.8 uA |
| tetrel_start | 17,618 um2 | 567 fF | sink into PG, FB 0.2 V under VREF; off at VREF | 0.652 mA; 9.7 nA | 0.45 mA or more; 20 nA or less |
| tetrel_ea | 193,592 um2 | 13.3 pF | lowest dc gain over the E window | 68.8 dB (ff_hot) | 60 dB or more |
| tetrel_ldo | 1,376,124 um2 | 35.4 pF | output at 10 mA, extracted whole | 1.2001 V to 1.2003 V | 1.164 V to 1.236 V |

The top cell's area is its bounding box. Magic writes the kit's low-tap-density marker over the
top cell's interior (its bounding box less 250 um), so the top cell's DRC checks latch-up tap
distance at 15 um there; every leaf passes the 6 um rule on its own. The fault pass_strap_gap
(tests/faults/pass_strap_gap.patch, a VOUT strap that misses one drain strip) is caught by the
pass array's LVS. The fault start_inputs_swapped (tests/faults/start_inputs_swapped.patch, FBL and
VREF exchanged at the gates of the start-up comparator's pair XSa and XSb, in the schematic and the
layout alike) is caught by the row start_sink, whose sink stays off with FB 0.2 V under VREF. The
fault mirror_unit_missing (tests/faults/mirror_unit_missing.patch, the M7 and M8 finger row drawn
with one M8 finger fewer and M8b at 27 um to match, a ratio of 3.5) is caught by the row fvf_mirror
of signoff/tetrel_fvf.toml (bench/blocks/fvf_mirror.sp), the current gain from M5 onto PG, which
must lie within 3.7 to 4.3.

## Model

model/tetrel.va is a Verilog-A model of the regulator (doc/model.rst), compiled with OpenVAF
by its bench. The bench `model` of signoff/tetrel.toml takes every parameter from block
simulations at the same corner on the extracted leaves (model/decks, model/extract.py,
model/fit.py), then runs the load step, the output impedance and the loop bench on the model
and on the transistors. The rows model_undershoot, model_pm_outer and model_pm_shunt hold the
two together, and model_mirror (bench `model_fit`) holds the fitted mirror gain, which the fault
mirror_unit_missing moves out of its range. `make stability-map` runs the model over 51 load
capacitances and nine load currents at nine corners (bench/map.toml) and writes
doc/stability_map.csv and doc/plots/stability_map.png.

## Results

`make datasheet` writes the table below, the datasheet's electrical characteristics and its
curves from the last `signoff run signoff/tetrel.toml`. Extraction keeps capacitance only, so
no row sees wire resistance. Rows not met stand in `signoff/pending` with their reason.

<!-- results table: make datasheet -->

From the signoff run at commit b78cef4 (2026-12-24 02:46 UTC) at tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 105 C, low R and C). Every file that the run
lists as read is the committed one, and the leaves' layout was built from the committed layout
scripts. The rows from startup_loaded on are the project's own.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt | 1.164 V to 1.236 V | 1.2002 V | tt iload=0 | extracted | met |
| function | 1.164 V to 1.236 V | 1.2003 V | ss_cold iload=0 vdd=1.98 | extracted | met |
| noise | 40 uVrms or less | 32.138 uVrms | ff_hot cload=100n iload=1m | extracted | met |
| pm_outer | 45 deg or more | 66.305 deg | ff_hot cload=1u iload=0.1m | extracted | met |
| pm_shunt | 45 deg or more | 34.288 deg | ss_cold cload=10p iload=10m | extracted | missed |
| undershoot | 50 mV or less | 33.571 mV | tt | extracted | met |
| psrr_1k | 36 dB or more | 37.682 dB | ss_cold cload=1u iload=10m vdd=1.62 | extracted | met |
| output_error | 3 % or less | 0.022222 % | ff_hot iload=0 | extracted | met |
| output_error_mismatch | 3 % or less | 0.5746 % | tt iload=0 sample 17 | extracted | met |
| quiescent | 150 uA or less | 127.38 uA | tt | extracted | met |
| startup | 300 us or less | 200.71 us | ss_cold temp=-40 | extracted | met |
| model_undershoot | 20 % or less | not measured |  |  | not measured |
| noise_stretch | 20 uVrms or less | 32.138 uVrms | ff_hot cload=100n iload=1m | extracted | missed (stretch) |
| psrr_100k | 30 dB or more | 22.403 dB | ff_hot cload=100n iload=10m vdd=1.62 | extracted | missed (stretch) |
| startup_loaded | 300 us or less | 144.52 us | ss_cold temp=-40 | extracted | met |
| short_recovery | 300 us or less | 131.73 us | ss_cold temp=-40 | extracted | met |
| startup_peak_1u | 1.26 V or less | 1.2005 V | ff_hot cload=1u vdd=1.98 | extracted | met |
| startup_peak | 1.26 V or less | 1.2603 V | ff_hot temp=-40 | extracted | missed |
| startup_load_peak | 1.26 V or less | 1.2003 V | ff_hot temp=-40 | extracted | met |
| short_recovery_peak | 1.26 V or less | 1.2003 V | ff_hot temp=-40 | extracted | met |
| pm_shunt_between | 45 deg or more | 35.051 deg | ss_cold cload=30p iload=10m | extracted | missed |
| pm_shunt_idle | 45 deg or more | 35.21 deg | ff_hot cload=1u iload=0 | extracted | missed |
| pm_outer_idle | 45 deg or more | 47.559 deg | ff_hot cload=1u iload=0 | extracted | met |
| pm_outer_between | 45 deg or more | 88.139 deg | ff_hot cload=30n iload=0.1m | extracted | met |
| undershoot_hot | 50 mV or less | 47.938 mV | ss_cold temp=105 vdd=1.62 | extracted | met |
| mc_headroom | 0.15 V or more | 0.3478 V | ff_hot iload=0 | extracted | met |
| sink_headroom | 0.15 V or more | 0.21731 V | ss_cold iload=10m | extracted | met |
| startup_sink_off | 53 uV or less | 0.033116 uV | tt iload=0 sample 27 | extracted | met |
| step_dip | 120 mV or less | 1195.8 mV | ss_cold cload=10p | extracted | missed |
| release_peak | 1.26 V or less | 1.3338 V | ff_hot cload=10p | extracted | missed |
| step_settle | 20 us or less | 109.15 us | ss_cold cload=10p | extracted | missed |
| model_mirror | 3.7 to 4.3 | not measured |  |  | not measured |
| model_pm_outer | 10 deg or less | not measured |  |  | not measured |
| model_pm_shunt | 10 deg or less | not measured |  |  | not measured |

<!-- end of results table -->

The corner crossings that CI leaves out are in doc/crossings.rst, from `make crossings` at commit
b0ce9bb, whose cells differ from those of the results table in comments only, on the extracted
leaves (its dc and load_step benches read signoff/tetrel.leaves.toml);
the error amplifier's and the bias's block testbenches there simulate the schematic blocks.
The load step meets its limit at every crossing, 47.9 mV at worst at ss, 105 C, 1.62 V, the case
that the own row undershoot_hot also holds.

## Running

Tetrel needs ngspice, Magic, OpenVAF, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy, pytest and matplotlib, and `signoff`, the project's sign-off command, which runs every bench at every
corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS
from `signoff run` is signed off.

    python3 -m pip install -r requirements.txt && make    # layout, every bench at every corner, results table
    make check                                            # measurement tests, pending list, then signoff run

`make` builds the layout before it runs signoff, prints the results table whatever the verdict,
and exits with the status of `signoff run`, so SIGNOFF OPEN passes and a failed run does not.

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while designing; the loop bench
prints, at every point, the shunt crossover and each stage's lag there (lag_mirror_deg, lag_pg_deg,
lag_output_deg, lag_ladder_deg and lag_shift_deg, which add up to 180 deg less the margin), and
`make test` runs the measurement tests alone, and `make block DECK=ea_gm.sp CORNER=tt` runs one
block testbench from bench/blocks. `.ci/run` installs what it uses and runs
`make check`.

`make layout` builds every GDS into build/layout, `make blocks` runs the own configurations, and
`make doc/layout.png` renders the assembled layout with KLayout's Python module (`$PYTHON_EXE`).

`make crossings` runs the corner crossings that CI leaves out and rewrites doc/crossings.rst
(about 50 minutes, and a non-zero exit when a run fails or misses a limit).

`make stability-map` runs bench/map.toml (about 15 minutes on 8 cores) and writes the map's
table and picture with model/map.py, failures included. Its last lines give the worst margin of
each loop and where it lies.

`make datasheet` reads the last `signoff run` in build/signoff/tetrel (`make` runs it, and
`RUN=folder` names another run folder) and simulates nothing. It refuses a run whose inputs in
report.json differ from the files committed at HEAD, names the run by the last commit that
changed those inputs, the layout scripts, the configuration or the measurement scripts, and
rewrites doc/characteristics.rst, doc/curves.rst, the curves in doc/plots and the results
table above.

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: results at the corner crossings, written by `make crossings`
- doc/datasheet.rst: the datasheet, with the characteristics and curves that `make datasheet` writes
- doc/model.rst: the behavioural model, its parameters and the stability map
