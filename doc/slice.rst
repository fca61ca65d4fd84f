Comparator slice
================

A slice is one level of the flash quantiser. It samples VIN and its own
threshold VREF on a matched pair of hold capacitors, turns each held voltage
into a ramp with an N-stage Dickson pump clocked by CLK_VTC, and asserts D or
DB according to which ramp crosses VDD first. The circuit follows "A 0.36-V
5-MS/s Time-Mode Flash ADC With Dickson-Charge-Pump-Based Comparators in 28-nm
CMOS" (sections II and III).

The slice is not built yet. This page gives the rules that its benches and the
clock inputs of the array keep to.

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
       edge
   * - VREF
     - input
     - Threshold of the slice, tracked and held in the same way as VIN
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
