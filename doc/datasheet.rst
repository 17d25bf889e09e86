Tetrel low-noise regulator
==========================

Tetrel is a low-noise linear regulator in SKY130 that supplies 1.2 V to the PLL and the clock
buffers of an accelerator die. Two loops share one PMOS pass device. A flipped-voltage-follower
shunt loop (Mc, M5 and a replica-referred gate drive) carries the fast load response, and an
outer loop through a folded-cascode error amplifier holds the output at twice the reference,
sensed through a divider at SNS. A start-up sink on the pass gate brings the output up and lets
go near regulation, and pulls the pass gate down on a dip of about 90 mV. The regulator is built from the kit's transistors, resistors and MIM
capacitors, and takes its reference from outside.

Block diagram
-------------

::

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

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - VIN
     - supply
     - Input supply of the pass device and of every block
   * - VOUT
     - output
     - Regulated output, the drain of the pass device
   * - SNS
     - input
     - Divider input of the outer loop, tied to VOUT at the load
   * - VREF
     - input
     - Reference of the error amplifier, from outside
   * - VSS
     - ground
     - Ground of every block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Input voltage (VIN)
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Load current
     - 0
     -
     - 10 mA
   * - Load capacitance on VOUT
     - 10 pF
     -
     - 1 uF
   * - Reference (VREF)
     -
     - 0.6 V
     -

The corners of the sign-off are tt (typical transistors, passives, supply and temperature),
ss_cold (slow transistors, high resistance and capacitance, lowest supply, lowest temperature)
and ff_hot (fast transistors, low resistance and capacitance, highest supply, highest
temperature). Rows that name a temperature or a supply in their conditions set it at each
corner in place of the corner's own.

Electrical characteristics
--------------------------

.. include:: characteristics.rst

Typical curves
--------------

Each curve is drawn from the data files of the signoff run that the electrical characteristics
name.

.. include:: curves.rst

Application notes
-----------------

Load capacitance
~~~~~~~~~~~~~~~~

The load capacitance counts everything on VOUT, the load's own decoupling included, and must
lie within the range of the operating conditions. The testbenches load VOUT with an ideal
capacitor, so the series resistance of a real decoupling capacitor is not part of any row.
Stability is judged at the four capacitances of the specification (pm_outer, pm_shunt) and at
capacitances between them (pm_outer_between, pm_shunt_between), each at three load currents.
The phase-margin figure shows every one of these points, with the worst corner at each.

Connecting SNS
~~~~~~~~~~~~~~

SNS is the input of the 1/2 divider that feeds the error amplifier, and the regulator has no
internal connection from VOUT to SNS. SNS must be tied to VOUT, at the load, so that the drop
along the VOUT wiring lies inside the outer loop and the output is regulated where it is used.
The SNS line carries only the divider current. With SNS open the outer loop has no feedback
and the output is not regulated. Every testbench ties SNS to VOUT at the output node.

Start-up
~~~~~~~~

While VIN rises, the beta multiplier starts on its own, and a bias detector holds the start-up
sink off and pulls VSET down until the bias currents are near their final values. The sink
then pulls the pass gate down while FB lies below VREF by more than the comparator's offset,
and charges E at the same time, but only up to the E that holds the present output, so E
cannot wind up with a large load capacitance. Once the sink lets go, the outer loop settles
the output. The rows startup and startup_loaded give the start-up time without and with a
resistive load, and startup_peak, startup_peak_1u and startup_load_peak the peak output.

With a small load capacitance and no load the comparator and the sink fire many times while E
climbs, and each kick lifts the output for a moment. The start-up figure shows these kicks
below the peak limit, and their envelope sets the start-up peak.

A short of VOUT pulls FB to ground, so the sink turns on, and a clamp then holds E at the value
that keeps the present output, so E does not wind up during the short. Tetrel has no current
limit, and the current into a short is not a row. When the short is released the output comes
back as in a loaded start-up, with the recovery time and peak of the rows short_recovery and
short_recovery_peak.

Behavioural model
~~~~~~~~~~~~~~~~~

model/tetrel.va models the regulator with the ports of tetrel_ldo_open, for a system
simulation of the PLL supply or a stability check at a load capacitance or current between the
points of the sign-off. Its parameters come from block simulations at one corner. The bench
`model` writes them to parameters.json and compares the model with the transistors (rows
model_undershoot, model_pm_outer and model_pm_shunt). The phase-margin figure adds the worst
margins of its stability map as thin lines labelled model (doc/stability_map.csv, written by
`make stability-map`). The model's equations, its parameters and the blocks they come from are
in the reference page Behavioural model.

What is not covered
~~~~~~~~~~~~~~~~~~~

Every row that the run missed stands in the sign-off's pending list with its reason, and the
points at which it misses are listed under Points outside the limits in the electrical
characteristics.

- The shunt loop's phase margin (pm_shunt, pm_shunt_between, pm_shunt_idle) is under its limit
  at some capacitances and load currents, which the phase-margin figure shows: 20 of 90 points
  with load and 13 of 30 with no load, at 10 mA with 10 pF to 100 pF (Rz1 with node A and the
  pass-gate pole), at 30 nF to 1 uF (the ladder's lower steps), at ff_hot with 10 pF to 30 pF and
  0.1 mA or 1 mA (the pass-gate pole), and with no load also at 300 pF to 10 nF. The larger I_B
  that holds the undershoot at 105 C and 1.62 V raised the worst margins and moved more points
  just under 45 deg (Design failures, "Undershoot at 105 C and 1.62 V"). These margins come from
  the leaves joined by the top cell's schematic. The assembled top's wiring lowers the shunt
  margin at 10 pF and 10 mA, where it also fails at ff_hot.
- Load steps over the full range (step_dip, release_peak, step_settle) miss their limits. From
  no load to 10 mA at ss, -40 C the output falls to nearly zero, and at tt to 0.39 V, before the
  start-up sink brings it back (Design failures, "Output collapse at ss_cold on a step from light load").
- The start-up peak with 100 pF and no load (startup_peak) exceeds its limit at ff, -40 C.
  The peak of the last kicks moves with every change to the start-up cell (Design failures,
  "Start-up peak on the extracted leaves").
- The undershoot is judged in CI at the three sign-off corners and, by the own row
  undershoot_hot, at 105 C and 1.62 V at each process corner. The other ends of supply,
  temperature and passives are run outside CI by the corner crossings, where the load step met
  its limit at each (Corner crossings).
- Extraction keeps capacitance only, so no row sees wire resistance. The rows simulate the
  leaves, each extracted alone and joined by the top cell's schematic, and the wiring of the
  assembled top is simulated only in its own configuration's output row.
- The Verilog-A model (Behavioural model) carries no noise, no supply rejection of its own
  blocks beyond their fitted laws, and no start-up circuit, so it stands for the transistors in
  the load step, the output impedance and the loop margins only. Its stability map is a model
  figure, made at nine corners from block simulations at each one.
- The stretch rows noise_stretch and psrr_100k gate nothing. The table gives their status.
