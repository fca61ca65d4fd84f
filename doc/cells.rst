Central cells on SKY130
=======================

The two central cells hold the matched devices of a slice. Each is drawn about a vertical axis at x = 0, with
the signal half on the left and the reference half, its mirror image, on the right. Every device is drawn by
the project from the kit's primitive devices sky130_fd_pr__nfet_01v8 and sky130_fd_pr__cap_mim_m3_1, with its
own contacts, substrate tap and via stack. The netlist and the GDS are both written from the cell's placement
record, and neither writer reads the other's output.

The placement record declares a crossover zone for each cell, a band about the axis that only the listed nets
may cross. The nets that cross it in these cells are shared by both halves and drawn symmetric about the axis.

Every coordinate that a generator derives from a parameter (a half width, a computed MIM side, a centred pad) is
snapped to the 5 nm manufacturing grid before it is drawn, and the reference half is the mirror image of the
snapped signal half. The GDS writer stops the build with one error line, and writes nothing, when any shape or
pin has a vertex off the grid. A parameter outside its range stops the build in the same way.

ct_pump_pair
------------

One Dickson pump stage for each side. The diode-connected NMOS runs from node k-1 to node k, the reset switch
beside it shorts the stage while RST is high, and the pump capacitor runs from node k on its top plate (capm)
to the clock phase on its bottom plate (met3), so that the bottom plate's substrate capacitance loads the clock
driver and not the pump node.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_IN, R_IN
     - node k-1 of the signal and reference stage (met2)
   * - S_OUT, R_OUT
     - node k (met1)
   * - S_PHI, R_PHI
     - clock phase on the bottom plate (met2)
   * - RST
     - gate of both reset switches (met2)
   * - VSS
     - substrate ties of every device (met1)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - diode_w, diode_l
     - 1.0 um, 0.5 um
     - w from 0.42 um (the narrowest model bin) to 10 um, l from 0.15 um to 4 um, both on the 5 nm grid
   * - switch_w, switch_l
     - 1.0 um, 0.5 um
     - as for the diode
   * - c_ff
     - 12 fF
     - from 2.645 fF, the smallest cap_mim_m3_1 (1 um square), to 200 fF

The MIM is drawn square, with the side that gives c_ff at the nominal corner from the kit's model,
C = 2 fF/um2 (w + 0.15 um) (l + 0.15 um). The default 12 fF gives 2.3 um. The crossover zone is the band of
plus and minus 0.225 um between the two switches, crossed only by the RST line and the VSS rail.

The table gives the wiring capacitance of each node of the default cell, summed over every coupling
capacitor of ``signoff extract signoff/sky130.toml ct_pump_pair`` (Magic, capacitance only). The MIM and the
transistor junctions are not included, since they come from the device models.

.. list-table::
   :header-rows: 1

   * - Node
     - Signal half
     - Reference half
     - Largest part
   * - node k-1 (S_IN, R_IN)
     - 1.290 fF
     - 1.290 fF
     - 0.657 fF to VSS
   * - node k (S_OUT, R_OUT)
     - 1.991 fF
     - 1.991 fF
     - 0.683 fF to VSS, 0.653 fF to the clock phase
   * - clock phase (S_PHI, R_PHI)
     - 1.456 fF
     - 1.456 fF
     - 0.623 fF to VSS

The two halves extract to equal values. The two pumps couple across the axis by 0.180 fF between the two
nodes k, 0.094 fF between the two nodes k-1 and 0.145 fF between the clock phases. Once one pump has stopped,
each step of the other moves its node k by about 0.18 fF / (12 fF + 2 fF), 1.3 % of that step. No simulation
of this has been run.

ct_mim_pair
-----------

Two mirrored columns of MIM units, one column on each side of the axis, with the units paired row by row.
No net crosses the axis. The bottom plates of a column are joined on met3 into one plate and reached on met2,
and the top plates are joined on met4 at the full plate width. A narrower met4 strap between two plates over
3 um wide would leave two pieces of the wide-metal halo closer than met4.5a allows.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_TOP, R_TOP
     - top plates (met4)
   * - S_BOT, R_BOT
     - bottom plates (met2)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - c_ff
     - 12 fF a unit
     - from 2.645 fF to 200 fF
   * - units
     - 2 a side
     - a whole number from 1 to 32

The cell has no substrate tie, so ``signoff extract signoff/sky130.toml ct_mim_pair`` leaves the plates'
substrate capacitance on an untied node (0.380 fF from each top plate and 1.127 fF from each bottom plate for
the default cell). The same extraction gives 1.329 fF of wiring from the top to the bottom plates of each side,
in parallel with its two units, and the plates couple across the axis by 0.249 fF (top) and 0.325 fF (bottom).

Variants
--------

Beside the default cells, the SKY130 sign-off configuration lists variants that hold the generators at both
ends of their ranges, and the parameter sets of a random draw inside the ranges (seed 20261221) that failed
DRC before the grid and met4 joins above were mended. The Makefile builds each with
``coincidencetiler build --name``, and ``signoff run signoff/sky130.toml`` runs DRC, LVS and extraction on
every one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Built from
   * - ct_pump_pair_smallest
     - ct_pump_pair with diode and switch of 0.42 um by 0.15 um and the smallest MIM (2.65 fF, 1 um square)
   * - ct_pump_pair_large
     - ct_pump_pair with a diode of 3 um by 1 um, a switch of 2 um by 0.5 um and 40 fF
   * - ct_pump_pair_largest
     - ct_pump_pair with diode and switch of 10 um by 4 um and 200 fF
   * - ct_mim_pair_smallest
     - ct_mim_pair with one unit a side of 2.65 fF
   * - ct_mim_pair_quad
     - ct_mim_pair with four units a side of 6 fF
   * - ct_mim_pair_largest
     - ct_mim_pair with 32 units a side of 200 fF
   * - ct_pump_pair_r2, _r3, _r4, _r7, _r12, _r15, _r16, _r19
     - ct_pump_pair with MIM sides that are odd multiples of 5 nm (3.72 fF to 19.65 fF) and device sizes
       from 0.325 um to 3.985 um, many of them odd multiples of 5 nm
   * - ct_mim_pair_r1, _r3 to _r11
     - ct_mim_pair with 2 to 8 units a side of 22.97 fF to 56.08 fF, each plate over 3 um wide

The sizes of each variant stand in the Makefile.
