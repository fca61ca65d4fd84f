Design review findings
======================

The plan of coincidencetiler was examined once before design work began, by
reading and hand arithmetic and without simulation. Twelve findings (R1 to R12)
were raised, and the plan was changed for each of them. Two more (R13 and R14)
came from runs on the first signed-off cells, and five (R15 to R19) from a
further reading of the plan as revised for those two. Eight (R20 to R27) came
from probe runs of two pumps outside the project, with ideal 200 MHz clocks and
ideal sources, N = 4 and C = Cout = 12 fF, started from VSS unless the row
states otherwise. These runs do not replace the benches of the project.

Nine more (R28 to R36) came from a third review, held once the hand model had
chosen an operating point for each kit. R28 to R31 came from reading its table
and its page against R26 and the plan, with one probe run at the SKY130 point,
and R32 to R36 from a reading of the plan, the hand model and the steps that
follow it. Another nine (R37 to R45) came from a fourth review, of the latch and
the chain's energy, held once the slice primitives and the SG13G2 pump chain had
measured figures. R37 to R39 came from reading those figures against the
budgets, R40 to R43 from a reading of the plan, with its new latch section,
beside them, and R44 and R45 from two probe runs that are not benches of the
project, of an auto-zeroed detector on SG13G2 and of one pump of the drawn
SG13G2 point. R46 came from a run of the extracted SG13G2 cells composed as a
slice, which is not a bench of the project, and R47 from a run of the kit's
older SKY130 KLayout deck, sky130A.lydrc, with its front-end rules on, which
sign-off's DRC does not run. The table below gives each finding with the test
or run that covers it, or the step that will.

The project holds the central cells ct_pump_pair, ct_mim_pair and ct_pfet_pair, the slice primitives ct_latch_pair,
ct_enable_pair, ct_clock_gate_pair and ct_arbiter, and the pump chain's ct_stage_pair, ct_output_pair and
ct_sampler_pair, all drawn from the same cell code on SKY130 and SG13G2, each with variants at the ends of its
ranges. ``signoff run signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml`` run DRC, LVS and extraction on
every cell and variant, and the pending list holds no DRC, LVS or extraction row for any of them. Two tool rows
name rules that sign-off's DRC does not check, MIM.i with the Vmim cuts on SG13G2 and npc on SKY130, and the
project's own checks stand in for them. Both configurations also run the benches latch, enable, clock_gate and
arbiter on the extracted primitives. The hand model and its benches choose an operating point per kit. The chain
benches chain_ramp, chain_reset and chain_stress run on the extracted chain of the SG13G2 point, and no chain bench
runs on SKY130. No slice, half-symmetry or row check exists yet, and of the fault patches only mim_via_closer and
npc_enclosure_less are written, so most findings are not covered yet. The latch pair and the SG13G2 chain are to be
designed again for R37 to R45.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Nets that must cross the slice axis (the arbiter cross-coupling, the
       straps of an MIM quad) map onto themselves when mirrored. A
       shape-by-shape comparison then rejects a correct slice, and the
       moved-wire fault has no passing design to break.
     - high
     - Each cell's placement record declares a crossover zone on the axis.
       Outside the zone the half-symmetry check compares mirrored shapes
       exactly. Inside it the check compares each net pair by extracted
       resistance and capacitance, to a tolerance of about 0.5 mV at the input
       (roughly 0.01 fF on a pump node). A second fault lengthens one strap
       inside the zone.
     - Partly in place. The placement record declares the zone for every cell.
       For ct_pump_pair it is a band of plus and minus 0.225 um that only the
       shared nets RST and VSS cross, and for ct_mim_pair it is a band that no
       net crosses. The pytest tests check from the record that the two halves
       of ct_pump_pair are mirror images. The half-symmetry check that uses the
       zone is not written, so the finding is not covered yet. The check and
       its two faults come with the array compiler and its row and
       half-symmetry checks.
   * - R2
     - A 1 um by 0.5 um diode has a sigma of about 5.8 mV on SKY130. The ten
       diodes of the two pumps put 7 to 12 mV at the input at the lowest level,
       against a pump share of 2.5 mV and the specification's limit of 6 mV.
       Diodes large enough for the share load the pump nodes so heavily that
       the ramp may not reach VDD.
     - high
     - The hand model closes offset, step size, decision time and energy
       together, over diode area, C, N and the stage circuit. It compares the
       plain diode stage with a charge-transfer switch beside the diode and, on
       SKY130, with diodes in an isolated p-well. The diode sigma is measured
       with 40 seeds on each kit, and the offset budget is divided afresh from
       the result.
     - Partly covered. The hand model (Hand model page) measures the diode
       spread with 40 seeds on both kits, 3.78 mV a pair at 2 um by 1 um on
       SKY130 and 1.82 mV at 4 um by 2 um on SG13G2, and 40 seeds of two
       whole pumps on the schematic give 4.94 mV and 2.67 mV at the lowest
       level. Its best SKY130 point, diodes in an isolated p-well, still
       leaves 5.05 mV for the pumps against the 4.5 mV target. The offset rows
       of the extracted slice will hold the result.
   * - R3
     - A latch without a tail, with its inputs at RAMP and VDD and sized for
       offset, keeps one branch fully on (near 250 uA a device). Two latches
       over an 80 ns conversion take about 50 pJ, more than three times the
       specification's energy limit.
     - high
     - The latch current is bounded by a tail of a few uA, or by a detector
       that conducts only once RAMP has passed VDD and then holds by feedback.
       The energy budget includes the latch current over the whole conversion,
       and Cout includes the gate load of the latch input.
     - Partly covered. ct_latch_pair draws no current while CLK_SMP is low
       or once it has tripped, and the row latch_current_after holds 1 uA a
       side after the trip on the extracted cell at every corner. Before the
       trip it draws 4.9 uA to 19.4 uA a side against the hand model's 2 uA
       (row latch_current_before, a stretch row, listed as a miss). The
       energy row of the conversion bench will hold the whole.
   * - R4
     - With C and Cout of 12 fF and the pump started from its input, the time
       gain is 0.2 to 1.5 ps/mV, below the 2 ps/mV first required. A Cout of
       48 fF meets the gain but crosses at 45 ns at 0.6 V at tt, and at the
       lowest level at ss_cold may take 80 to 100 ns. The energy bench, with
       CLK_SMP high for 80 ns, would then read a conversion that never decided.
     - high
     - The hand model chooses N, C, Cout and the bottom of the range against
       the least time gain inside one clock step and the decision time at
       ss_cold together. The gain floor is set by the timing share of the
       offset budget. The energy bench prints no figure when either of its
       conversions has not decided before CLK_SMP falls, so the row fails.
     - Partly covered. The hand model closes the decision time at the lowest
       level at ss_cold against 65 ns in its step model on both kits (49.4 ns
       and 61.8 ns at the chosen points). ngspice gives 65.4 ns at the chosen
       SG13G2 point, 0.4 ns over. The model puts a resistor and capacitor
       before the latch for the time gain.
       No floor is left for the gain because the offset target is spent. The
       decision_time and energy rows of the conversion bench will hold it.
   * - R5
     - A three-step bisection leaves a 6 mV bin, which misreads DNL in about
       one array in ten. A 0.5 mV bisection needs seven transients a sample,
       about 2,600 slice transients per kit, which at several seconds per
       extracted transient is over two hours on two cores.
     - high
     - The threshold search estimates the threshold from the time difference
       at the arbiter inputs, refines it by secant and confirms it at plus and
       minus 0.5 mV, in about three transients. Every transient stops at the
       decision. The budget is 1,000 slice transients per kit, with a target of
       2 s per extracted conversion at tt. A CI run over 60 minutes is
       shortened by lowering the cost per transient, not the sample count or
       the corners.
     - Not covered yet. The threshold search comes with the offset bench, and
       its one-time comparison with a second simulation checks it. The cost of
       one conversion is measured when the slice is first extracted. The
       present sign-off run of the two cells does not measure it.
   * - R6
     - Doubling the signal Cout moves the threshold by about 240 mV. A search
       in a fixed bracket returns the bracket edge for all 40 samples, and
       sign-off refuses a statistic over identical samples as unable to run,
       which counts as no catch.
     - high
     - The search widens its bracket, past the input range when it must, until
       both D and DB have been seen, and it prints the threshold it found. The
       offset rows are split by level, so that each fault runs one row of 40
       samples.
     - Not covered yet. The offset rows of the sign-off configuration are
       already split by level. The offset bench and the Cout fault, which must
       fail offset_window_low, will cover the rest.
   * - R7
     - The ss corners carried high passives, which enlarge the pump capacitors.
       At ss with low passives a 12 fF unit is 9.4 fF and the asymptote is up
       to 0.36 V lower on SKY130, so the lowest level can fail to cross at a
       corner that CI does not run.
     - high
     - On both kits ss_cold and ff_hot now have low passives, and ss_hot and
       ff_cold have high passives. A run outside CI adds sf and fs at both
       passive extremes, ss_cold with high passives and the fast corners at
       the low supply.
     - Not covered yet. The corners stand in the sign-off configuration, but
       no bench runs on them. The ramp and conversion benches will run every
       corner, and the one-off crossings follow the benches on the extracted
       slice.
   * - R8
     - An underrange input at ss_cold has not tripped when CLK_SMP falls. Its
       enable stays set and its pump keeps clocking against the closed reset
       switches, so the next conversion starts the two pumps from different
       states.
     - medium
     - Every pump clock is gated by CLK_SMP as well as by its own enable. The
       conversion bench runs an underrange conversion followed by one 20 mV
       either side of the lowest threshold, and judges the second.
     - Partly covered. ct_clock_gate_pair gates each phase by CLK_SMP as
       well as by its enable, and the row clock_gate_stays_low holds both
       phases low while CLK_SMP is low with EN high on the extracted cell at
       every corner. The decision row of the conversion bench will hold the
       slice, and the second reading below adds two rows on conversions that
       follow an out-of-range one.
   * - R9
     - At ff with high passives a SKY130 stage steps by about 1.74 V, so the
       upper reset switches see 2.5 to 2.7 V from gate to drain against a
       rating near 1.95 V. SG13G2 shows about 1.7 V against its thin-oxide
       rating.
     - medium
     - The stress bench is a binding project row, held at the fast corners
       against the rating in the kit's own documentation and listed as pending
       while it fails. The stage is designed to keep every oxide within the
       rating, for example with a switch gate that follows the lower node of
       its stage.
     - Not covered yet. The hand model prints the stress at the fast corners.
       A diode blocks 2.85 V on SKY130 and 1.59 V on SG13G2 at the chosen
       points, and a switch whose gate sits at VSS sees 3.51 V and 2.07 V, so
       the switch gates must follow their stage, and SKY130 needs a clock
       that a diode can block. The stress bench on the extracted slice will
       hold it.
   * - R10
     - The time gain depends on where the crossing falls inside a clock step
       and does not change steadily with VIN. Offset rows at both ends of the
       range can pass at 6.6 ps/mV while an interior level at 2 ps/mV gives
       about 7.6 mV.
     - medium
     - The ramp bench reports the least time gain over all 32 levels at every
       corner, and a project row holds it above the floor of R4. Where the
       least gain falls at an interior level, a project offset row of 40
       samples is added at that level.
     - Not covered yet. The ramp bench and its ramp_gain row will cover it,
       and any interior offset row is added from its result.
   * - R11
     - With a 15.6 mV LSB, a sigma of 3.5 mV gives a probability of 0.89 that
       both fixed-seed arrays meet DNL and INL, and a sigma of 4 mV gives 0.66.
     - medium
     - The SG13G2 design target is 3.0 mV, for a probability of 0.98. The hand
       model prints the probability for each kit from the design sigma and
       LSB.
     - Partly covered. The hand model prints the probability from a fixed-seed
       draw (``chance_both_pass``, 100,000 draws, seed 1), which gives 0.889 at
       3.5 mV and 0.659 at 4.0 mV for a 15.6 mV LSB, the finding's figures, 0.972
       at the 3.22 mV of the chosen SG13G2 point and 0.944 at the 5.43 mV of
       SKY130's. The dnl and inl rows of the linearity loop will hold it.
   * - R12
     - Each pump takes at least Cout times (VDD minus VIN) from its input,
       about 67 fC at the lowest level with 48 fF. Thirty-two slices on one
       shared hold capacitor need more than 300 pF for a quarter-LSB droop,
       twice the area of the array.
     - medium
     - Each slice samples VIN and VREF on its own matched pair of transmission
       gates and MIM capacitors at the rising edge of CLK_SMP. The two pumps
       draw from identical sources, so the droop is common and cancels at the
       threshold. The hand model sizes the hold capacitors from the drawn
       charge and the decision time, and their area is in the slice budget.
     - Partly covered. The hand model sizes each slice's hold capacitors at
       1 pF a side on both kits, with a droop up to the crossing of 84 mV on
       SKY130 and 128 mV on SG13G2 at tt, common to both sides. The sampler
       pair is not drawn, and the kickback bench will report the charge that
       the slice takes from VIN and VREF while it tracks.
   * - R13
     - A start from the held voltage resets every stage through an NMOS switch
       whose gate is at VDD. The switch stops conducting once the held voltage
       nears VDD less its threshold with body effect. On one extracted stage
       of ct_pump_pair at ss_cold, 608 mV of a 1 V step was left after 20 ns
       at a held voltage of 0.8 V, and more than 980 mV from 0.9 V up. The last
       conversion then leaks into the next over the upper part of the range.
     - medium
     - The baseline start is the one of the Dickson-pump paper, with every
       pump node and RAMP reset to VSS by NMOS devices whose overdrive does
       not depend on VIN. A start from the held voltage is kept only with a
       switch that resets the whole range to within 0.5 mV in the 20 ns
       minimum low time at ss_cold. Reset devices on nodes that rise above
       VDD are stacked for the stress row.
     - Not covered yet. The bench pump_reset shows the failing case on one
       stage on both kits, from about 0.8 V at ss_cold on SKY130 and from
       about 0.7 V at ss_cold on SG13G2 (see Reset of one pump stage below).
       The stage circuit is the
       hand model's choice, and the row decision_short_reset, open in the
       pending list, will hold it on the whole extracted chain of the slice.
   * - R14
     - A random draw of 32 valid parameter sets (seed 20261221) passed LVS in
       every case, but 18 failed DRC. Eight pump pairs had vertices off the
       5 nm grid, because the pump capacitor was placed from half of a side
       that is an odd multiple of 5 nm. Ten MIM pairs with plates over 3 um
       wide failed met4.5a, since the 0.5 um met4 strap between two plates
       left two pieces of the wide-metal halo 0.04 um apart. The signed-off
       variants had only even sizes and small units, so none showed either.
     - medium
     - Every coordinate that a generator derives from a parameter is snapped
       to the grid before it is drawn, in the same way on both halves, and
       the GDS writer stops the build with one error line when any vertex is
       off the grid. The top plates of a MIM column are joined on met4 at the
       full plate width, as the bottom plates are on met3. Each parameter
       range has an upper end, and a build outside a range stops with one
       error line and writes nothing.
     - Covered. The 18 failing sets are variants under their own names in the
       SKY130 sign-off configuration, beside variants at both ends of every
       range, and drc, lvs and pex pass for all 31 cells (the 26 before,
       ct_pfet_pair with its three variants and ct_pump_pair_uneven) in
       ``signoff run signoff/sky130.toml``. On SG13G2 the configuration lists
       variants at both ends of every range and one set whose sizes and MIM
       sides are odd multiples of the 5 nm grid, and drc, lvs and pex pass for
       all 13 SG13G2 cells in ``signoff run signoff/sg13g2.toml``. A draw of
       48 sets on SG13G2 (seed 20261224) found one more fault, a narrow diode
       beside a wide switch whose node k bar met the switch's source strip in
       a 0.14 um neck (M1.a). The bar is now laid over both strips, and that
       set is the variant ct_pump_pair_uneven on both kits. The pytest
       tests build every variant and check that it is on the grid with mirrored
       halves, that a wire or pin 1 nm off the grid stops the writer, and that
       a value just past each upper end stops the build. A random draw at a
       later review is a score, not a gate.
   * - R15
     - With the start from VSS, a device that resets node 3 to VSS with its
       gate on node 2 turns on once node 2 passes a threshold, early in the
       conversion. It then empties node 3 in much less than one clock step, and
       the ramp does not reach VDD. During the reset node 2 is at VSS, so the
       device is off and node 3 is not reset at all.
     - medium
     - Every device to VSS on a node that rises above VDD is a stack, with the
       reset signal on its lowest gate and its upper gates at VDD. A gate taken
       from a lower pump node is used only for a switch across a stage.
     - Not covered yet. ct_pump_pair has one reset switch across its stage,
       with its gate on RST. The stacked reset devices, drawn once the hand
       model has chosen the start, will cover it.
   * - R16
     - With the start from VSS, node 1 is held at VSS during tracking, so the
       first diode has the whole held voltage from gate to source. At
       vref_pos 1 on SKY130 (about 1.2 V) a 1 um by 0.5 um diode passes some 70
       uA from the hold capacitor through the sampler into the reset device.
       Over 20 ns this costs about 3 pJ at tt and 5 pJ at ff_cold, which the
       energy budget does not count, and the drop that this current makes
       across the sampling gate adds a mismatch that the offset budget does not
       include. The ideal sources of the array benches would hide it.
     - medium
     - A matched series transmission gate is placed between each hold capacitor
       and its first diode, and it is open while CLK_SMP is low. The kickback
       and energy benches report the current taken while tracking, at ff_cold
       and at the top of the range.
     - Partly covered on SG13G2. The drawn chain starts from the held voltage,
       so node 1 is reset to the hold node itself and the first diode has no
       voltage across it while tracking; no series gate is needed for that
       start. The row chain_reset holds every node within 0.5 mV of the input
       after 20 ns. The kickback and energy benches, run on the extracted
       slice, will report the current taken while tracking.
   * - R17
     - At 10 MS/s CLK_SMP is high for 80 ns. A slice that decides at 90 ns at
       ss_cold passes decision_time, which is measured with CLK_SMP high for
       200 ns, but has no decision when CLK_SMP falls in the energy bench. The
       energy row then prints no figure and fails, and decision_short_reset
       counts the decision as missing.
     - medium
     - The hand model closes the decision time of the lowest level at ss_cold
       against 80 ns less the latch, flip-flop and arbiter delays and a stated
       margin, and prints it beside the specification's limit of 100 ns.
     - Partly covered. The hand model closes the decision time against 80 ns
       less the latch, flip-flop and arbiter delays measured at ss_cold on the
       extracted primitives and a 10 ns margin, and prints it beside the
       specification's 100 ns. On SG13G2 the row chain_crossing holds the
       extracted chain's crossing at each of the 32 levels to that budget
       (54.0 ns) at every corner. The decision_time, energy and decision_short_reset
       rows will hold it on the slice.
   * - R18
     - The bench pump_reset resets one 14 fF node toward an ideal source. With
       a switch across each stage, five switches lie in series between RAMP and
       the hold capacitor, and the Elmore time constant at RAMP is 14 to 27
       times that of the bench. A switch that only just passes on one stage
       leaves hundreds of mV on the upper nodes after 20 ns.
     - medium
     - Either start is judged at ss_cold on the whole extracted chain, with its
       sampler and hold capacitor, from the node voltages that an underrange
       and an overrange conversion leave. After 20 ns every node and RAMP must
       be within 0.5 mV of its start.
     - Covered on SG13G2 by the row chain_reset: the extracted chain of seven
       stages with its sampler and output, reset as a star of switches to the
       hold node, from an underrange (0 V) and an overrange (0.7 V)
       conversion towards either end of the range, at all five corners. Not
       covered on SKY130 yet. The decision_short_reset row will hold it on the
       slice.
   * - R19
     - The specification's fast corners put VDD at 1.98 V on SKY130, above the
       1.95 V that the kit documents for its 1.8 V devices. Every clock driver
       is then over the rating whatever the pump does, and the stress row could
       never pass.
     - medium
     - The stress row holds the gate-source, gate-drain and drain-source
       voltage of each device against the larger of the documented rating and
       the VDD of the corner, so the pump may add no stress beyond what the
       supply gives. SG13G2 is held the same way (1.65 V documented, 1.32 V at
       its fast corners). The gate-to-bulk voltage is reported and not held,
       because with source and drain above the bulk the oxide sees the
       gate-to-channel voltage, which the other two figures bound.
     - Not covered yet. The stress row stands in both sign-off configurations
       and is open in the pending list, but no stress bench exists. The stress
       row, run by that bench on the extracted slice at the fast corners, will
       cover it.
   * - R20
     - In 40 Monte Carlo runs with VIN equal to VREF the pump offset sigma was
       48 to 82 mV on SKY130 and 25 to 30 mV on SG13G2 with 1 um by 0.5 um
       diodes, and 23 to 39 mV and 11.5 mV with 2 um by 1 um diodes. On SG13G2
       the diode mismatch alone gave 34 mV, against 9 mV from the capacitors
       and 7 mV from the reset devices. From VSS the SKY130 ramp moved only
       about 0.24 V per volt of input at its crossing, so the spread of the
       diode drops reaches the input at least in full.
     - high
     - The hand model closes the pump share of the offset on the measured
       spread. It chooses among the start from the held voltage, which divides
       the spread of the asymptote by (VDD - VIN) / (V_S - VIN), larger diodes
       with capacitors that keep their load small, a charge-transfer switch
       that takes the diode drop out of the asymptote, and a diode body that
       follows its source. The offset rows of the slice hold the result.
     - Partly covered. The hand model compares the start from VSS, which gives
       10.1 mV and 5.09 mV for the pumps, with the start from the held voltage
       that it chooses. The offset rows on the extracted slice will hold the
       result.
   * - R21
     - With Cout equal to C the ramp climbs in whole clock steps, because for
       even N only one phase drives the output diode. A crossing that falls on
       a clock edge moves by 0.04 to 0.09 ps/mV on SG13G2 and about 0.1 ps/mV
       on SKY130, so 20 mV gives 1 to 2 ps, less than a latch and an arbiter
       can be matched to. An offset taken as a time difference divided by a
       time gain is wrong there.
     - medium
     - Cout is made large enough that the output diode and Cout filter the
       steps, and the least time gain over the range holds the ramp_gain row.
       The threshold search starts from the ramp difference at the first trip,
       which stays valid on a clock edge, and settles on the decisions.
     - Partly covered on SG13G2. The project's pump_ramp runs show it: the
       ramp moves with each edge through the output diode's gate, and the
       least time gain without a filter is 0.26 ps/mV on SKY130 and 0.09
       ps/mV on SG13G2. The hand model chooses a filter of 50 kohm and 40 fF
       before the latch. On SG13G2 it is drawn as a transmission gate into
       40 fF in ct_output_pair, and the row chain_time_gain holds the
       extracted chain's least time gain inside the clock step of the
       crossing at the 32 levels and all five corners against 2 ps/mV; the
       sign-off run gave 7.11 ps/mV at its least (ff_cold, highest level).
       The SKY130 filter has not been simulated. The ramp bench of the slice
       and its ramp_gain row will hold it.
   * - R22
     - Started from VSS on SG13G2 at tt, the pump nodes fell to -0.46 to -0.55
       V in the first period and refilled from VSS through the reset devices
       and junctions. Every VIN from 0.1 V to 0.5 V then crossed after the same
       clock edge.
     - medium
     - The input range begins above the point where the input still moves the
       crossing by the least time gain at every corner, or the start keeps the
       nodes from falling below VSS.
     - Not covered yet. The SG13G2 chain now starts from the held voltage,
       and its crossing still moves with the input at every level and corner
       (row chain_time_gain). Node 1 still swings 0.65 V below VSS at the
       lowest level at ff_cold in the chain_stress runs, and the signal hold
       node falls to -0.17 V by the end of a conversion at tt and 0.1 V
       (chain_ramp run at tt, lowest level). The hand model will set the
       bottom of the input range together with the start and the stage
       choice, and the ramp_gain row will hold it at every corner.
   * - R23
     - Through the capacitance of the output diode the ramp drops about 40 mV
       at each falling edge of the phase that drives that diode. On SG13G2, 41
       of 108 swept ramps fell back below VDD after first crossing it.
     - medium
     - The latch holds from the first crossing of VDD, and the ramp bench
       reports the first crossing.
     - Partly covered. ct_latch_pair sets a latch at the first crossing that
       holds until CLK_SMP falls, and the row latch_held holds both outputs
       high after the ramps fall back 60 mV below VDD, on the extracted cell
       at every corner. The ramp bench will report the first crossing.
   * - R24
     - At ff the nodes reached 3.16 V on SKY130 with N = 4, which put 3.16 V
       from drain to source on the RAMP reset device and from gate to bulk on
       the output diode. On SG13G2 they reached 1.96 V, against the 1.65 V that
       the process specification of the kit gives for lv devices.
     - medium
     - The reset devices are stacked (R15), the upper diodes have a body that
       follows the source, and the stage design limits the node swing. The
       stress row holds each of them against the larger of the documented
       rating and the VDD of the corner (R19).
     - Not covered yet. The pump nodes of the pump_ramp runs on the schematic
       reach 3.4 V to 3.7 V on SG13G2 and 5.5 V to 6.0 V on SKY130 at ff_cold
       over 200 ns, with 1.5 V and 2.9 V across a blocking diode. On SG13G2
       the row chain_stress holds the extracted chain, its sampler and its
       clock gate at ff_cold and ff_hot, during a conversion and the reset
       that follows. It gave a ratio of 1.184 at ff_cold, 1.95 V from gate to
       source of stage 1's upper reset switch, and stays open in the pending
       list with its attempts on the Comparator slice page. The stress row on
       the extracted slice will hold it.
   * - R25
     - Started from the held input with an ideal reset, the ramp moved 0.6 to
       0.94 V per volt of input at its crossing, three times as much as from
       VSS, and the pump offset fell with it. On SG13G2 it was 7 to 10 mV with
       1 um by 0.5 um diodes and 12 fF, and 2.1 to 3.3 mV with 4 um by 2 um
       diodes and capacitors of 48 fF and 96 fF, but that pump crossed only at
       107.5 ns at ss for VIN of 0.1 V. On SKY130 it was 17 to 26 mV, and 9 to
       15 mV with the large pump, nearly all of it from the diodes, and the
       large pump did not cross within 600 ns at ss with low capacitance. A
       Cout of four to eight times C left the staircase in place, because the
       output diode passes most of each step within 100 ps of the clock edge,
       and the least time gain stayed at 0.16 to 0.6 ps/mV.
     - high
     - On SKY130 neither plain diodes nor size alone close offset and decision
       time together. The hand model weighs the stage of the Dickson-pump
       paper, read as a charge-transfer switch beside each diode as in "MOS
       charge pumps for low-voltage operation", with separate reset devices,
       and a diode body that
       follows its source, against these figures. No slice is drawn at a point
       that the hand model shows cannot close. Where no point closes on a kit,
       the best one is drawn and its miss is listed with its figure.
     - Partly covered. The hand model chooses the start from the held voltage
       on both kits, and on SKY130 diodes in an isolated p-well. Its gain from
       the input at the crossing is 0.80 to 0.96 in pump_ramp. The offset and
       decision_time rows on the extracted slice will hold the point that is
       drawn.
   * - R26
     - Started from the held input with 24 fF capacitors and 1 um by 0.5 um
       devices, the SKY130 pump offset sigma was 12 to 16 mV with a simple
       charge-transfer switch (gate on node k+1), 14 to 19 mV with a
       dynamically controlled one, and 9 to 18 mV with each diode body held at
       its lower terminal by an ideal source. All three crossed within 73 ns at
       every corner for under 2 pJ, but each put more than 1.98 V between two
       terminals of a device at ff, because a diode that blocks sees about
       twice the clock step less its drop, up to 3 V. On SG13G2 the switches
       pumped only at minimum length, where their own mismatch gave 6 to 9 mV.
       Plain diodes there at N = 6, with capacitors of 48 fF and 96 fF and 4 um
       by 2 um diodes, gave 1.9 to 2.8 mV, crossed within 77.5 ns at every
       corner over VIN of 0.1 V to 0.9 V, took 5.1 pJ a slice and kept every
       terminal pair within 1.32 V at ff. An NMOS reset with its gate at VDD
       passes only up to about 0.45 V at ss on SG13G2.
     - high
     - On SG13G2 the pumps have a point that closes offset, decision time,
       energy and stress, and its start from the held voltage needs a boosted
       or transmission-gate reset above about 0.45 V. On SKY130 none of these
       stages closes the offset, and the stress row needs a clock step that a
       diode can block, such as a limited clock swing. The hand model records
       every attempt on SKY130 with its best figure. A row that analysis and
       three recorded attempts show to be out of reach stays listed with that
       figure.
     - Partly covered. The hand model records ten attempts on SKY130 and eight
       on SG13G2 with their figures. Neither kit closes every budget, and the
       charge-transfer switch was not modelled. The offset and stress rows on
       the extracted slice will hold the result.
   * - R27
     - Holding one phase high during the reset kicked every node on that phase
       a whole clock step below its start at the first edge. On SKY130 (N = 6,
       2 um by 1 um diodes, C of 96 fF, Cout of 192 fF, start from the held
       input) holding both phases low made the pump cross about a quarter
       sooner and lowered the pump offset from 11.3, 7.5 and 4.8 mV to 6.0, 5.4
       and 3.6 mV at 0.3, 0.7 and 1.1 V, for 11.5 pJ in both pumps and 44 ns at
       ss with low capacitance. N = 8 with 4 um by 2 um diodes at 96 fF gave
       6.0, 3.5 and 2.9 mV but needed 144 fF or more to cross in time at ss, at
       50 to 63 pJ. The blocking diode still saw 2.88 V at ff, and clocks
       limited to 1.4 V met the stress bound but then crossed at ss only from
       0.7 V up.
     - medium
     - The clock gate holds both phases of a pump low while the pump is held or
       stopped, and the first edge of a conversion raises one of them. On
       SKY130 the hand model weighs offset against energy on these figures, and
       the stress row there needs a design that blocks twice the clock step or
       ends as a recorded miss.
     - Covered for the clock gate. ct_clock_gate_pair holds both phases low
       while CLK_SMP or EN is low (row clock_gate_stays_low), and the first
       edge of a conversion raises PHI2, whose first pulse the row
       clock_gate_first_pulse holds whole at the least setup time, on the
       extracted cell at every corner. The SKY130 stress part stays with the
       stress row.
   * - R28
     - The SKY130 point takes an NMOS diode in an isolated p-well with its body
       on its source, modelled with the drop at zero source-to-body voltage and
       never simulated. While it blocks, node k stands about twice the clock
       step less the drop above node k-1 (2.85 V at ff_cold), so the p-well on
       node k forward-biases its junction with the n+ region on node k-1 and
       drains node k backwards. A probe at the SKY130 point (six stages, 2 um
       by 1 um diodes, 48 fF and 96 fF, ideal clocks and reset, tt, VIN of
       0.3 V) left RAMP at 0.52 V at most, where the same pump with its bodies
       on VSS crossed at 32.6 ns. With the body on the gate and drain node it
       crossed at 17.5 ns, but that body junction was forward-biased by up to
       0.87 V at the clock edges. A deep n-well below VDD under a p-well that
       rises to 3.5 V is forward-biased as well.
     - high
     - Every stage is simulated in ngspice with the kit's device and its real
       body connection before a slice is drawn on it. The candidates are a body
       on the gate and drain node, kept below the turn-on of its junction at
       the operating current, a body switched to the lower terminal by devices
       of the stage, and a PMOS in an n-well of its own switched to the higher
       terminal. The well around each body sits at or above the body's highest
       voltage. Where none pumps within the budgets, the point changes and the
       attempt is recorded.
     - Not covered yet. The hand model's SKY130 point still takes the diode in
       an isolated p-well with its body on its source, and no isolated p-well
       device has been simulated (Hand model page). The SKY130 diode study will
       cover it.
   * - R29
     - The chosen SG13G2 point put about 50 kohm of rhigh and 40 fF of cap_cmim
       before each latch, and the SKY130 point asked for the same filter. rhigh
       is not among the devices that the specification allows on SG13G2, and
       SKY130 allows no resistor either. Without a filter the least time gain
       is 0.26 ps/mV on SKY130 and 0.09 ps/mV on SG13G2 (pump_ramp runs).
     - high
     - The filter's resistance is drawn from the listed MOS devices, such as a
       long-channel device or a transmission gate held on, and biased so that
       it conducts over the whole ramp at every corner. Its mismatch counts in
       the offset budget, and its time constant at each corner enters the ramp
       bench. Where no such filter holds the time gain, the ramp_gain row says
       so with its figure.
     - Covered on SG13G2. ct_output_pair draws the filter as a transmission
       gate of 0.3 um by 1 um devices held on, into 40 fF. The row
       chain_time_gain holds the extracted chain's least time gain at the 32
       levels and all five corners against 2 ps/mV (7.11 ps/mV at its least,
       ff_cold, highest level), and chain_pump_offset takes its 40 mismatch
       samples at the latch input behind the filter (1.96 mV and 2.18 mV at
       tt). No SKY130 filter has been simulated. The pump stage on SKY130 will
       cover it.
   * - R30
     - A stage whose neighbouring nodes swing in opposite phases puts about
       twice the clock step less the diode drop across the device between them
       while it blocks. That is 2.85 V for the SKY130 diode at ff_cold and
       3.51 V from a switch gate held at VSS to the highest node, against
       1.98 V, and 2.07 V for the SG13G2 switch gate at VSS, against 1.65 V. No
       diode body changes it, because it is the voltage between two nodes.
     - high
     - The stress row stays as it is, and each attempt is recorded with its
       figure: a switch gate that follows the lower node while pumping, a clock
       swing limited at the fast corners by devices of the clock driver, two
       blocking devices in series with their middle node held between the ends,
       or a stage whose devices each see one clock step. A row that three
       recorded attempts leave over stays listed with its best figure.
     - Partly covered on SG13G2. The upper reset switches of ct_stage_pair keep
       their gate on BOOST, at VDD while the pump runs, and the row
       chain_stress holds the extracted chain, its sampler and its clock gate
       at ff_cold and ff_hot. It gives 1.184 at ff_cold and 1.132 at ff_hot,
       worst at stage 1's upper switch from gate to source as node 1 falls
       below VSS, and stays listed with three attempts on the Comparator slice
       page. The SKY130 diode study and the pump stage on SKY130 will cover
       SKY130.
   * - R31
     - The hand model chose the start from the held voltage on both kits, which
       needs a stage switch whose gate follows the lower node while the pump
       runs and rises above the held voltage plus a threshold during the reset.
       No such drive was drawn or simulated. The SG13G2 pump_reset runs show
       that an NMOS with its gate at VDD stops passing between 0.6 V and 0.7 V
       at ss_cold, at the top of the chosen range of 0.1 V to 0.6 V.
     - high
     - The reset drive is part of the stage cell and is simulated with it. The
       chain of N stages with its sampler and hold capacitor is reset at
       ss_cold and at the top of the range, from the node voltages that an
       underrange and an overrange conversion leave, to within 0.5 mV in the
       20 ns minimum low time (R18). The switches' terminal voltages while
       pumping enter the stress figure.
     - Covered on SG13G2. ct_sampler_pair raises the BOOST and RESET lines
       above VDD by the held input while CLK_SMP is low, and every node resets
       to its hold node through its own two switches. The row chain_reset
       leaves at most 0.067 mV on any node 20 ns after an underrange (0 V) or
       overrange (0.7 V) conversion, towards either end of the range, at all
       five corners (0.007 mV at ss_cold), and chain_stress holds the switches
       while pumping. Not covered on SKY130 yet. The pump stage on SKY130 will
       cover it.
   * - R32
     - A chain that crosses at 85 ns at ss_cold with the logic delays passes a
       check against the specification's 100 ns, but the energy bench and
       decision_short_reset hold CLK_SMP high for 80 ns, so both fail at
       ss_cold once the slice exists. Near VDD the ramp rises only about
       5 mV/ns at ss_cold on SG13G2 (18 mV/ns on SKY130), so a trip point 50 mV
       above VDD costs about 10 ns there, which a latch bench driven by a fast
       test ramp reads as tens of ps.
     - high
     - The chain's crossing at the lowest level at ss_cold, plus the latch,
       flip-flop and arbiter delays measured on the slice primitives, stays
       inside the 80 ns that CLK_SMP is high less the hand model's margin,
       printed beside the specification's 100 ns. The latch trip point is
       measured at every corner with its input driven at the ramp's own slope,
       and the hand model is run again with the measured trip point, input
       capacitance and delays each time.
     - Partly covered. The latch bench drives both ramps at the ramp's slope
       near VDD at ss_cold (5 mV/ns on SG13G2, 18 mV/ns on SKY130) at every
       corner, and the hand model takes the measured trip point, input
       capacitance and delays. On SG13G2 the row chain_crossing holds the
       extracted chain's crossing at the 32 levels and every corner to 54.0 ns,
       which is 80 ns less the 16.0 ns of delays measured at ss_cold and the
       10 ns margin, and the lowest level crosses at 38.4 ns at ss_cold. On
       SKY130 the hand model gives 65.2 ns against 52.3 ns, 12.9 ns over. The
       chain benches stand in 10 ns for the latch, so the latch pair again on
       both kits and the whole slice will cover the rest.
   * - R33
     - A boosted switch gate is limited by mobility more than by threshold, so
       its resistance is highest at ss_hot, where the passives are high as well
       (a 12 fF unit is 14.6 fF against 9.4 fF at ss_cold). A 20 ns reset that
       gives eight time constants at ss_cold may give three at ss_hot. A
       boosted reset line reaches VIN plus VDD while CLK_SMP is low (3.08 V on
       SKY130 and 1.92 V on SG13G2 at ff), and the reset joins nodes left at up
       to 3.5 V to the hold node, but a stress bench that stops at the crossing
       never sees that phase.
     - high
     - The chain reset and the reset case of the slice run at all five corners
       at both ends of the range. The stress benches cover the conversion and
       the 20 ns reset that follows it at both ends of the range, and the
       stress row's text says so.
     - Covered on SG13G2. The row chain_reset runs at all five corners towards
       both ends of the range, and its worst residue, 0.067 mV, is at ss_hot.
       The row chain_stress covers the conversion and the 20 ns reset that
       follows, from either end of the range (0.1 V and 0.6 V), at ff_cold and
       ff_hot, and its text and that of the stress row say so. Not covered on
       SKY130 yet. The pump stage on SKY130 and the whole slice will cover the
       rest.
   * - R34
     - The hand model set the time-gain floor as 2 ps of skew and arbiter over
       the timing share that the pumps and latches left in the offset target.
       That share was negative on both kits (-3.04 mV on SKY130, -1.15 mV on
       SG13G2), so the floor was infinite, and the row failed a filtered ramp
       of 8 ps/mV just as an unfiltered one of 0.26 ps/mV.
     - high
     - The floor is fixed once at 2 ps/mV, 2 ps of skew and arbiter over a
       timing share of 1 mV. The offset rows hold the sum of every share.
     - Covered for the floor. The hand model's floor is the constant 2 ps/mV.
       The tests test_time_gain_floor_just_above_and_below and
       test_time_gain_floor_does_not_follow_the_offset_target check gains just
       above and just below it, and that it stays at 2 ps/mV for offset targets
       of 3 mV and 50 mV. The ramp_gain rows of both configurations and
       chain_time_gain on SG13G2 hold 2 ps/mV. The offset rows of the whole
       slice will hold the sum of the shares.
   * - R35
     - clk_serpentine was in no step of the plan after the arbiter and Cout
       faults. A fault counts only where its row passes on the clean design,
       and at the SKY130 point the model's 5.43 mV gives a window of 16.3 mV of
       the 18 mV allowed before the mismatch of the sampler, switches and
       filter is added, so the clean offset_window_low may fail and neither
       fault on it would count. A serpentine moves the threshold only by its
       skew over the time gain, so on SG13G2 about 130 ps are needed to leave
       the window.
     - high
     - The offset step also writes clk_serpentine, with its extra length and
       delay stated in the opening lines of its patch and set from the measured
       time gain and the clean window's margin, on metal that the slice already
       uses. Each offset fault has a second entry on offset_window_high, so
       that a kit's catch stands on whichever row passes on the clean design.
     - Not covered yet. Both configurations list cout_doubled and
       clk_serpentine against offset_window_low only, and neither patch is
       written (pending list). The whole slice and its offset bench will cover
       it.
   * - R36
     - The pump stage, drawn on two kits with a new reset drive, a MOS filter
       and the sampler, with three SKY130 diode candidates simulated at 80
       Monte Carlo runs each and four chain benches, is the work of several
       steps. The isolated p-well needs a deep n-well tub for each diode,
       6.3 um apart (dnwell.3), which nothing draws yet and whose capacitance
       loads every pump node.
     - medium
     - The stage is drawn on SG13G2 first. The SKY130 diode and stress study
       follows on the schematic with that stage's reset drive, and the SKY130
       stage is drawn from its result. The whole slice is composed and signed
       off in one step, and its benches follow in the next.
     - Partly covered. The chain of the SG13G2 point is drawn and run on its
       own (ct_stage_pair, ct_output_pair, ct_sampler_pair and the three chain
       benches). The same cells are built on SKY130 and listed in its sign-off
       configuration, but no SKY130 chain bench runs and no deep n-well is
       drawn. The SKY130 diode study, the pump stage on SKY130 and the whole
       slice will cover the rest.
   * - R37
     - The two sides of the extracted ct_latch_pair differ by a sigma of
       7.10 mV on SG13G2 and 7.87 mV on SKY130 over 40 seeds at tt. With the
       held start the trip difference reaches the input one for one, so the
       latch alone takes the slice over the specification's 6 mV, whatever the
       pumps do.
     - high
     - The latch is designed again to its own budget, with its offset stored on
       a coupling capacitor in every reset.
     - Partly. The latch is now the auto-zeroed detector (Central cells,
       ct_latch_pair). The stretch row latch_trip_sigma, on the latch bench
       through the pump's output, holds it at 2.0 mV and 1.8 mV; on the
       schematic it gave 7.29 mV and 1.70 mV, and on the extracted cells it
       misses on both kits, listed in signoff/pending.
   * - R38
     - The pumps run until the latch clears the enable. The chain benches stand
       in 10 ns for that delay, but the measured latch takes 9.5 ns to 21 ns.
       Each CLK_VTC period of both SG13G2 chains costs about 2.2 pJ, and the
       ramp overshoots VDD through the delay, which is part of the stress ratio
       of 1.18.
     - high
     - The latch delay is held at 5 ns at every corner, and the chain benches
       hold the extracted latch and enable pairs, so that each enable is
       cleared by its own latch and the run-on is measured.
     - Partly. The SG13G2 bench chain_latch holds the extracted latch and
       enable pairs and prints the run-on (stretch row chain_latch_runon); the
       binding chain rows keep the 10 ns stand-in, since the latch's charge on
       the filter nodes moves the pump offset (Comparator slice, Chain with the
       latch pair). The stretch row latch_delay holds 5 ns at every corner and
       misses on the extracted cells of both kits, listed in signoff/pending.
   * - R39
     - At the lowest level the drawn SG13G2 chain takes 11.5 pJ to 15.1 pJ up
       to its crossing (12.0 pJ at tt), against 12 pJ for the whole slice and
       the specification's 15 pJ. A latch with no delay and no current would
       still leave 15.1 pJ at ff_hot. The plan held the energy at ff_cold and
       the top of the range, where the chain takes 8.0 pJ.
     - high
     - The energy target is split into shares (the chain up to the crossing
       8 pJ, the run-on, the latch pair and the logic), each held at every
       corner and both ends of the range. The SG13G2 chain is chosen again for
       energy before the slice, with a charge-transfer switch beside each
       diode, fewer or smaller stages and the bottom of the range as
       candidates.
     - Not covered yet. The stretch row chain_energy gives these figures at
       every corner and both ends of the range against its 5 pJ, and is listed
       as a miss. The SG13G2 chain chosen again for energy will cover it.
   * - R40
     - With the kit's pair coefficients (5.15 mV um on SG13G2, 5.35 mV um on
       SKY130), the followers and input pair of the drawn latch alone give
       about 5.6 mV and 5.4 mV for the difference of two latches, most of the
       measured 7.10 mV and 7.87 mV, so a faster latch of the same sizes still
       reads above 5 mV. Bringing the static part to 1.7 mV by area needs about
       ten times the gate, near 500 fF on SG13G2, which loads RAMP with 65 fF
       to 100 fF against the 40 fF filter capacitor. The bench's linear ramp
       ties the trip point to the delay and cannot tell the two parts apart.
     - high
     - The latch stores its offset on a coupling capacitor in every reset. The
       bench takes the trip difference at the ramp's slope and at ten times it,
       to split the static part from the delay part.
     - Covered by the latch bench (benches/latch.sp), which prints static_mv
       and delay_part_mv from runs at the ramp's slope and at ten times it, and
       by the hand comparison of the static part on the Central cells page.
   * - R41
     - The delay of the drawn comparator falls only with the square root of its
       current (the delay times the square root of the current stays within
       40.5 to 50.1 over the five corners). For 5 ns at ss_hot at 5 mV/ns it
       needs 86 uA a side there, and since its sinks have their gates at VDD,
       about 320 uA at ff_cold, 11 pJ a side over a conversion against 0.5 pJ.
       Even an ideal weak-inversion pair on a 15 fF sense node needs 5.8 uA at
       ss_hot and, with the same spread, 21.6 uA at ff_cold, 1.55 pJ for the
       pair.
     - high
     - A detector without stored offset takes a bias that does not follow the
       corner, or trades its delay against the run-on and its own energy in one
       figure. The auto-zeroed inverter draws its current only near its trip
       and during the auto-zero.
     - Partly. A comparator on a shared bias that does not follow the corner
       was run on the schematic (Central cells, ct_latch_pair, detector study)
       and is slower still. The auto-zeroed detector draws its current at the
       switching point, which follows the corner; the stretch row latch_energy
       misses on both kits after extraction, listed in signoff/pending.
   * - R42
     - Near VDD the SG13G2 pump delivers only what keeps about 124 fF rising at
       5 mV/ns, about 0.62 uA. A common-gate detector whose signal current
       comes from RAMP must move a 15 fF drain node by half of VDD (8.1 fC),
       which takes at least 13 ns, and any more current stops the ramp at the
       detector's own threshold. The latch bench drives RAMP from ideal sources
       and counts current from VDD only, so such a detector would pass it. The
       paper's latch has no tail and fights a fully-on PMOS once RAMP passes an
       NMOS threshold, which at 1.08 V to 1.32 V happens during the reset at
       the upper levels (R3).
     - high
     - Every latch figure is measured with the latch driven through the pump's
       own output, counting the charge drawn from RAMP. The common-gate
       detector and the paper's latch without a tail are dropped.
     - Covered by the latch bench, which drives each latch through a model of
       its pump's output and filter and prints the charge each latch pushes
       onto and draws from its own filter node; on SG13G2 the bench
       chain_latch drives the latch pair from the extracted chain.
   * - R43
     - On SG13G2 the pumps' 2.18 mV, a latch share of 2.0 mV and the 1 mV
       timing share behind the fixed floor of 2 ps/mV add to 3.12 mV, over the
       3.0 mV target. On SKY130 the hand model's pumps give 5.14 mV at the
       chosen point, so a 2.0 mV latch share gives 5.6 mV against 4.5 mV, and a
       40-seed run of a true 5.6 mV reads above 6 mV about one time in four.
     - medium
     - The SG13G2 latch share is 1.8 mV. The SKY130 share is provisional and is
       set again from the measured pump offset once its stage is drawn, and any
       conflict with the energy row is recorded there.
     - Not covered yet. On SG13G2 the row chain_pump_offset gives 1.96 mV and
       2.18 mV at the two ends of the range (40 seeds at tt) against the 3.0 mV
       target. The latch pair again on both kits will hold the latch share, the
       SG13G2 chain chosen again for energy must keep the pumps' share, and the
       pump stage on SKY130 will set the SKY130 share.
   * - R44
     - A probe of the auto-zeroed detector on SG13G2 (two detectors on one
       ramp, 30 seeds) met the latch share at tt with 1.0 mV. With a PMOS alone
       joining the first inverter's input and output, 548 mV was left after the
       20 ns reset at ss and -40 C, and the detector tripped about 100 mV
       early. At ff and 125 C the off switch leaked, the stored input drifted
       by 0.25 mV/ns and the sigma rose to 1.8 mV. Moving the coupling
       capacitor's outer plate from VDD to RAMP moved each filter node by 0.1 V
       to 0.37 V on 60 fF. After the trip the first inverter kept drawing
       current near its switching point, and the pair took 3.2 pJ at ff against
       a 1.0 pJ share.
     - high
     - The auto-zero switch is a transmission gate, long or stacked against
       leakage. The coupling capacitor stays small against the filter node, and
       its charge dump is measured on each side's own node. The trip turns the
       first stage off. The latch pair's energy share is 2.0 pJ on SG13G2 and
       2.5 pJ on SKY130, with the run-on share cut to match.
     - Partly. The drawn detector's switch is a transmission gate of two
       devices in series, its trip turns the first stage off, and the latch
       bench measures each side's dump (q_dump_fc, kick_mv) and the settling
       after an underrange and an overrange conversion (latch_settle). After
       extraction the dump reaches 17 fC to 34 fC and the settle row misses at
       ss_cold, listed in signoff/pending.
   * - R45
     - One pump of the drawn SG13G2 point on the schematic (seven stages,
       96 fF, Cout of 64 fF, 10 fF on each node, ideal two-phase clocks)
       crossed at 40.1 ns at ss_cold, within 2 ns of the extracted chain, but
       took 2.8 pJ at tt and 3.2 pJ at ff_hot as a driver would supply it. The
       pair's 5.5 pJ to 6.4 pJ is about half of the extracted chain's 12.0 pJ
       and 15.1 pJ. The rest lies in the phase lines and bottom plates, the
       clock gate pair's own capacitance and wiring, the boost and the
       tracking, which a change of the stage alone does not touch. In the same
       probe no point with 48 fF crossed within 45 ns at ss_cold, and five
       stages with a Cout of 32 fF crossed at 40.5 ns and took 1.8 pJ a pump at
       ff_hot.
     - high
     - The chain's energy is split by source before any attempt, and the clock
       gate pair and the phase lines are candidates beside the stage, the stage
       count and Cout.
     - Not covered yet. The row chain_energy gives the chain's whole energy
       from VDD, VIN and VREF, and phase_lift_pc only the charge of the signal
       side's two phases while rising (3.6 pC at tt, lowest level). The SG13G2
       chain chosen again for energy will cover it.
   * - R46
     - With the drawn SG13G2 cells, a lowest-level conversion after one at
       0.7 V decides wrongly 20 mV below VREF at ff_hot. BOOST and RESET stand
       lower after a high input.
     - high
     - Not fixed yet.
     - Not covered yet.
   * - R47
     - npc that encloses a poly licon by less than licon.15's 0.1 um
       passes sign-off's SKY130 DRC, whose KLayout deck checks npc only
       inside areaid:core.
     - high
     - npc is drawn 0.1 um about each poly contact, and the contact stands
       high enough for npc.4 (0.09 um to the gate).
     - make check-npc, which the tests also run on every built SKY130
       cell, and the fault npc_enclosure_less.

Second reading of the plan
--------------------------

A second reading of the plan examined the clock timing at the sampling rate and
at the start of a conversion. Two cases held for the plan. For each, a rule now
stands in the Clock timing section of the Comparator slice page, and a project
row is written into both sign-off configurations. Both rows are listed as
open in the pending list, because the slice and its conversion bench are not
built yet. The slice does not exist, so neither case was run as stated. The
reset of case 1 was run on the one block that exists, as described below. Case 2
was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 44 30 20

   * - Case
     - Failing case
     - Rule adopted
     - Project row
   * - 1
     - No minimum CLK_SMP low time was set, so the decision row could pass
       with a reset too slow for 10 MS/s, where CLK_SMP is low for 20 ns. Only
       the energy bench used that timing, and it checks that a decision
       exists, not that it is right. At ss_cold with VREF at the top of the
       range the NMOS reset switches have the least overdrive. After a
       conversion with VIN = 0 the two pumps end about 1 V apart. If the chain
       resets with a 6 ns time constant, 20 ns leaves about 36 mV
       (1 V times exp(-20/6)), enough to reverse a following decision 20 mV
       from VREF. A tracking time of 100 ns leaves nothing.
     - The minimum CLK_SMP low time is 20 ns. Wrong decisions are counted with
       CLK_SMP high for 80 ns and low for 20 ns, after underrange and after
       overrange conversions, at every corner.
     - ``decision_short_reset`` (figure conversion_short_reset.wrong, max 0)
   * - 2
     - After an underrange conversion the signal latch has not tripped, so its
       enable is still 1, while the reference latch tripped and cleared its
       enable. The rule that CLK_SMP rises while CLK_VTC is low allows CLK_SMP
       to rise 0.1 ns before CLK_VTC rises. The signal NAND then passes the
       whole 2.5 ns first pulse. The reference NAND waits for the
       clock-to-output delay of its flip-flop (0.4 ns, for example), so its
       first pulse starts 0.3 ns late and lasts 2.2 ns. The reference pump
       moves less charge, and the threshold depends on the previous result.
     - CLK_SMP must rise at least t_setup before CLK_VTC rises, with t_setup
       longer than the slowest enable flip-flop delay plus the clock skew of
       the array. Its value is set when the enable flip-flop is characterised.
       The conversion after an underrange one is run at that limit.
     - ``decision_setup`` (figure conversion_setup.wrong, max 0)

Reset of one pump stage
-----------------------

The reset of case 1 was run on one stage of the extracted ct_pump_pair with the
bench pump_reset (``signoff sim signoff/sky130.toml pump_reset --corner ss_cold
--at vhold=0.6,0.7,0.75,0.8,0.9,0.95,1.0,1.2``, and the same at tt). Node k
starts 1 V above node k-1, which an ideal source holds at vhold, and the reset
switch has its gate at VDD. The table gives what remains of the 1 V step after
20 ns and after 100 ns of reset.

.. list-table::
   :header-rows: 1

   * - vhold
     - ss_cold, 20 ns
     - ss_cold, 100 ns
     - tt, 20 ns
     - tt, 100 ns
   * - 0.70 V
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.75 V
     - 0.01 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.80 V
     - 608 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.90 V
     - 984 mV
     - 923 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.95 V
     - 998 mV
     - 989 mV
     - 0.00 mV
     - 0.00 mV
   * - 1.00 V
     - 1000 mV
     - 999 mV
     - 444 mV
     - 0.00 mV
   * - 1.20 V
     - 1000 mV
     - 1000 mV
     - 998 mV
     - 991 mV

The case is worse than stated. The switch is off once VDD less vhold falls below
its threshold. A hand estimate of that threshold, with the source 0.8 V to 1 V
above the body, is about 0.8 V, which puts the edge near 0.8 V at ss_cold
(VDD 1.62 V) and near 1.0 V at tt (VDD 1.8 V). The runs put it at the same
places. Above about 0.9 V at ss_cold even 100 ns leaves
the step in place, so a longer CLK_SMP low time does not mend it. The stage
circuit must change (for example a reset gate driven above VDD, or a reset of
every node to VSS with the pump started from 0 V), which is the stage choice of
the hand model. The row decision_short_reset stays open in the pending list
until the slice and its conversion bench exist and the row passes.

The same bench was run on the extracted SG13G2 ct_pump_pair, with its default
1 um by 0.5 um switch (``signoff sim signoff/sg13g2.toml pump_reset --corner
ss_cold --at vhold=0.1,0.2,0.3,0.4,0.45,0.5,0.55,0.6,0.7,0.8,0.9 --at
vstep=1.0``, the same at tt, and both again with ``--at vstep=0.6``). The table
gives what remains of the step after 20 ns and after 100 ns. Every held voltage
from 0.1 V to 0.5 V left less than 0.001 mV at both corners and both steps.

.. list-table::
   :header-rows: 1

   * - vhold
     - step
     - ss_cold, 20 ns
     - ss_cold, 100 ns
     - tt, 20 ns
     - tt, 100 ns
   * - 0.55 V
     - 1.0 V
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.60 V
     - 1.0 V
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.70 V
     - 1.0 V
     - 917 mV
     - 634 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.80 V
     - 1.0 V
     - 999 mV
     - 996 mV
     - 0.01 mV
     - 0.00 mV
   * - 0.90 V
     - 1.0 V
     - 1000 mV
     - 1000 mV
     - 852 mV
     - 411 mV
   * - 0.70 V
     - 0.6 V
     - 543 mV
     - 351 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.80 V
     - 0.6 V
     - 599 mV
     - 597 mV
     - 0.00 mV
     - 0.00 mV
   * - 0.90 V
     - 0.6 V
     - 600 mV
     - 600 mV
     - 498 mV
     - 200 mV

The edge lies between 0.6 V and 0.7 V at ss_cold (VDD 1.08 V) and between
0.8 V and 0.9 V at tt (VDD 1.2 V), for both steps, since the last part of the
settling depends on VDD less vhold and not on the start. sg13_lv_nmos is a PSP
model without a VTH0, so the hand estimate took the threshold that the model
reports at its operating point, from a separate ngspice run of a 1 um by 0.5 um
device with its source at vhold: 0.445 V at 0.6 V and 0.455 V at 0.7 V at
ss_cold, and 0.374 V at 0.8 V and 0.383 V at 0.9 V at tt. VDD less that
threshold equals vhold at about 0.63 V at ss_cold and 0.82 V at tt, inside the
intervals that the runs give. On SG13G2 the start from the held voltage with
this switch therefore holds only below about 0.6 V at ss_cold, against the input
range of 0.1 V to 0.9 V that the probe runs of R26 used. One transient of this
bench at tt took 0.45 s to 0.61 s of analysis time in ngspice (the "Total
analysis time" line of the log of each of the eleven runs at a 1.0 V step).
