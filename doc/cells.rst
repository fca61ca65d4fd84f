Central cells
=============

The central cells hold the matched devices of a slice. Each is drawn about a vertical axis at x = 0, with the
signal half on the left and the reference half, its mirror image, on the right. The same cell code draws every
cell on SKY130 and on SG13G2, with the kit as a parameter. Every device is drawn by the project from the kit's
primitive devices, with its own contacts, taps and via stacks.

.. list-table::
   :header-rows: 1

   * - Device
     - SKY130
     - SG13G2
   * - NMOS
     - sky130_fd_pr__nfet_01v8
     - sg13_lv_nmos
   * - PMOS
     - sky130_fd_pr__pfet_01v8
     - sg13_lv_pmos
   * - MIM capacitor
     - sky130_fd_pr__cap_mim_m3_1, between met3 and met4
     - cap_cmim, between Metal5 and TopMetal1
   * - Supply
     - 1.8 V
     - 1.2 V

The netlist and the GDS are both written from the cell's placement record, and neither writer reads the
other's output. The placement record declares a crossover zone for each cell, a band about the axis that only
the listed nets may cross. The nets that cross it in these cells are shared by both halves and drawn symmetric
about the axis.

Kit data
--------

A generator asks for each design rule by its role, such as the contact size, the poly end cap or a metal's
area, and each kit maps the role to the rule under the name that its own DRC deck reports, with its value and
the deck that holds it. A role that a kit has no rule for (the local interconnect on SG13G2, the implant to gate
spacing on SKY130) is listed as absent with the reason, and a generator that asks for it stops with that
reason. A third kit is therefore kit data only, as long as its layer stack is like one of the two. The tests
read every value back from the kit's own files: the KLayout deck and Magic's tech file on SKY130, and on SG13G2
the rule decks, the rule values file sg13g2_tech_default.json that the main deck reads, and Magic's DRC tech
file for the one rule (MIM.i) that only Magic checks. Where one of the kit's tools reads a layout more strictly
than the rule states, the kit data also hold that margin with its source, and the generators draw the rule
and its margin; the one such margin so far is Magic's reading of Via4 on SG13G2 (MIM.i on SG13G2, below).

.. list-table::
   :header-rows: 1

   * - Role
     - SKY130
     - SG13G2
   * - contact size
     - licon.3, 0.17 um
     - Cnt.a, 0.16 um
   * - poly end cap
     - poly.8, 0.13 um
     - Gat.c, 0.18 um
   * - diffusion extension past the gate
     - poly.7, 0.25 um
     - Act.c, 0.23 um
   * - metal1 area
     - m1.6, 0.083 um2
     - M1.d, 0.09 um2
   * - MIM width
     - capm.1, 1 um
     - MIM.a, 1.14 um
   * - MIM area
     - absent
     - MIM.f, 1.3 um2
   * - implant spacing to an NMOS gate
     - absent, nsdm and psdm abut between a transistor and its tap
     - pSD.j, 0.3 um

The layer stacks differ in three ways that the generators follow from the kit data. SKY130 contacts land on
the local interconnect (li), which mcon takes up to met1, while SG13G2 contacts land on Metal1. SKY130 draws
an implant over each diffusion (nsdm or psdm) and over poly contacts (npc), while SG13G2 marks p+ active with
pSD alone. The MIM of SKY130 lies between met3 and met4 and takes via3 on its top plate, while cap_cmim lies
between Metal5 and TopMetal1 and takes Vmim on its top plate, as the kit's own cmim device does. No rule of
the SG13G2 decks checks Vmim, so its cuts keep the TopVia1 rules (TV1.a, TV1.b and TV1.d) with MIM.d around
them. The project's own MIM cut check (MIM.i on SG13G2, below) measures them on every built SG13G2 cell.
Every coordinate that a generator derives from a parameter is snapped to the 5 nm manufacturing grid of both
kits before it is drawn. The GDS writer stops the build with one error line, and writes nothing, when any
shape or pin has a vertex off the grid.

Devices
-------

A transistor is drawn with its gate running vertically, its drain on the left and its source on the right.
Each side has one column of contacts, the gate contact sits above the diffusion and the body tap below it. The
gate contact is placed high enough that a via1 landing pad centred on it clears the source and drain strips.
Between the diffusion and its tap the implants are kept apart as the kit asks. On SKY130 the diffusion's
implant and the tap's implant meet halfway. On SG13G2 the pSD of a substrate tie stands pSD.j (0.3 um) clear of
the NMOS gate, and the pSD of a PMOS reaches pSD.i (0.3 um) past its gate and stops pSD.d1 short of its n-well
tie. A PMOS sits with its tap in an n-well that encloses the diffusion and the tap by the kit's enclosure rules
and is at least the kit's well width.

A MIM capacitor is drawn square. Its bottom plate has a tab on the left where a via takes it down one metal.
The tab is wide enough to keep that via the kit's spacing from the MIM (capm.8 on SKY130, MIM.i on SG13G2).
The top plate metal covers the MIM. On SG13G2 it reaches past the MIM where TopMetal1's width (TM1.a, 1.64 um)
or its enclosure of the Vmim cuts asks for more, by up to 0.25 um on each side for the smallest capacitor. The
side is the one that gives the requested capacitance at the typical corner from the kit's model:

.. list-table::
   :header-rows: 1

   * - Kit
     - Typical capacitance of a w by l MIM
     - Smallest
   * - SKY130
     - 2 fF/um2 (w + 0.15 um) (l + 0.15 um)
     - 2.645 fF, 1 um square (capm.1)
   * - SG13G2
     - 1.5 fF/um2 w l + 0.04 fF/um 2 (w + l)
     - 2.150 fF, 1.145 um square (MIM.f asks 1.3 um2, more than MIM.a's 1.14 um square)

.. list-table::
   :header-rows: 1

   * - Size
     - SKY130
     - SG13G2
   * - transistor w
     - 0.42 um (the narrowest model bin) to 10 um
     - 0.30 um (one contact, Cnt.a with Cnt.c on both sides) to 10 um
   * - transistor l
     - 0.15 um (poly.1a) to 4 um
     - 0.13 um (Gat.a) to 4 um
   * - MIM capacitance
     - 2.645 fF to 200 fF
     - 2.150 fF to 200 fF

Every size must be on the 5 nm grid. A size outside its range stops the build with one error line.

MIM.i on SG13G2
~~~~~~~~~~~~~~~

MIM.i, the spacing from a Via4 cut under the bottom plate to the MIM, has two readings. Magic's DRC tech file
asks 0.81 um, but Magic's GDS input (the "layer via4 VIA4" block of its cifin tech file) grows each Via4 cut by 5 nm
before it measures, so a cut drawn 0.81 um off reads 0.805 um off and fails. The kit data hold that 5 nm as a
reading margin, and the cells draw every Via4 cut at least 0.815 um from the MIM, already on the 5 nm grid: the
bottom plate's tab is 0.62 um wide, and its via column stands 0.6 um (MIM.c) plus 0.215 um from the MIM. No
KLayout deck of the kit checks MIM.i, so the sign-off DRC of SG13G2 does not see it. Nor does it check the size,
spacing or enclosure of the Vmim cuts, which sg13g2_maximal.drc reads only for MIM.h (each MIM covers a
TopVia1 or Vmim cut).

The project's own check, ``make check-mim`` (``python -m coincidencetiler.checks.mim signoff/sg13g2.toml``),
stands in for both. On every cell of the configuration it reads the built GDS and measures the least Euclidean
spacing from a Via4 cut to a MIM against 0.815 um, each Vmim cut against the 0.42 um square of TV1.a, the least
spacing of two Vmim cuts against TV1.b (0.42 um), and their least enclosure by the MIM against MIM.d (0.36 um)
and by TopMetal1 against TV1.d (0.42 um). A missing or unreadable GDS, or one whose top cell is not the cell,
stops it with an error. On the cells as built on 2026-12-22 every one of the 16 SG13G2 cells passes; the 12 that
hold a MIM keep 0.815 um from Via4 to MIM, the smallest keep MIM.d's 0.36 um exactly, and the least TopMetal1
enclosure is 0.46 um (ct_pump_pair_output).

Magic's SG13G2 rules in their default style, drc(fast), as the kit's magicrc loads them (``drc check`` and
``drc catchup`` on each cell read from its GDS), flag nothing on any of the 16 SG13G2 cells as built on
2026-12-22 with the 0.62 um tab. On the cells with the 0.61 um tab before it they flagged MIM.i on each of the
12 that hold a MIM (6 on ct_mim_pair, 96 on ct_mim_pair_largest, 3 on ct_pump_pair). In their drc(full) style
they flag "MiM cap spacing to unrelated metal6" (MIM.e) four times on each MIM, and as often on the kit's own
cmim device placed alone (2.775 um square, from its PCell). The sign-off DRC's MIM.e, TopMetal1 spacing to a
MIM in sg13g2_maximal.drc, passes every cell, and that deck run alone on the kit's cmim reports no error of
any rule. That find stands in signoff/pending as a fault of the kit's Magic rules.

ct_pump_pair
------------

One Dickson pump stage for each side. The diode-connected NMOS runs from node k-1 to node k, the reset switch
beside it shorts the stage while RST is high, and the pump capacitor runs from node k on its top plate to the
clock phase on its bottom plate, so that the bottom plate's substrate capacitance loads the clock driver and
not the pump node. Node k is a metal1 bar laid over both source strips, so that no joint between them is
narrower than the bar when one device is much narrower than the other, and one via stack takes it up to the top
plate. Where the stack would come closer to
its mirror image than the spacing of one of its metals, or could not land inside the top plate, both devices
move out from the axis (on SG13G2, TopMetal1 needs 1.64 um between the two stacks).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - SKY130
     - SG13G2
   * - S_IN, R_IN
     - node k-1 of the signal and reference stage
     - met2
     - Metal2
   * - S_OUT, R_OUT
     - node k
     - met1
     - Metal1
   * - S_PHI, R_PHI
     - clock phase on the bottom plate
     - met2
     - Metal4
   * - RST
     - gate of both reset switches
     - met2
     - Metal2
   * - VSS
     - substrate ties of every device
     - met1
     - Metal1

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - diode_w, diode_l
     - 1.0 um, 0.5 um
     - the transistor range of the kit
   * - switch_w, switch_l
     - 1.0 um, 0.5 um
     - the transistor range of the kit
   * - c_ff
     - 12 fF
     - the MIM range of the kit

The default 12 fF gives a side of 2.3 um on SKY130 and 2.775 um on SG13G2. The crossover zone is the band
between the two switches (plus and minus 0.225 um on SKY130, 0.32 um on SG13G2), crossed only by the RST line
and the VSS rail.

The tables give the wiring capacitance of each node of the default cell, summed over every coupling capacitor
of ``signoff extract signoff/KIT.toml ct_pump_pair`` (Magic, capacitance only). The MIM and the transistor
junctions are not included, since they come from the device models.

.. list-table:: SKY130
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

On SKY130 the two pumps couple across the axis by 0.180 fF between the two nodes k, 0.094 fF between the two
nodes k-1 and 0.145 fF between the clock phases. Once one pump has stopped, each step of the other moves its
node k by about 0.18 fF / (12 fF + 2 fF), 1.3 % of that step. No simulation of this has been run.

.. list-table:: SG13G2
   :header-rows: 1

   * - Node
     - Signal half
     - Reference half
     - Largest part
   * - node k-1 (S_IN, R_IN)
     - 0.966 fF
     - 0.966 fF
     - 0.549 fF to VSS
   * - node k (S_OUT, R_OUT)
     - 1.948 fF
     - 1.948 fF
     - 0.836 fF to VSS, 0.425 fF to the other half's node k, 0.405 fF to the clock phase
   * - clock phase (S_PHI, R_PHI)
     - 1.390 fF
     - 1.390 fF
     - 0.711 fF to VSS

On SG13G2 the two halves also extract to equal values. The two nodes k couple across the axis by 0.425 fF,
more than twice the SKY130 figure, almost all of it between the two TopMetal1 top plates, which face each other
2.02 um apart. Once one pump has stopped, each step of the other moves its node k by about 0.425 fF / (12 fF +
2 fF), 3 % of that step. The nodes k-1 couple by 0.065 fF and the clock phases by 0.230 fF. No simulation of
this has been run.

One figure was compared with a hand calculation. The Metal5 bottom plate of S_PHI is 4.595 um by 3.975 um
(18.27 um2, 17.14 um of perimeter). Magic's nominal coefficients for Metal5 to substrate in the kit's
extraction rules (7.136 aF/um2 and 27.527 aF/um) give 0.602 fF, against the 0.711 fF extracted from S_PHI to
VSS. The difference is the Metal4 strip under the plate's tab, less the fringe that the mirror plate takes
across the axis.

ct_mim_pair
-----------

Two mirrored columns of MIM units, one column on each side of the axis, with the units paired row by row. No
net crosses the axis. The bottom plates of a column are joined into one plate on the bottom plate metal and
reached one metal down, and the top plates are joined at the full plate width. On SKY130 a narrower met4 strap
between two plates over 3 um wide would leave two pieces of the wide-metal halo closer than met4.5a allows. On
SG13G2 the units of a column stand 1.32 um apart, more than MIM.b's 0.6 um, so that the Via4 cuts of two
neighbouring bottom plate tabs keep V4.b.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
     - SKY130
     - SG13G2
   * - S_TOP, R_TOP
     - top plates
     - met4
     - TopMetal1
   * - S_BOT, R_BOT
     - bottom plates
     - met2
     - Metal4

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - c_ff
     - 12 fF a unit
     - the MIM range of the kit
   * - units
     - 2 a side
     - a whole number from 1 to 32

The cell has no substrate tie, so ``signoff extract signoff/KIT.toml ct_mim_pair`` leaves the plates'
substrate capacitance on an untied node. On SKY130 that is 0.380 fF from each top plate and 1.127 fF from each
bottom plate for the default cell. The same extraction gives 1.329 fF of wiring from the top to the bottom
plates of each side, in parallel with its two units, and the plates couple across the axis by 0.249 fF (top)
and 0.325 fF (bottom). On SG13G2 the default cell leaves 0.465 fF from each top plate and 1.225 fF from each
bottom plate on the untied node, 0.667 fF of wiring from top to bottom plate on each side, and 0.480 fF (top)
and 0.468 fF (bottom) across the axis, where the bottom plates stand 0.94 um apart and the top plates 2.02 um.

ct_pfet_pair
------------

Two mirrored PMOS transistors in one n-well, with their body ties on one rail across the axis. The two wells
meet on the axis and merge, and each implant is joined across the axis, since the two halves' implants would
otherwise stand closer than their spacing (pSD.b on SG13G2). The cell holds the PMOS generator to DRC and LVS
on both kits until the latch and the arbiter use it.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_D, S_G, S_S, R_D, R_G, R_S
     - drain, gate and source of the signal and reference transistor (metal1)
   * - B
     - n-well ties of both transistors (metal1)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - w, l
     - 1.0 um, 0.5 um
     - the transistor range of the kit

The table gives the wiring capacitance of each node of the default cell from ``signoff extract
signoff/KIT.toml ct_pfet_pair`` (Magic, capacitance only). The cell has no substrate tie, so part of each figure lies on an untied node. The two halves
extract to equal values on both kits.

.. list-table::
   :header-rows: 1

   * - Node
     - SKY130
     - SG13G2
     - Across the axis (SKY130, SG13G2)
   * - drain (S_D, R_D)
     - 0.263 fF
     - 0.126 fF
     - none
   * - gate (S_G, R_G)
     - 0.346 fF
     - 0.265 fF
     - 0.029 fF, 0.012 fF
   * - source (S_S, R_S)
     - 0.306 fF
     - 0.141 fF
     - 0.115 fF, 0.041 fF
   * - well tie (B)
     - 1.255 fF
     - 0.602 fF
     -

Each transistor's source faces the axis, so the two sources couple more than the drains.

Variants
--------

Beside the default cells, each sign-off configuration lists variants that hold the generators at both ends of
their ranges. On SKY130 it also lists the parameter sets of a random draw inside the ranges (seed 20261221)
that failed DRC before the grid and met4 joins above were mended, and on SG13G2 one set of sizes and MIM sides
that are odd multiples of the 5 nm grid. Both list ct_pump_pair_uneven, a narrow diode beside a wide switch. The
Makefile builds each with ``coincidencetiler build --name``, and
``signoff run`` runs DRC, LVS and extraction on every one. The sizes of each variant stand in the Makefile.
Both kits also list ct_pump_pair_stage and ct_pump_pair_output, the stage and output cells that the benches of
the hand model chain into two six-stage pumps, and SG13G2 lists ct_pump_pair_output_small, the output cell of its
chosen point (see the Hand model page).

.. list-table:: SKY130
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
   * - ct_pfet_pair_smallest, _largest, _odd
     - ct_pfet_pair at 0.42 um by 0.15 um, 10 um by 4 um, and 1.005 um by 0.155 um
   * - ct_pump_pair_uneven
     - ct_pump_pair with a diode of 0.42 um by 0.45 um beside a switch of 9.76 um by 2.925 um, and 51.13 fF
   * - ct_pump_pair_stage, ct_pump_pair_output
     - ct_pump_pair with a diode of 2 um by 1 um and a switch of 1 um by 0.5 um, at 96 fF and 192 fF
   * - ct_pump_pair_r2, _r3, _r4, _r7, _r12, _r15, _r16, _r19
     - ct_pump_pair with MIM sides that are odd multiples of 5 nm (3.72 fF to 19.65 fF) and device sizes
       from 0.325 um to 3.985 um, many of them odd multiples of 5 nm
   * - ct_mim_pair_r1, _r3 to _r11
     - ct_mim_pair with 2 to 8 units a side of 22.97 fF to 56.08 fF, each plate over 3 um wide

.. list-table:: SG13G2
   :header-rows: 1

   * - Cell
     - Built from
   * - ct_pump_pair_smallest
     - ct_pump_pair with diode and switch of 0.3 um by 0.13 um and the smallest MIM (2.15 fF, 1.145 um square)
   * - ct_pump_pair_largest
     - ct_pump_pair with diode and switch of 10 um by 4 um and 200 fF
   * - ct_pump_pair_odd
     - ct_pump_pair with a diode of 1.005 um by 0.505 um, a switch of 0.715 um by 0.135 um and 16.02 fF
       (3.215 um square)
   * - ct_mim_pair_smallest
     - ct_mim_pair with one unit a side of 2.15 fF
   * - ct_mim_pair_largest
     - ct_mim_pair with 32 units a side of 200 fF (11.495 um square, so M5.f holds between the columns)
   * - ct_mim_pair_odd
     - ct_mim_pair with three units a side of 25.93 fF (4.105 um square)
   * - ct_pfet_pair_smallest, _largest, _odd
     - ct_pfet_pair at 0.3 um by 0.13 um, 10 um by 4 um, and 1.005 um by 0.135 um
   * - ct_pump_pair_uneven
     - ct_pump_pair with a diode of 0.3 um by 0.45 um beside a switch of 9.76 um by 2.925 um, and 51.13 fF, a
       set of a random draw inside the ranges (seed 20261224) whose node k bar once met the switch's source
       strip in a 0.14 um neck (M1.a)
   * - ct_pump_pair_stage, ct_pump_pair_output, ct_pump_pair_output_small
     - ct_pump_pair with a diode of 4 um by 2 um and a switch of 1 um by 0.5 um, at 48 fF, 96 fF and 64 fF
