Hand model
==========

The hand model sizes the two Dickson pumps of a slice and chooses the operating
point of each kit. It follows the first-order ramp of "A 0.36-V 5-MS/s
Time-Mode Flash ADC With Dickson-Charge-Pump-Based Comparators in 28-nm CMOS"
(sections II and III), adds a step model of the staircase that the clock edges
make, and takes its device figures from benches run on the kits' own models.
``coincidencetiler model --kit sky130`` (or ``sg13g2``) prints the operating
point of a kit with every budget, its limit and its margin, and exits with 1
while any budget is unmet. ``--param NAME=VALUE`` evaluates another point
(``--param stages=7``, ``--param hold=1.5e-12``, ``--param body=source``).

First-order ramp
----------------

Each pump is the generator of equation 1 of the paper,

.. math::

   V(t) = V_S + (V_0 - V_S)\,e^{-t/\tau},

and the latch trips when V(t) reaches VDD (equation 2),

.. math::

   t = -\tau \ln\frac{V_{DD} - V_S}{V_0 - V_S}.

With diodes of drop V_on, the asymptote is V_S = VIN + N V_delta - (N + 1)
V_on, where V_delta = VDD C / (C + C_s) is the shift of a pump node at a clock
edge and C_s the node's capacitance to ac ground. The output resistance is
R_S = N / (f (C + C_s)) and tau = R_S Cout, as in the paper. A MOS diode has no
single drop: it falls as the current dies, so the ramp has no fixed asymptote.
``Pump.first_order`` takes V_on at the current that the diodes carry as the
ramp crosses VDD (twice the mean current into Cout, since each diode conducts
for about half of each period), with the body effect at the middle of the chain,
and solves for V_S and that current together.

The pump starts either from VSS or from the held voltage. From VSS the ramp
starts at V_0 = 0 and only V_S moves with the input. From the held voltage
every node and the ramp start at VIN, so V_0 and V_S both move with it.

Error scenarios
---------------

The three scenarios of section III.A are the time errors t_sig - t_ref of a
slice whose two pumps differ in one term only:

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Scenario
     - Time error
     - Function
   * - time constant, tau_ref = tau_sig + d_tau
     - d_tau ln(1 - VDD / V_S)
     - ``errors.tau_mismatch``
   * - asymptote, V_S,sig = V_S,ref + d_V_S
     - tau ln((1 - VDD / V_S,ref) (V_S,ref + d_V_S) / (V_S,ref + d_V_S - VDD))
     - ``errors.asymptote_mismatch``
   * - start (clock skew), V_0,sig = V_0,ref + d_V_0
     - tau ln(1 - d_V_0 / (V_S - V_0,ref))
     - ``errors.start_mismatch``

The first two assume a start from 0 V, as the paper does. ``errors.crossing``
and ``errors.time_difference`` give the same errors for any start, and the
tests hold each scenario against both a hand calculation and the general form.
A time error is referred to the input through the crossing's gain from VIN,

.. math::

   \frac{\partial t}{\partial V_{IN}} = -\frac{\tau\,(V_{DD} - V_0)}{(V_S - V_{DD})(V_S - V_0)}
   \;-\; \frac{\tau}{V_S - V_0}\,[\text{held start}],

which is -tau / (V_S - VDD) for the start from the held voltage. A spread of
the asymptote then reaches the input scaled by (VDD - VIN) / (V_S - VIN), and
undivided from a start at VSS.

Step model
----------

The first-order ramp hides the staircase. The step model (``model.pump.run``)
moves the nodes on a phase by C / (C + C_s) of each clock edge, then lets every
diode carry the current that its measured drop gives, integrated in steps that
are short after the edge and longer towards its end. Both phases are low at the
start and the first edge raises the phase of node 1. The diode is a table of
drop against current per square and source voltage (the body sits on VSS), so
the drop grows along the chain with the body effect and falls as the current
dies, and the staircase and its slope inside a step follow from the device. An
input held on a capacitor droops by the charge that the pump draws. Between
Cout and the latch an optional resistor and capacitor filter the steps.

C_s holds the node's capacitance to VSS and the gate capacitance of the
diodes between the node and its two neighbours. While a diode conducts, that
gate capacitance moves its charge forward as the channel does, so only its
blocking value counts. The neighbours move the other way at every edge, which
doubles each coupling. C_s is therefore the capacitance to VSS with both diodes
conducting plus twice the blocking coupling to the two neighbours, both from the
node_cap bench. A clock driver that raises its nodes loses the charge of their
capacitance to VSS, while what the coupling carries stays in the pump, so the
clock energy counts the first part of C_s only, with the charge that each node
passes on while its phase is high.

Device data
-----------

The model reads coincidencetiler/model/data/KIT.toml, which
``.venv/bin/python benches/model_data.py KIT`` writes from four benches run through
``signoff sim`` on the schematic of the stage cell ct_pump_pair_stage (and of
ct_pump_pair for the drop table of the default size). Each section of the file
names the command behind it.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - What it measures
     - Used for
   * - diode_spread
     - drop of each diode at 0.02 to 200 uA, source 0.25 to 2 V above VSS, five
       corners; the signal-less-reference drop at 2 uA over 40 seeds
     - the diode table, the spread of V_on
   * - node_cap
     - the share of a 10 mV phase step that reaches a node between two
       conducting (or blocking) diodes, with the far ends held and moved with it
     - C_s
   * - cap_spread
     - the divider of the signal and reference pump capacitors over 40 seeds
     - the spread of C
   * - pump_ramp
     - two six-stage pumps of the stage cell and the output cell
       ct_pump_pair_output, ideal 200 MHz clocks, from an ideal input, over VIN
       at tt, ss_cold and ff_cold; 40 seeds at both ends of the range
     - the check of the model, the pump offset, the stress beside the model's


The measured figures that the model uses, from the device data of both kits:

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - SKY130 (2 um by 1 um, 96 fF)
     - SG13G2 (4 um by 2 um, 48 fF)
   * - diode drop at 2 uA, source 0.25 V, 1 V and 2 V above VSS, tt
     - 0.712 V, 0.842 V, 0.976 V
     - 0.303 V, 0.375 V, 0.450 V
   * - sigma of the signal-less-reference drop at 2 uA, 40 seeds
     - 3.78 mV (11.1 mV at 1 um by 0.5 um)
     - 1.82 mV (7.36 mV at 1 um by 0.5 um)
   * - sigma of the capacitor pair's ratio, 40 seeds
     - 0.092 %
     - 0.11 %
   * - node capacitance to VSS, diodes conducting
     - 3.95 fF
     - 12.60 fF
   * - gate coupling to the two neighbours, diodes blocking
     - 1.18 fF
     - 4.58 fF
   * - C_s, to VSS and twice the blocking coupling
     - 6.30 fF
     - 21.76 fF

Other diode sizes are scaled from the measured stage: C_s with the gate area and
the spread of the drop with one over its square root. A diode in an isolated
p-well (SKY130 only, ``--param body=source``) takes every drop at the table's
lowest source voltage, which is the nearest measured point to no body effect.
No isolated p-well device was simulated.

Check against ngspice
---------------------

pump_ramp chains six ct_pump_pair_stage cells and one ct_pump_pair_output cell
on each side, with ideal 200 MHz phases (20 ps edges), an ideal input and no
filter, and runs 200 ns from the start. ``benches/ramp_fit.py`` fits the
first-order ramp to ngspice's output over the 80 ns after the first edge, and
the hand model fits the same ramp to its step model over the same window. The
table gives the run at tt on the drawn cells, from the last lines of
``coincidencetiler model --kit KIT``.

.. list-table:: tt, step model against ngspice
   :header-rows: 1
   :widths: 14 18 17 17 17 17

   * - Kit
     - VIN
     - V_S, steps / ngspice
     - tau (ns)
     - crossing (ns)
     - clock energy (pJ)
   * - SKY130
     - 0.3 V
     - 2.883 / 2.962
     - 39.9 / 39.4
     - 33.3 / 32.6
     - 9.01 / 7.93
   * - SKY130
     - 0.7 V
     - 3.072 / 3.200
     - 38.6 / 39.0
     - 22.8 / 19.5
     - 5.42 / 4.85
   * - SKY130
     - 1.1 V
     - 3.286 / 3.435
     - 37.5 / 38.3
     - 12.8 / 12.6
     - 3.54 / 3.16
   * - SG13G2
     - 0.1 V
     - 1.889 / 1.854
     - 38.6 / 39.4
     - 37.6 / 37.5
     - 2.98 / 1.62
   * - SG13G2
     - 0.3 V
     - 2.024 / 2.033
     - 38.4 / 39.9
     - 27.6 / 27.5
     - 2.24 / 1.38
   * - SG13G2
     - 0.6 V
     - 2.230 / 2.257
     - 38.0 / 38.9
     - 14.0 / 13.0
     - 1.17 / 0.67

On both kits the step model's V_S, tau and R_S (tau over Cout) lie within 4 %
of the ngspice fits at every input, at tt and at ss_cold, and its crossings fall
on the same clock step or the next one (SKY130 at 0.7 V, where ngspice crosses
just before a step and the model just after it). At ss_cold and the lowest level
both cross at 42.5 ns to 43.0 ns on SKY130 and at 62.6 ns on SG13G2. The plots
show the ramps at tt (``python doc/plot_ramps.py KIT FOLDER VIN...``, from the
ramp files of the same pump_ramp runs).

.. image:: hand_model_ramp_sky130.png

.. image:: hand_model_ramp_sg13g2.png

Two comparisons miss, and each stands as a miss in the pending list:

- The first-order formulas differ from the ngspice fits by more than 10 %. On
  SKY130 V_S is 10 % to 15 % and tau 47 % to 51 % high, and on SG13G2 V_S is
  12 % to 18 % high at the lowest three inputs and tau 10 % to 11 % high at
  three of the six. One drop cannot describe a diode whose drop falls with its
  current, so the ramp bends towards an asymptote that keeps rising, and the
  fit over 80 ns reads a lower V_S and a shorter tau than the formulas. The
  figures of the operating point therefore come from the step model.
- The step model's clock energy is 1.1 to 1.2 times the charge that ngspice's
  phases give at VDD on SKY130, but 1.4 to 1.8 times on SG13G2 at tt and up to
  2.2 times at ss_cold. The node_cap bench measures the capacitance to VSS with
  a 10 mV step, and on the large SG13G2 diodes that small-signal figure
  overstates what the full clock swing loses. The SG13G2 energy of the
  operating point reads high by the same factor.

The pump offset of the model refers the 40-seed spread of one diode pair (and of
the capacitor pair, through V_delta and tau) to the input with the three error
scenarios and the crossing's gain, on the first-order ramp fitted to the step
model. It is compared with 40 seeds of two whole pumps in ngspice. At the drawn
cells the model gives 5.94 mV and 3.29 mV on SKY130 at 0.3 V and 1.1 V, against
4.94 mV and 2.77 mV in ngspice, and 3.17 mV and 1.93 mV on SG13G2 at 0.1 V and
0.6 V, against 2.67 mV and 1.81 mV. The model reads 7 % to 20 % high. The
ngspice figure is the ramps' difference when the signal ramp first crosses VDD,
divided by the ramp's gain from its input just before the crossing (0.80 and
0.92 on SKY130, 0.96 and 0.94 on SG13G2, from two runs 5 mV apart).

Without a filter the ramp moves with each clock edge through the output diode's
gate, and the steepest rise in the crossing step reaches 2.4 to 3.1 mV/ps on
SKY130 and 5.5 to 10 mV/ps on SG13G2 in ngspice. The least time gain is then
0.26 ps/mV and 0.09 ps/mV, the case of the design review's finding R21. The step
model leaves that gate coupling out, so it reads the unfiltered gain 7 to 12
times higher on SKY130 and 22 to 55 times on SG13G2 (a third miss of the pending
list), and both kits' operating points put a 50 kohm resistor and a
40 fF capacitor between Cout and the latch input, whose time constant of 1.3 ns
to 1.4 ns sets the slope inside a step. With that filter the chosen SG13G2 point
gives 15.9 ps/mV at its least in ngspice (below), where the step model gives
12.8 ps/mV. No SKY130 filter has been simulated.

One transient of pump_ramp at tt (two six-stage pumps, 200 ns, 50 ps step)
took 1.2 s to 1.6 s of ngspice analysis time on SKY130 and 2.2 s to 3.4 s on
SG13G2, and one of pump_point (seven stages and the filter) 3.1 s to 4.3 s, from
the ``Total analysis time`` of each run log as the device data record it, with
other runs on the same two cores.

Budgets
-------

The operating point closes, at once and each with its margin:

- the decision time at the lowest level at ss_cold with low passives, with the
  hold capacitor and the filter, against 80 ns less 5 ns of latch, flip-flop and
  arbiter delay and a 10 ns margin (65 ns), and printed beside the
  specification's 100 ns;
- the pump offset, and the offset of the slice as the root sum of the pumps,
  the latches' target at the ramp (referred one for one, since the held start
  moves the ramp with its input) and 2 ps of skew and arbiter mismatch at the
  least time gain;
- the least time gain inside a clock step over the range and every corner,
  against the floor that 2 ps sets over what the offset target leaves for
  timing;
- the energy per conversion at 200 MHz at tt and ff_cold over the range: the
  clock drivers from the step model, the plates of the pump capacitors on the
  clock side (12 % of C, charged once a period), 2 uA of latch current a side
  for the 80 ns, the charge from VIN and VREF, and the logic;
- the stress at ff_cold and ff_hot against the larger of the kit's rating
  (1.95 V on SKY130, 1.65 V on SG13G2) and the corner's VDD: the reverse
  voltage across a stage, which the diode sees from gate to source, and the
  highest pump node, which a switch gate held at VSS sees from gate to drain;
- the droop of each hold capacitor up to the crossing, common to both sides and
  held under a quarter of the range by the model's own choice;
- the slice area of the drawn pump cells and the hold and filter capacitors,
  with the latches, flip-flops, arbiter and sampler not yet counted;
- the chance that both fixed-seed 32-level arrays meet 1 LSB of DNL and INL at
  the slice's offset sigma (``model.linearity``, endpoint fit, 100,000 draws,
  seed 1), against 0.99 on SKY130 and 0.98 on SG13G2.

The latch, flip-flop and arbiter figures (5 ns, 2 ps, the latch targets and
2 uA) are targets for those blocks, which are not drawn yet.

Operating point
---------------

Neither kit has a point that closes every budget. The tables give the best point
found, from ``coincidencetiler model --kit sky130`` and ``--kit sg13g2``. Both
start the pumps from the held voltage with a switch across each stage, both
phases low until the first edge, and the filter above.

.. list-table:: Chosen points
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - SKY130
     - SG13G2
   * - stage
     - NMOS diode in an isolated p-well, body on its source
     - plain NMOS diode, body on VSS
   * - N, C, Cout
     - 6, 48 fF, 96 fF
     - 7, 48 fF, 64 fF
   * - diode, switch
     - 2 um by 1 um, 1 um by 0.5 um
     - 4 um by 2 um, 1 um by 0.5 um
   * - hold capacitor, filter
     - 1 pF a side, 50 kohm into 40 fF
     - 1 pF a side, 50 kohm into 40 fF
   * - input range, LSB
     - 0.3 V to 1.1 V, 25.8 mV
     - 0.1 V to 0.6 V, 16.1 mV
   * - latch target at the ramp
     - 2.0 mV
     - 1.0 mV

.. list-table:: Budgets of the chosen points (step model; limit in brackets)
   :header-rows: 1
   :widths: 40 30 30

   * - Budget
     - SKY130
     - SG13G2
   * - decision time, lowest level, ss_cold
     - 49.4 ns (65 ns), met
     - 61.8 ns (65 ns), met; 65.4 ns in ngspice, 0.4 ns over
   * - pump offset sigma, worst level
     - 5.05 mV (4.5 mV), 0.55 mV over
     - 3.05 mV (3.0 mV), 0.05 mV over
   * - offset sigma of the slice
     - 5.43 mV (4.5 mV), 0.93 mV over, under the specification's 6 mV
     - 3.22 mV (3.0 mV), 0.22 mV over
   * - least time gain inside a clock step
     - 8.0 ps/mV, no floor left
     - 12.8 ps/mV, no floor left
   * - energy per conversion, ff_cold, lowest level
     - 11.4 pJ (8 pJ), 3.4 pJ over, under the specification's 15 pJ
     - 6.8 pJ (5 pJ), 1.8 pJ over (the model reads SG13G2 energy high)
   * - reverse voltage across a diode, ff_cold
     - 2.85 V (1.98 V), 0.87 V over
     - 1.59 V (1.65 V), met
   * - switch gate to drain with its gate on VSS, ff_cold
     - 3.51 V (1.98 V), 1.53 V over
     - 2.07 V (1.65 V), 0.42 V over
   * - hold droop, tt
     - 84 mV (200 mV), met
     - 128 mV (125 mV), 3 mV over
   * - slice area, pumps and capacitors
     - 1975 um2 (2200 um2), met
     - 3277 um2 (2200 um2), 1077 um2 over
   * - chance that both arrays meet DNL and INL
     - 0.944 (0.99)
     - 0.972 (0.98)

On SKY130 the plain diode with its body on VSS cannot meet the offset target
at any size tried: its drop grows by 0.13 V to 0.17 V for every volt of source
voltage, which pulls V_S down and the referral factor (VDD - VIN) / (V_S - VIN)
up. The isolated p-well removes that and brings the pumps near their share. The
energy and the stress then stay over, and diodes of 3 um by 1.5 um that bring
the slice under its target (attempts 5 and 10) take 17 pJ to 20 pJ. Every diode
blocks nearly two clock steps less its drop, 2.4 V to 3.0 V at the fast corners,
and a switch whose gate sits at VSS sees the highest node, so the stage needs
either clocks of reduced swing or switch gates that follow their stage. On
SG13G2 seven stages bring the decision time to within 0.4 ns of its budget, the
diode blocks within 1.65 V, and with a 1 mV latch the slice comes within 0.22 mV
of its target. The switch gate,
the droop, the area and the energy stay over, and the SG13G2 energy of the model
reads high (see the check above). Both kits'
switches need a gate that follows the lower node of their stage while the pump
runs and rises above the held voltage while it resets. That is the stage of the
slice primitives. The time-gain floor is not met on either kit only because the
offset target leaves nothing for the timing share. The SKY130 isolated p-well and
the filter are not drawn, and neither the isolated p-well nor the SKY130 filter
has been simulated.

The chosen SG13G2 point was run in ngspice as well. pump_point chains seven
stage cells and the output cell ct_pump_pair_output_small (64 fF) on each side,
with an rhigh resistor of about 50 kohm (0.5 um by 17 um) and a 40 fF cap_cmim
at each latch input, ideal clocks and an ideal input, and its figures are read
at the latch input. The device data hold it under the ``point_`` sections, and the
table prints it in the rows marked ngspice.

.. list-table:: Chosen SG13G2 point, step model (--param hold=1, a hold that does not droop) against ngspice
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - step model
     - ngspice (pump_point)
   * - crossing at tt, VIN 0.1 V to 0.6 V
     - 40.0 ns to 17.3 ns
     - 41.0 ns to 16.9 ns
   * - crossing at ss_cold, VIN 0.1 V
     - 61.6 ns
     - 65.4 ns
   * - pump offset sigma at 0.1 V and 0.6 V, tt
     - 3.05 mV at the worst level
     - 2.75 mV and 2.47 mV (40 seeds)
   * - least time gain inside a clock step, least over the corners run
     - 12.8 ps/mV (five corners)
     - 15.9 ps/mV (tt, ss_cold and ff_cold)
   * - clock energy of both pumps to the crossing, ff_cold, 0.1 V
     - 4.93 pJ
     - 3.39 pJ

At ss_cold and the lowest level the model is 6 % early, and ngspice misses the
65 ns budget by 0.4 ns, before the hold capacitor's droop and the latch's own
delay are added. That row of the table fails on ngspice's figure.

Attempts
--------

Each attempt is one run of ``coincidencetiler model`` with the options given,
from the same device data. The figures are the step model's, at the worst level
and corner of each budget.

.. list-table:: SKY130
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Attempt
     - decision (ns)
     - pumps (mV)
     - slice (mV)
     - energy (pJ)
     - diode (V)
     - area (um2)
     - chance
   * - 1, drawn cells: body on VSS, C 96 fF, Cout 192 fF
     - 51.5
     - 5.94
     - 6.27
     - 21.7
     - 2.94
     - 2559
     - 0.771
   * - 2, as 1 with the body on the source
     - 39.6
     - 4.75
     - 5.16
     - 19.1
     - 2.98
     - 2559
     - 0.971
   * - 3, as 1 with 48 fF and 96 fF
     - 65.3
     - 6.32
     - 6.63
     - 13.3
     - 2.79
     - 1975
     - 0.655
   * - 4, chosen: as 2 with 48 fF and 96 fF
     - 49.4
     - 5.05
     - 5.43
     - 11.4
     - 2.85
     - 1975
     - 0.944
   * - 5, as 2 with diodes of 3 um by 1.5 um
     - 53.4
     - 3.78
     - 4.28
     - 20.1
     - 2.74
     - 2677
     - 0.999
   * - 6, as 2 with two diodes in series a stage
     - the pump never crosses 1.8 V in 160 ns at vin 0.3 V
     -
     -
     -
     -
     -
     -
   * - 7, as 4 with 32 fF and 64 fF
     - 65.3
     - 5.56
     - 5.91
     - 9.4
     - 2.71
     - 1758
     - 0.863
   * - 8, as 1 started from VSS
     - 64.1
     - 10.12
     - 11.44
     - 27.2
     - 2.91
     - 2559
     - 0.001
   * - 9, as 4 with diodes of 3 um by 1.5 um
     - 96.2
     - 4.55
     - 4.97
     - 13.5
     - 2.44
     - 2063
     - 0.983
   * - 10, as 9 with 72 fF and 144 fF
     - 63.3
     - 3.98
     - 4.46
     - 17.3
     - 2.64
     - 2379
     - 0.997

.. list-table:: SG13G2
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Attempt
     - decision (ns)
     - pumps (mV)
     - slice (mV)
     - energy (pJ)
     - droop (mV)
     - area (um2)
     - chance
   * - 1, drawn cells: N 6, Cout 96 fF, hold 750 fF, latch 1.5 mV
     - 79.7
     - 3.17
     - 3.51
     - 6.5
     - 208
     - 2788
     - 0.920
   * - 2, as 1 with Cout 64 fF
     - 68.5
     - 3.08
     - 3.43
     - 5.5
     - 162
     - 2713
     - 0.937
   * - 3, as 2 with hold 1 pF
     - 68.3
     - 3.08
     - 3.43
     - 5.5
     - 128
     - 3045
     - 0.937
   * - 4, as 3 with N 7
     - 61.8
     - 3.05
     - 3.40
     - 6.8
     - 128
     - 3277
     - 0.942
   * - 5, as 2 with 32 fF, and diodes of 3 um by 1.5 um
     - 67.9
     - 3.77
     - 4.06
     - 4.7
     - 146
     - 2344
     - 0.701
   * - 6, as 4 with diodes of 5 um by 2.5 um
     - 142.6
     - 3.15
     - 3.49
     - 8.0
     - 181
     - 3405
     - 0.925
   * - 7, as 1 started from VSS
     - 89.9
     - 5.09
     - 5.53
     - 7.5
     - 396
     - 2788
     - 0.070
   * - 8, chosen: as 4 with a 1 mV latch
     - 61.8
     - 3.05
     - 3.22
     - 6.8
     - 128
     - 3277
     - 0.972

The start from VSS (attempts 8 and 7) raises the pump offset by 60 % to 70 % on
both kits, as the probe runs of the design review's finding R20 showed, and its
droop is two to four times that of the held start, because the pump fills every
node from the hold capacitor. Larger diodes lower the spread but load every node, so the step per
stage and V_S fall and the crossing slows (SG13G2 attempt 6, SKY130 attempt 9).
Two diodes in series a stage would halve the reverse voltage that each blocks,
but with twice the drop the SKY130 pump no longer reaches VDD at the lowest
level.
