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
                     RC ladder: A to VOUT, Cp: PG to VOUT, 20k: PG to VIN   VOUT -- load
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

`cells/tetrel_ldo.spice` holds no devices. It wires the two leaves, `tetrel_core` and
`tetrel_pass`, in `tetrel_ldo_open`, whose pass gate (PG_DRV, PG), shifted drive node
(A_SHIFT) and M5 gate and source (GM5, SM5) are brought out for the loop probes, and
`tetrel_ldo` joins them.

| Block | File |
|---|---|
| error amplifier | cells/tetrel_ea.spice |
| gate buffer | cells/tetrel_gbuf.spice |
| FVF control and gate drive | cells/tetrel_fvf.spice |
| start-up sink and E clamp | cells/tetrel_start.spice |
| compensation | cells/tetrel_comp.spice |
| bias | cells/tetrel_bias.spice |
| divider | cells/tetrel_div.spice |
| pass device | cells/tetrel_pass.spice |

## Results

From `signoff run signoff/tetrel.toml` on 2026-12-21, on the schematic (no layout is drawn
yet), at tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 105 C,
low R and C). Rows not met stand in `signoff/pending` with their reason. The last six rows
are the project's own, added after a second review of the plan.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, output at tt, no load and 10 mA | 1.164 V to 1.236 V | 1.2002 V | tt, no load | met |
| function, output at 1.62 V and 1.98 V | 1.164 V to 1.236 V | 1.2004 V | ff_hot, no load, 1.98 V | met |
| noise, 10 Hz to 100 kHz at 1 mA | 40 uVrms or less | 27.3 uVrms | ff_hot, 1 nF | met |
| pm_outer | 45 deg or more | 53.9 deg | ff_hot, 1 uF, 0.1 mA | no figure at ss_cold, 10 pF, 10 mA |
| pm_shunt | 45 deg or more | 26.7 deg | ff_hot, 1 uF, 0.1 mA | not met |
| undershoot, 0.5 mA to 5 mA in 1 us, 100 pF | 50 mV or less | 70.8 mV | ff_hot | not met |
| psrr_1k at 10 mA, 1.62 V | 36 dB or more | 37.1 dB | ss_cold, 1 uF | no trusted figure at ss_cold, 10 pF |
| output_error | 3 % or less | 0.030 % | ff_hot, no load | met |
| output_error_mismatch, 30 seeds | 3 % or less | 0.63 % | tt, no load | met |
| quiescent, no load | 150 uA or less | 117 uA | tt | met |
| startup, 10 us ramp, 100 pF | 300 us or less | 272 us | ss_cold, 105 C | met |
| model_undershoot | 20 % or less | not measured | | model not built |
| noise_stretch | 20 uVrms or less | 27.3 uVrms | ff_hot, 1 nF | stretch, not met |
| psrr_100k | 30 dB or more | 15.9 dB | ss_cold, 10 pF | stretch, not met |
| startup_loaded, 120 Ohm | 300 us or less | 133 us | ss_cold, -40 C | met |
| short_recovery, 120 Ohm | 300 us or less | 158 us | ss_cold, -40 C | met |
| startup_peak_1u, no load, 1.98 V | 1.26 V or less | 1.225 V | ff_hot | met |
| startup_peak, 100 pF, no load | 1.26 V or less | 1.61 V | tt, -40 C | not met |
| pm_shunt_between, 30 pF to 30 nF | 45 deg or more | 42.1 deg | tt, 300 pF, 0.1 mA | not met |
| pm_outer_between, 30 pF to 30 nF | 45 deg or more | met where measured | | no figure at ss_cold, 30 pF and 100 pF, 10 mA |

## Running

Tetrel needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy and
pytest, and `signoff`, the project's sign-off command, which runs every bench at every
corner and judges each figure against the locked limits. Only a last line of SIGNOFF PASS
from `signoff run` is signed off.

    python3 -m pip install -r requirements.txt && make    # every bench at every corner, then the results table
    make check                                            # measurement tests, pending list, then signoff run

`make sim BENCH=loop CORNER=ss_cold` runs one bench at one corner while designing, and
`make test` runs the measurement tests alone, and `make block DECK=ea_gm.sp CORNER=tt` runs one
block testbench from bench/blocks. `.ci/run` installs what it uses and runs
`make check`.

`make crossings` runs the corner crossings that CI leaves out and rewrites doc/crossings.rst
(about six minutes, and a non-zero exit when a run fails or misses a limit).

## Documents

- doc/design_review.rst: the review findings, their fixes and the runs that cover them
- doc/failures.rst: design failures met on the way, with cause and fix
- doc/crossings.rst: results at the corner crossings, written by `make crossings`
