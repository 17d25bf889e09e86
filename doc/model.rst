Behavioural model
=================

model/tetrel.va is a Verilog-A model of the whole regulator, compiled with OpenVAF and run in
ngspice through OSDI. It has the ports of tetrel_ldo_open (VIN, VOUT, SNS, VREF, VSS, PG_DRV, PG,
A_SHIFT, GM5, SM5) and brings out A, E, VSET, M and FB so that the loop and load-step benches
probe it as they probe the transistors. It is continuous-time only and has no start-up circuit,
so its benches begin from its operating point.

Each block is one group of contributions:

- divider: two resistors from SNS to FB to VSS
- error amplifier: a transconductance imax tanh(gm (VREF - FB - vos) / imax) into E, with its
  output resistance and the capacitance at E (C_SET)
- gate buffer: VSET follows kb E + vb0 through an output resistance
- Mc, M5, M7, M8 and the pass device: one drain-current law each (below)
- I_B: a sink at A, isat tanh(V(A) / vk) (1 + lam V(A))
- level shift: A_SHIFT sits vsh above A through the shift resistor and its bypass capacitor
- mirror: the bleed at M, the floor current and the resistor at PG
- pass replica: kr times the pass law at its own gate-source voltage
- compensation: the ladder from A to VOUT, the load at A, and Cp from PG to VOUT
- capacitances: the matrices of A, VSET and VOUT in the control block and of PG and VOUT at the
  pass device, transcapacitances included, the capacitance at M and at the M5 gate

The drain-current law is one expression for every transistor, with the gate drive raised by
drain-induced barrier lowering:

.. math::

   i = k \left[ F\!\left(\frac{v_{gs} + \sigma v_{ds} - v_t}{2 n U_T}\right)^{\alpha}
       - F\!\left(\frac{v_{gs} + \sigma v_{ds} - v_t - n v_{ds}}{2 n U_T}\right)^{\alpha}\right]
       (1 + \lambda v_{ds}), \qquad F(x) = \ln(1 + e^x)

It runs from weak to strong inversion, so gm_c, the resistance at A, gm of M5, the mirror pole
and the pass-gate pole move with the load current as the transistors' do.

Parameters
----------

The bench `model` (and `model_fit`, which stops after the fit) takes every parameter from
simulations of the blocks at the same corner, through the corner's models and the netlists
that signoff gives it, extracted where the block is drawn. model/decks holds the block decks,
model/extract.py reads them and model/fit.py fits them.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Block
     - Parameters
     - Simulation
   * - tetrel_bias
     - NBIAS, PBIAS
     - 300 us transient after a 10 us supply ramp, whose end values the other decks hold
   * - tetrel_div
     - rdt, rdb
     - operating point with SNS at 1.2 V
   * - tetrel_comp
     - ra, ca, rz1, cc1, rz2, cc2, cp
     - admittance at A and at PG from 1 Hz to 1 GHz with VOUT grounded
   * - tetrel_ea
     - imax, gm_ea, vos, rout_ea, c_e
     - FB from 0.55 V to 0.65 V against E held from 0.5 V to VIN - 0.45 V, and the admittance at E
   * - tetrel_gbuf
     - kb, vb0, rb
     - E from 0.3 V to 1.7 V with -2 uA to 2 uA drawn from VSET
   * - tetrel_fvf
     - Mc law, ib, vk_b, lam_b
     - A against VSET with M5 off, where the rows with VSET above VIN give the sink alone
   * - tetrel_fvf
     - M5 law, M7 law, ibl
     - M5 gate sweep at two source voltages, with V(M) read inside the block
   * - tetrel_fvf
     - M8 law, rpg, ifl
     - PG sweep at eleven M5 drives, where M5 off gives the resistor and the floor
   * - tetrel_fvf
     - vsh, capacitance matrix, c_g5, c_m, c_pgd
     - operating point and admittances at the model's own 1 mA state
   * - tetrel_pass
     - pass law, kr, capacitance matrix
     - PG from 0 V to 1.8 V against VOUT from 0 V to 1.5 V, and admittances at the model's 1 mA state

Each law is fitted to the currents that the loop uses (the pass device from 30 uA to 50 mA
within 0.3 V of its working drain voltage, Mc from 1 uA to 0.3 mA, M5 and the mirror from
0.3 uA to 1 mA), and a fit that leaves more than 5 % rms on the log of the current fails the
bench. The shift resistor is its drawn 109 kOhm scaled by the divider's measured resistance
against its drawn 120 kOhm, and the shift capacitor is its drawn 3.6 pF. Every other value comes
from a simulation.

The bench writes parameters.json and load_table.csv in its run folder. The table holds the
model's operating point at 0.1 mA, 0.5 mA, 1 mA, 5 mA and 10 mA with gm_c, the resistance at A,
gm of M5, the mirror and pass-gate poles, gm of the pass device and the mirror gain.
model_fit prints the mirror gain and the ratio of each of these from 10 mA to 0.1 mA.

Comparison with the transistors
-------------------------------

The bench `model` runs the same decks on the model and on the transistors at each corner: the
load step of bench/load_step.sp (model.undershoot_error_pct, the row model_undershoot), the
output impedance at 1 mA and 100 pF read at 1 kHz and 100 kHz (model/decks/zout.sp), and the
loop bench bench/loop.sp at the twelve points of pm_outer and pm_shunt (rows model_pm_outer and
model_pm_shunt, 10 deg at most). On the model, the decks' settling transient is taken out and
the dc search starts from node voltages solved along the shunt loop from the fitted laws.

Stability map
-------------

`make stability-map` runs bench/map.toml: the parameters at nine corners (tt, ss and ff at
-40 C, 27 C and 105 C, each at its process's supply), then the loop bench on the model at 51
load capacitances from 10 pF to 1 uF (ten a decade) and nine load currents from 0.1 mA to
10 mA (four a decade). model/map.py writes doc/stability_map.csv and
doc/plots/stability_map.png, whose first lines and caption name the run, and prints the worst
margin of each loop and where it lies.

Results
-------

From the signoff run at commit 572fc54 (model against the extracted leaves at the same corner)
and from the run of bench/map.toml at the same commit (model only):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Load-step undershoot, model against transistors (mV)
     - 45.45 / 45.46
     - 44.18 / 41.45
     - 45.56 / 48.09
   * - model_undershoot (%)
     - 0.01
     - 6.6
     - 5.3
   * - Output impedance at 1 kHz, model against transistors (Ohm)
     - 0.91 / 0.80
     - 0.99 / 0.83
     - 0.85 / 0.98
   * - Output impedance at 100 kHz, model against transistors (Ohm)
     - 11.2 / 11.3
     - 10.8 / 10.1
     - 10.7 / 11.5
   * - model_pm_outer, largest difference (deg)
     - 0.5
     - 0.3
     - 2.8
   * - model_pm_shunt, largest difference (deg)
     - 4.7
     - 3.7
     - 9.0
   * - model_mirror, mirror gain at 10 mA
     - 3.93
     - 3.97
     - 3.97

The fault mirror_unit_missing (one M8 unit fewer) gives a fitted mirror gain of 3.44 to 3.47,
outside the row's 3.7 to 4.3. Over the map's 4131 points every point has an operating point and
a unity crossing. The worst outer-loop margin is 71.8 deg (ff, 105 C, 0.1 mA, 1 uF) and the
worst shunt-loop margin 14.5 deg (ff, 105 C, 0.1 mA, 500 pF), where the transistors also miss
pm_shunt_between (16.2 deg at 300 pF). The map's row map_pm_shunt is therefore failed, and the
shunt margin stays under 45 deg at light load in every corner of the map (20.1 deg to 34.0 deg
worst at the other eight).
