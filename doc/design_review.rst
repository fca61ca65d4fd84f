Design review findings
======================

The plan of coincidencetiler was examined once before design work began, by
reading and hand arithmetic and without simulation. Twelve findings (R1 to R12)
were raised, and the plan was changed for each of them. Two more (R13 and R14)
came from runs on the first signed-off cells. The table below gives each of
these findings with the test or run that covers it.

The project holds the first two cells on SKY130, ct_pump_pair and ct_mim_pair,
with variants at the ends of their ranges. Their placement records, their
pytest tests and ``signoff run signoff/sky130.toml`` (DRC, LVS and extraction of
every cell and variant) are in place. No hand model, half-symmetry check,
slice, latch, bench on a slice or fault exists yet, so most findings are not
covered yet.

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
     - Not covered yet. ct_pump_pair is drawn at the first-run size of
       1 um by 0.5 um until the hand model sets it. The hand model with its
       40-seed diode measurement will cover the choice, and the offset rows of
       the offset bench on the extracted slice will hold the result.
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
     - Not covered yet. The latch is one of the remaining primitives on
       SKY130. The energy row of the conversion bench, on the schematic and
       then on the extracted slice, will hold it.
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
     - Not covered yet. The hand model will cover the operating point, and the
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
     - Not covered yet. The clock gate comes with the remaining primitives and
       the slice. The decision row of the conversion bench will hold it, and
       the second reading below adds two rows on conversions that follow an
       out-of-range one.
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
     - Not covered yet. The reset switch of ct_pump_pair still has its gate on
       RST. The hand model will choose the stage circuit, and the stress bench
       on the extracted slice will hold it.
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
     - Not covered yet. The hand model will print the probability, and the dnl
       and inl rows of the linearity loop on SG13G2 will hold the result.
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
     - Not covered yet. The sampler pair is one of the remaining primitives
       and the hand model sizes it. The kickback bench will report the charge
       that the slice takes from VIN and VREF while it tracks.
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
       stage (see Reset of one pump stage below). The stage circuit is the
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
     - Covered. The 18 failing sets are variants under their own names in
       the SKY130 sign-off configuration, beside variants at both ends of
       every range, and drc, lvs and pex pass for all 26 cells in
       ``signoff run signoff/sky130.toml``. The pytest tests build every
       variant and check that it is on the grid with mirrored halves, that a
       wire or pin 1 nm off the grid stops the writer, and that a value just
       past each upper end stops the build. A random draw at a later review
       is a score, not a gate.

Second reading of the plan
--------------------------

A second reading of the plan examined the clock timing at the sampling rate and
at the start of a conversion. Two cases held for the plan. For each, a rule now
stands in the Clock timing section of the Comparator slice page, and a project
row is written into the SKY130 sign-off configuration. Both rows are listed as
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
