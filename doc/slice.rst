Comparator slice
================

A slice is one level of the flash quantiser. It samples VIN and its own
threshold VREF on a matched pair of hold capacitors, turns each held voltage
into a ramp with an N-stage Dickson pump clocked by CLK_VTC, and asserts D or
DB according to which ramp crosses VDD first. The circuit follows "A 0.36-V
5-MS/s Time-Mode Flash ADC With Dickson-Charge-Pump-Based Comparators in 28-nm
CMOS" (sections II and III).

The slice is not composed yet. This page gives the rules that its benches and
the clock inputs of the array keep to, and the pump chain that is drawn on
SG13G2: the sampler, the pump stages and the output with its filter.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VIN
     - input
     - Input voltage, tracked while CLK_SMP is low and held from its rising
       edge (from the second conversion after power-up)
   * - VREF
     - input
     - Threshold of the slice, tracked and held in the same way as VIN (from
       the second conversion after power-up)
   * - CLK_VTC
     - input
     - Pump clock
   * - CLK_SMP
     - input
     - Sample clock. The rising edge samples VIN and VREF and starts a
       conversion, and the slice is held reset while CLK_SMP is low.
   * - D
     - output
     - Asserted when VIN is above VREF, valid until CLK_SMP falls
   * - DB
     - output
     - Asserted when VIN is below VREF, valid until CLK_SMP falls
   * - VDD
     - supply
     - 1.8 V on SKY130, 1.2 V on SG13G2
   * - VSS
     - supply
     - Ground

D and DB are both low while CLK_SMP is low, so the decision time can be seen on
every conversion whatever its result.

Clock timing
------------

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Rule
     - Value
     - Applies to
   * - CLK_VTC frequency
     - 200 MHz
     - the slice and the array
   * - CLK_SMP rising edge
     - while CLK_VTC is low
     - the slice and the array
   * - CLK_SMP rising edge to the next rising edge of CLK_VTC, minimum
     - t_setup: 1.12 ns on SKY130, 1.0 ns on SG13G2
     - the slice and the array
   * - CLK_SMP low time, minimum
     - 20 ns
     - the slice and the array
   * - CLK_SMP high time in a 100 ns period (10 MS/s)
     - 80 ns
     - the conversion and energy benches
   * - CLK_SMP high time
     - 200 ns
     - the decision-time measurement

CLK_SMP rises while CLK_VTC is low so that no pump gate passes a shortened
first pulse. The minimum low time exists because a pump chain that is not fully
reset carries charge into the next conversion and can reverse a decision close
to the threshold.

The setup time t_setup must exceed the clock-to-output delay of the slowest
enable flip-flop plus the clock skew of the array. It exists because an enable
that was cleared in the previous conversion is set again late, which shortens
the first pulse of its own pump only and makes the threshold depend on the
previous result. Together with the rule on the CLK_VTC low phase, t_setup must
stay below one half period of CLK_VTC (2.5 ns), or no valid edge position is
left.

t_setup is set from the extracted ct_enable_pair and ct_clock_gate_pair. The
slowest clock-to-output of the enable is 617 ps on SKY130 (ss_cold) and 492 ps
on SG13G2 (ss_hot), each with 45 fF on EN, from ``signoff sim`` of the bench
enable on the extracted cell at the five corners. To it are added 100 ps for
the clock skew of the array, an allowance taken here and to be held by the
array's H-tree, and 400 ps that the three-input NAND and its driver need to pass
a whole first pulse: the bench clock_gate, with EN rising at the slowest
clock-to-output after CLK_SMP, gave a first PHI2 pulse that never reached VDD/2
at any corner with only the skew allowance, and a whole one at every corner on
both kits with EN 400 ps ahead of CLK_VTC. The first pulse is then 600 ps to
722 ps wide on SKY130 and 508 ps to 530 ps on SG13G2. This leaves 1.38 ns on
SKY130 and 1.50 ns on SG13G2 inside the half period, and the sign-off row
clock_gate_first_pulse holds the first pulse whole at t_setup on the extracted
cell at every corner.

The 80 ns high time leaves the 20 ns minimum low time at 10 MS/s. The 200 ns
high time lets a late decision be measured and a missing one be seen.

The first conversion after power-up is not valid and is to be discarded. BOOST
and RESET are charged only while CLK_SMP is high, so with CLK_SMP low while the
supply rises the hold capacitors do not track the input before the first rising
edge.

Pump chain
----------

Each side of the slice converts its held voltage into a ramp with a chain of
cells, all drawn by the row builder with the reference side as the mirror image
of the signal side. The sampler pair holds VIN and VREF, N stage pairs pump, and
the output pair smooths the staircase into the latch input. Both phases come
from the clock gate pair. The pumps start from the held voltage: while CLK_SMP
is low every node of a chain is joined to its hold node, so each ramp starts at
its own input and moves one for one with it.

Every node of a chain is reset to its hold node through its own two switches in
series, so the chain resets as a star and not through the stages in series. The
upper switch (SMU) has its gate on BOOST, which sits at VDD while the pump runs,
so that a node never stands more than about a clock step above the gate. The
lower switch (SML) has its gate on RESET, which is at VSS while the pump runs.
While CLK_SMP is low both lines are raised above VDD by the held input, so that
both switches pass the whole input range at every corner. The sampler pair
holds the circuit that makes the two lines.

The drawn point on SG13G2 has seven stages. Its sizes are the cells' defaults
for the kit (``coincidencetiler build --kit sg13g2 --cell CELL``).

.. list-table:: Cells of the chain on SG13G2 (signal half; the reference half is its mirror image)
   :header-rows: 1
   :widths: 18 14 28 40

   * - Cell
     - Device
     - Size
     - Connection
   * - ct_stage_pair
     - SMD
     - 4 um by 2 um
     - diode from node k-1 (S_IN) to node k (S_OUT), body on VSS
   * -
     - SMC
     - 96 fF
     - pump capacitor, top plate on node k, bottom plate on the phase (S_PHI)
   * -
     - SMU, SML
     - 1 um by 0.13 um each
     - node k to S_M to S_HOLD, gates on S_BOOST and S_RESET
   * - ct_output_pair
     - SMD, SMCO
     - 4 um by 2 um, 64 fF
     - output diode from node N to S_RAMP, and Cout from S_RAMP to VSS
   * -
     - SMFN, SMFP
     - 0.3 um by 1 um each
     - filter, a transmission gate held on (gates on VDD and VSS) from S_RAMP to S_LATCH
   * -
     - SMCF
     - 40 fF
     - filter capacitor from S_LATCH to VSS
   * -
     - SMU, SML, SMLR
     - 1 um by 0.13 um each
     - reset of S_RAMP (two in series) and of S_LATCH to S_HOLD
   * - ct_sampler_pair
     - SMSN, SMSP
     - 8 um by 0.13 um each
     - sampling switch from S_VIN to S_HOLD, gates on S_RESET and CLK_SMP
   * -
     - SMCH
     - 1 pF
     - hold capacitor from S_HOLD to VSS
   * -
     - SMFN to SMLP
     - 0.5 um and 1 um by 0.13 um, the middle pair 0.5 um long
     - FAST = not CLK_SMP, then SLOW and LATE through a slow inverter and a fast one
   * -
     - SMGP, SMGTN, SMGTP
     - 1 um, 4 um and 4 um by 0.13 um
     - S_FOLLOW at VDD while CLK_SMP is high, at S_VIN through a transmission gate while it is low
   * -
     - SMBP
     - 1 um by 0.13 um
     - PMOS from VDD to S_BOOST, gate on LATE
   * -
     - SMCB
     - 400 fF
     - boost capacitor from S_BOOST to S_X
   * -
     - SMBN, SMBTN, SMBTP
     - 0.5 um, 4 um and 4 um by 0.13 um
     - S_X to VSS while LATE is low, to S_VIN through a transmission gate while it is high
   * -
     - SMBS
     - 1 um by 0.13 um
     - PMOS from S_BOOST to S_RESET, gate on S_FOLLOW
   * -
     - SMBL1, SMBL2
     - 0.5 um by 0.13 um each
     - S_RESET to VSS while CLK_SMP is high, a stack whose upper gate is on VDD

While CLK_SMP is high, SMBP holds BOOST at VDD, SMBN holds S_X at VSS, S_FOLLOW is at
VDD, and the stack SMBL1 and SMBL2 holds RESET at VSS. When CLK_SMP falls, FAST
rises at once: S_FOLLOW drops to the input and SMBS joins RESET to BOOST while
SMBP, gated by the slower LATE, still holds both at VDD. LATE then rises, SMBP
turns off, and S_X follows the input through SMBTN and SMBTP, which lifts both
lines by about a third of the input. The gate of each switch therefore stands
about VDD above the held node it resets to. SMBS has its gate on S_FOLLOW rather
than on VSS, so that it sees no more than about VDD either. The lines fall back
to VDD and VSS as CLK_SMP rises.

The filter is a transmission gate so that it conducts over the whole ramp: the
NMOS carries the low part and the PMOS the part near VDD, where the ramp crosses.
Both devices are 1 um long, to keep their mismatch small.

Chain benches
-------------

One deck, benches/chain.sp, chains the extracted netlists of the sampler pair,
seven stage pairs, the output pair and the clock gate pair, and sign-off runs it
as three benches with their own post script (benches/chain_figures.py). The
inputs, CLK_SMP and CLK_VTC are ideal sources, and CLK_SMP rises t_setup before
CLK_VTC. Each enable rises 0.5 ns after CLK_SMP, the enable's clock-to-output,
and falls 10 ns after its latch input first crosses VDD. The 10 ns stood for the
latch and flip-flop delays at the fast corners of the earlier latch (9.5 ns and
0.1 ns at ff_cold), and the rows of these three benches judge the pumps alone.
A second deck, benches/chain_latch.sp, puts the extracted latch and enable pairs
in their place (Chain with the latch pair, below). The run holds CLK_SMP high for 5 ns with both enables low, low for
20 ns and one CLK_VTC period less t_setup (24 ns on SG13G2) while both sides
track, high for the 80 ns of a conversion, and low again for the 20 ns of the
reset that follows. In the last sign-off run 131 of the 240 chain_ramp runs
reached their operating point only through ngspice's transient fallback after
source stepping failed; the tracking time resets every node to the input before
any figure is taken.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Bench
     - Figures
   * - chain_ramp
     - The crossing time of the signal latch input (t_cross_ns) from CLK_SMP
       rising. The reference side converts 1 mV more, which gives the time
       gain at the crossing (local_gain_ps_mv) and the least time gain inside
       its clock step (least_gain_ps_mv), the input gain of the latch input
       over its steepest rise in that half period of CLK_VTC. The energy from
       VDD, VIN and VREF up to the crossing (energy_pj), the charge that the
       two phases of the signal side give while rising (phase_lift_pc), and
       with ``refer = 1`` a second run with both sides at the same input whose
       time difference, over the time gain, is the pump offset (offset_mv).
   * - chain_reset
     - The largest difference between any node of both chains (hold nodes,
       pump nodes, the switches' middle nodes, RAMP and the latch input) and
       the new input 20 ns after CLK_SMP falls (reset_worst_mv).
   * - chain_stress
     - The largest gate-source, gate-drain and drain-source voltage of any MOS
       device of the chain, the sampler and the clock gate from CLK_SMP rising
       to the end of the reset, as a share of the larger of 1.65 V and VDD
       (stress_ratio), and the largest gate-bulk voltage beside it
       (stress_gb_v).

Figures
-------

The table gives the chain's figures at every corner from one ``signoff run
signoff/sg13g2.toml``, whose rows chain_crossing, chain_time_gain,
chain_pump_offset, chain_energy, chain_reset and chain_stress run the three
benches at the 32 levels, at both ends of the range, and after an underrange
(0 V) and an overrange (0.7 V) conversion towards either end.

.. include:: chain_figures_sg13g2.rst

.. figure:: chain_ramp_sg13g2.png

   Both latch inputs, the signal RAMP before the filter and the signal hold
   node across one conversion at the lowest level at tt, from the extracted
   chain (the chain_ramp run of that sign-off at tt, vref_pos 0;
   ``doc/plot_chain.py`` draws it from the run's chain.raw). The reference
   side converts 1 mV more.

The crossing at the lowest level at ss_cold, 38.4 ns, and the latch, flip-flop
and arbiter delays measured at ss_cold on the extracted primitives (21.16 ns for
the auto-zeroed latch pair, 0.11 ns and 0.82 ns, Hand model page) add up to
60.5 ns, inside the 80 ns that CLK_SMP is high less the hand model's 10 ns
margin (70 ns), with 9.5 ns to spare; the specification's decision time is
100 ns. The reset leaves at most 0.067 mV on any node after 20 ns (ss_hot, from
an underrange conversion towards the top of the range), against 0.5 mV. The
residue on the nodes is not the whole memory of the previous conversion. With
the drawn cells, a conversion at the lowest level that follows one near the top
of the range decides wrongly 20 mV below VREF at ff_hot, because BOOST and RESET
stand lower after a high input and the first pump pulse comes while RESET is
still falling (the design review's finding R46).

Two figures are missed and listed in signoff/pending. The energy up to the
crossing is 5.6 pJ to 15.1 pJ against the 5 pJ target, before the latches and
logic, and most of it is the clock drivers charging seven 96 fF capacitors a
side. The stress ratio is 1.13 to 1.18 (see Stress below).

The energy was checked once against a hand count of the charge that the
phases give. At tt at the lowest level the signal side's two phases give
3.6 pC while rising up to the crossing (phase_lift_pc), 4.4 pJ at VDD. By
hand, with 12 rising edges in the 27.8 ns (six on each phase, four
capacitors on PHI2 and three on PHI1), each edge charges a capacitor by
C (VDD - dV) plus about 3 fF of bottom plate and wiring at VDD, where the node
step dV is VDD C / (C + C_s) with C_s about 15 fF, 1.04 V: 19 fC an edge, or
0.8 pC. The charge that the pump carries forward adds N Q_out, seven times the
0.14 pC that lifts about 124 fF of Cout, filter and wiring by 1.15 V, 1.0 pC,
and filling node k by its average rise of about 0.15 V times k takes k C dV_k
through k phases, 2.0 pC for the seven nodes. The sum, 3.8 pC, is within 6 %
of the simulated 3.6 pC.

Pump offset
-----------

The pump offset of 40 fixed seeds at tt comes from a second run of each seed
with both inputs equal: the reference crossing less the signal one, over that
seed's own time gain (the difference between its two runs over 1 mV). A first
form of the bench divided by the first run's time difference alone, which
holds the seed's offset as well, and printed 4.17 mV and 5.88 mV. The corrected
bench gives 1.96 mV at the lowest level and 2.18 mV at the highest for the same
seeds, in the chain_pump_offset row of the sign-off run and in the device data
(``benches/model_data.py sg13g2 --only chain``, Hand model page).

Chain with the latch pair
-------------------------

benches/chain_latch.sp is the chain deck with the extracted ct_latch_pair on the
two filter nodes and ct_enable_pair between the two TRIP outputs and the clock
gate pair, so that each enable is set by CLK_SMP and cleared by its own latch.
It starts as a conversion ends, with both TRIP outputs high and both enables
cleared, and the reference input takes its extra 1 mV at 4 ns while both
samplers still hold, so that both runs of ``refer = 1`` start from one operating
point. Besides the figures of chain_ramp it prints the time from CLK_SMP rising
to the signal TRIP (t_trip_ns), the latch delay (latch_delay_ns), the energy
from the latch input's crossing until the later enable falls (runon_pj), the
energy of the whole conversion and its reset (energy_conv_pj), and with
``refer = 1`` the offset taken from the two TRIP outputs (offset_trip_mv,
gain_trip_ps_mv). Sign-off runs it as the bench chain_latch, whose rows are
stretch rows.

One ``signoff run signoff/sg13g2.toml`` ran the three chain benches on this deck
before it was split off. Against the stand-in it gave a crossing at the lowest
level of 43.4 ns at ss_cold (38.4 ns) and 32.0 ns at tt, a least time gain of
9.22 ps/mV (7.11 ps/mV), an energy up to the crossing of 6.26 pJ to 17.94 pJ
(5.6 pJ to 15.1 pJ), a reset residue of 0.067 mV at most and a stress ratio of
1.177 (1.184). The pump offset at the latch inputs rose to 2.92 mV at the
lowest level and 5.03 mV at the highest over the same 40 seeds (1.96 mV and
2.18 mV), since each latch pushes 12 fC to 20 fC onto its own filter node as its
plate moves (Central cells, ct_latch_pair) and the two pushes differ. The
binding row chain_pump_offset therefore stays on the deck without the latch,
and chain_latch_offset holds the figure with it. A run of the bench alone at tt (``signoff sim signoff/sg13g2.toml chain_latch
--corner tt --at vref_pos=0,1 --at refer=1``, 40 seeds) gave the same 2.92 mV
and 5.03 mV at the latch inputs, 7.15 mV and 7.40 mV from TRIP to TRIP, which
takes in the latch pair's own trip difference (6.24 mV in its own bench), and a
run-on of 2.37 pJ and 2.55 pJ against the 1.5 pJ share. Over the five corners of
``signoff run signoff/sg13g2.toml`` the crossing with the latch stays within
54 ns (43.4 ns at ss_cold), and chain_latch_crossing holds it as a binding row;
the run-on reaches 4.29 pJ at ss_cold.

Attempts
--------

The chain was drawn and run in several forms before the one above. The reset
drive was first studied on the schematic with a deck of the kit's devices and
ideal clocks and lines (seven stages, tt to ss_cold, a top input of 0.6 V),
which the project does not keep; later attempts ran on the extracted chain of
benches/chain.sp.

.. list-table:: Reset drive
   :header-rows: 1
   :widths: 60 40

   * - Attempt
     - Figure after 20 ns, top of the range
   * - star reset, upper gate at VDD, lower NMOS at VDD, no boost (schematic)
     - RAMP 265 mV off at ss_cold
   * - lower device a transmission gate of 1 um and 2 um, upper gate at 1.3 VDD
       (schematic)
     - nodes 34 mV off at ss_cold
   * - lower transmission gate of 6 um by 6 um, boost charged from VDD and
       lifted by the hold node (schematic)
     - 0.52 mV at ss_cold, but the crossing at tt slows from 42.4 ns to
       56.6 ns, since the gate's capacitance rides on every node
   * - both gates boosted, lifted by a full VDD step (schematic)
     - within 0.02 mV at every corner, but the boost reaches 2.2 V at ff_cold
   * - boost lifted by the input through 55 fF, SMBS gated by CLK_SMP
       (extracted)
     - 838 mV at ss_cold after an overrange conversion: the boost reaches only
       1.1 V to 1.3 V
   * - as above, 110 fF to 300 fF and SMBS gated by S_FOLLOW (extracted)
     - 159 mV to 0.51 mV at ss_cold
   * - drawn: 400 fF (extracted)
     - 0.007 mV at ss_cold, at most 0.067 mV at any corner

The stage capacitor was chosen on the extracted chain at ss_cold at the
lowest level. With 48 fF, the hand model's point, the chain did not cross VDD
within 80 ns (the layout adds about 10 fF of wiring and junctions to each
node), nor with eight stages. 64 fF crossed at 63.3 ns, 80 fF at 47.4 ns and
96 fF at 38.1 ns. Diodes of 3 um by 1.5 um or 2 um by 1 um cross sooner (47.0
ns and 37.9 ns at 64 fF) but raise the diode's mismatch, which the pump
offset needs small, so the drawn stage keeps 4 um by 2 um at 96 fF.

Stress
------

The stress ratio is over 1 at both fast corners. At the lowest level the hold
node droops by about 140 mV to 300 mV during a conversion, and node 1 swings
a diode drop below it at each falling edge, down to -0.65 V at ff_cold, so
node 2 and node 3 go below VSS as well. The upper switch of stage 1, its gate
at VDD, then sees 1.95 V from gate to source. After an overrange conversion
the ramp keeps rising for the 10 ns that stand for the latch, up to 1.8 V, and
the filter's PMOS, its gate on VSS, sees 1.86 V. The junctions of the nodes
below VSS are forward biased by up to 0.65 V, which the extracted models carry
into every figure above. This is the effect that the design review's finding
R22 describes: the bottom of the range sits where the first nodes refill from
VSS.

The stress figure was compared once with the node voltages of the same run
(``signoff sim signoff/sg13g2.toml chain_stress --corner ff_cold --samples 0
--at vin_conv=0.1 --at vin_next=0.1``). The post script names stage 1's upper
switch at 61.57 ns; its chain.raw gives S_BOOST, the switch's gate, at 1.296 V
and node 1, its source, at -0.658 V at that time, so 1.953 V from gate to
source and 1.953 V / 1.65 V = 1.184, the figure of the row.

.. list-table:: Stress attempts, chain_stress at ff_cold, lowest level, reset towards the top
   :header-rows: 1
   :widths: 60 40

   * - Attempt
     - Stress ratio
   * - drawn chain
     - 1.184 (stage 1's upper switch, gate to source, 1.95 V)
   * - hold capacitor of 2 pF
     - 1.146 (the same device, 1.89 V)
   * - upper switches of stages 1 to 3 gated by RESET, at VSS while the pump
       runs
     - 1.133 (the output cell, drain to source, 1.87 V)
   * - drawn chain with the enables falling 5 ns after the crossing instead of
       10 ns
     - 1.167, and 1.061 at the top of the range

None of these brings the ratio to 1. The figures point at the input range
rather than at a device: a range that starts higher, or a first stage whose
node cannot fall a diode drop below its hold node, and a faster latch. The
stress row stays listed with its figure.
