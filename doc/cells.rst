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

A generator asks for each design rule by its role, such as the contact size, the poly end cap or a metal's area,
and each kit maps the role to the rule under the name that its own DRC deck reports, with its value and the deck
that holds it. A role that a kit has no rule for (the local interconnect on SG13G2, the implant to gate spacing on
SKY130) is listed as absent with the reason, and a generator that asks for it stops with that reason. A third kit
is therefore kit data only, as long as its layer stack is like one of the two. The tests read every value back from
the kit's own files: the KLayout deck sky130A_mr.drc, the kit's older deck sky130A.lydrc for the npc rules licon.15
and npc.4 (npc on SKY130, below) and Magic's tech file on SKY130, and on SG13G2 the rule decks, the rule values
file sg13g2_tech_default.json that the main deck reads, and Magic's DRC tech file for the one rule (MIM.i) that
only Magic checks. Where one of the kit's tools reads a layout more strictly than the rule states, the kit data
also hold that margin with its source, and the generators draw the rule and its margin; the one such margin so far
is Magic's reading of Via4 on SG13G2 (MIM.i on SG13G2, below).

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

A transistor is drawn with its gate running vertically, its drain on the left and its source on the right. Each
side has one column of contacts, the gate contact sits above the diffusion and the body tap below it. The gate
contact is placed high enough that a via1 landing pad centred on it clears the source and drain strips. On SKY130
the npc about it encloses the contact by 0.1 um (licon.15) and stays 0.09 um (npc.4) clear of the gate, so an NMOS
gate contact stands at least 0.19 um above the diffusion, as licon.14 also asks. Between the diffusion and its tap
the implants are kept apart as the kit asks. On SKY130 the diffusion's implant and the tap's implant meet halfway.
On SG13G2 the pSD of a substrate tie stands pSD.j (0.3 um) clear of the NMOS gate, and the pSD of a PMOS reaches
pSD.i (0.3 um) past its gate and stops pSD.d1 short of its n-well tie. A PMOS sits with its tap in an n-well that
encloses the diffusion and the tap by the kit's enclosure rules and is at least the kit's well width.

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
12 that hold a MIM (6 on ct_mim_pair, 96 on ct_mim_pair_largest, 3 on ct_pump_pair).

The kit's Magic rules and its KLayout rules disagree on MIM.e. In their drc(full) style the Magic rules flag
"MiM cap spacing to unrelated metal6" (MIM.e) four times on each MIM, and as often on the kit's own cmim device
placed alone (2.775 um square, from its PCell). The MIM.e of sg13g2_maximal.drc, TopMetal1 spacing to a MIM,
passes every cell, and that deck run alone on the kit's cmim reports no error of any rule. Sign-off's DRC runs
the KLayout rules and not Magic's SG13G2 rules, so no row of signoff/pending holds this difference.

npc on SKY130
~~~~~~~~~~~~~

The nitride poly cut (npc) must enclose every poly contact by 0.1 um (licon.15) and keep 0.09 um from every gate
(npc.4). The KLayout deck that sign-off's SKY130 DRC runs, sky130A_mr.drc, checks npc about a poly contact only
inside areaid:core (licon.6, 0.045 um), which no cell of the project draws, and holds no npc.4. Magic ignores npc
in a GDS that it reads, since it makes its own from the poly contacts when it writes one. The kit's older deck,
sky130A.lydrc, holds both rules among its front-end rules, which it leaves off unless FEOL is set in it.

The project's own check, ``make check-npc`` (``python -m coincidencetiler.checks.npc signoff/sky130.toml``),
stands in for both. On every cell of the configuration it reads the built GDS and measures the least enclosure of
each poly contact (licon over poly) by npc against licon.15, and the least Euclidean spacing from npc to a gate
(poly over diffusion) against npc.4. A poly contact outside every npc is a fault, and a missing or unreadable GDS,
or one whose top cell is not the cell, stops it with an error. On the cells as built on 2026-12-24, 47 of the 61
SKY130 cells hold a poly contact, and every one of them passes with an enclosure of exactly 0.1 um. The least
spacing to a gate is 0.09 um, on each cell with an NMOS whose gate contact stands at licon.14's 0.19 um.

On the same cells, sky130A.lydrc with FEOL set (in a copy outside the project) flags no front-end rule, and
sky130A_mr.drc with its front-end, back-end and grid rules on flags nothing. sky130A.lydrc flags m3.3ab and m4.5ab
(0.4 um from met3 or met4 wider than 3 um) on 17 cells, 82 edge pairs in all. Each pair lies on one line, where
the wide part of a shape meets a narrower part of the same shape, 0 um apart. The same rules in sky130A_mr.drc
(m3.3cd and m4.5ab), which find the wide parts edge by edge, flag none of them.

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

Slice primitives
----------------

The latch pair, the enable pair, the clock gate pair and the arbiter are transistor circuits of the slice's
logic, drawn by one row builder (``coincidencetiler.primitives.logic``) from a list of the signal half's
transistors. Each side is one row: the NMOS devices beside the axis on a VSS rail that runs across it, and the
PMOS devices outside them in one n-well on a VDD rail of their own. Every body is on its supply. The implants
of each group are drawn as one shape, and the NMOS ones reach the axis and merge with their mirror image. Each
drain, source and gate rises on a metal2 column of its own to a metal3 track of its net in the channel above the
row, so that no two columns or tracks meet. A source or drain on the row's own supply is strapped down to its tap
in metal1 instead. The gate's column stands one column pitch beside the drain's, reached by a metal1 strip at
the height of the gate contact. The VDD rails of the two sides are joined by a VDD track across the whole cell,
and each net shared by both halves (CLK_SMP, CLK_VTC, VDD) has one track, symmetric about the axis, with its pin on
the axis, so CLK_VTC reaches both sides on branches of equal length, layers and vias.

A net of the reference half used in the signal half's list crosses the axis. Only the arbiter has such nets, the
cross-coupled outputs S_O and R_O. Outside the crossover zone each runs on one track of a set of four, S_O on the
second and R_O on the third on the signal side, and their mirror images on the reference side. Inside the zone
(three column pitches either side of the axis) S_O climbs to the fourth track and R_O drops to the first, so that
both take two metal2 jogs, three metal3 runs and four via2 of equal lengths and cross each other once. Every
shape outside the crossover is the mirror image of its partner, which the tests check for every cell and
variant.

The row builder draws the routing at the kit's own widths: metal2 columns wide enough to enclose via1 and via2
(0.28 um on SKY130, 0.2 um on SG13G2) at a pitch of that width and the metal2 spacing, and metal3 tracks that
enclose via2 (0.33 um, 0.2 um), stretched where a track would fall under the metal3 area rule. Single rows keep
every cell clean for any set of sizes inside the ranges, at the cost of area.

The row builder also draws MIM capacitors, which the pump chain's cells need. A capacitor of the signal half is
given by its value and its two nets, and each is drawn from the kit's MIM device in one row above the metal3
tracks, outside the axis band, side by side from the axis outwards and mirrored like every device. Each plate
runs down in its own metal to a landing row between the tracks and the capacitors, where a via stack takes it to
metal4, and a metal4 column drops onto the plate's track with a via3. The landings keep the kit's distance from
every MIM (MIM.i on SG13G2). A gate, plate or source on VSS away from the NMOS rail reaches a VSS track, which a
metal2 column on the axis feeds from the rail. The pump chain's cells (ct_stage_pair, ct_output_pair and
ct_sampler_pair) are described with their circuits on the Comparator slice page.

ct_latch_pair
-------------

The signal and reference latches, one a side. Each is an auto-zeroed detector. A MIM coupling capacitor runs from
the first stage's input S_X (top plate) to the plate node S_P (bottom plate, driven, to keep its substrate
capacitance off S_X). While CLK_SMP is low, a transmission gate of two devices in series (against leakage at
ff_hot) joins S_X to the first stage's output S_Y1, so the stage settles at its own switching point, and S_P sits
on VDD. When CLK_SMP rises, the switch opens two gate delays later and S_P moves from VDD to RAMP two gate delays
after that, through a transmission gate. S_X then falls by the coupling ratio times VDD less the ramp, and returns
to the stored switching point when RAMP returns to VDD, whatever the stage's own threshold. A NOR of S_Y1 and the
inverted CLK_SMP gives the gain of the second stage and draws no current while CLK_SMP is low. It sets a latch,
QB = not (Y or TRIP and CLK_SMP), so TRIP rises at the first crossing and holds until CLK_SMP falls, however far
the ramp falls back. The first stage sits on a header gated by TRIP and a footer gated by QB, so the trip turns it
off, and a pull-down gated by TRIP and CLK_SMP holds S_Y1 low after the trip and lets it go as CLK_SMP falls,
before the switch joins it to S_X.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_RAMP, R_RAMP
     - the filtered ramps, each on its side's filter node (metal3)
   * - S_TRIP, R_TRIP
     - high from the first crossing of VDD until CLK_SMP falls (metal3)
   * - CLK_SMP
     - sample clock, shared, pin on the axis (metal3); low is the auto-zero
   * - VDD, VSS
     - supply

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default, SKY130
     - Default, SG13G2
     - Range
   * - first_wn, first_wp, first_l
     - 1 um, 3 um, 0.15 um
     - 0.5 um, 1 um, 0.5 um
     - the transistor range of the kit
   * - limit_wn, limit_wp, limit_l (footer and header)
     - 2 um, 4 um, 0.15 um
     - 1 um, 1 um, 0.5 um
     - the transistor range of the kit
   * - switch_w, switch_l
     - 0.42 um, 0.15 um
     - 0.3 um, 0.13 um
     - the transistor range of the kit
   * - cc_ff
     - 26 fF
     - 19 fF
     - the kit's smallest MIM to 100 fF
   * - logic_wn, logic_wp, logic_l
     - 0.42 um, 0.84 um, 0.15 um
     - 0.3 um, 0.6 um, 0.13 um
     - the transistor range of the kit

The bench latch (benches/latch.sp) drives each latch through a model of its own pump's output, so that the charge
that a latch dumps or draws lands on its own ramp. On each side a source at the pump's asymptote V_S drives
Cout (96 fF on SKY130, 64 fF on SG13G2) through R_S, and the hand model's filter of 50 kohm into 40 fF leads
to RAMP through a 0 V source, which measures the latch's charge. CLK_SMP is low for 20 ns and high for 80 ns,
twice, and the second conversion is judged. While CLK_SMP is low, bench switches hold Cout and the filter node
at the held input, the lowest level of the range (0.3 V on SKY130, 0.1 V on SG13G2), and at the rising edge
the source steps to V_S. V_S is set at every corner so that the ramp rises at VDD as the chain does near VDD
at ss_cold (18 mV/ns on SKY130, 5 mV/ns on SG13G2), and R_S (250 kohm, 140 kohm) puts the unloaded crossing
about 40 ns after CLK_SMP rises. One nanosecond after a TRIP output reaches 90 % of VDD its Cout is switched
to 60 mV below VDD, as the ramp of a stopped pump falls back. A first run with the reference side converting
1 mV more and a second with both equal give the time gain and the trip difference referred to the input. The
same pair of runs at ten times the slope (R_S / 10, started 35 ns after CLK_SMP rises so that it crosses when
the slow ramp does) splits that difference into a static part and a delay part. A run with ``--at settle=1``
compares the trip times after an underrange and after an overrange conversion with 20 ns and with 200 ns of
reset. The charge that each latch pushes onto its filter node as CLK_SMP rises, and the step that this makes
against a copy of the signal side's network that carries no latch, come from the judged run. The script
benches/latch_figures.py turns the deck's log and raw file into the figures. Its rows hold the latch pair's
budget (architecture, Latch) and are stretch rows while they are missed. The deck benches/latch_hold.sp, the
earlier form of the bench with both RAMP pins on ideal ramps, keeps the two functional rows, latch_held and
latch_current_after. Its CLK_SMP is low only until 0.5 ns, so the detector starts from its zeroed operating
point, and its other figures are not the latch's.

.. list-table:: ct_latch_pair, extracted cell, latch bench of ``signoff run``; tt, ss_cold, ss_hot, ff_cold, ff_hot
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
     - Budget, SKY130 and SG13G2
   * - trip difference, sigma of 40 seeds at tt
     - 20.59 mV
     - 6.24 mV
     - 2.0 mV, 1.8 mV
   * - delay from the crossing to TRIP (ns)
     - 6.5, 18.3, 7.0, 8.0, 10.1
     - 8.3, 21.2, 14.8, 4.3, 0.7
     - 5 ns
   * - pair energy per conversion (pJ)
     - 6.04, 1.52, 3.85, 12.50, 24.41
     - 1.97, 0.95, 1.20, 3.63, 4.30
     - 2.5 pJ, 2.0 pJ
   * - trip shift after 20 ns of reset (mV)
     - 0.24, 35.69, 0.41, 0.17, 1.13
     - 0.20, 8.85, 0.43, 0.21, 0.85
     - 0.5 mV
   * - charge pushed onto the filter node as the plate moves (fC)
     - 29.5, 19.0, 25.9, 34.3, 34.0
     - 17.0, 12.2, 14.1, 20.1, 19.6
     -
   * - step of the filter node at that time (mV)
     - 462, 269, 385, 583, 598
     - 289, 185, 217, 362, 361
     -
   * - charge drawn from the filter node until TRIP (fC)
     - 40.9, 35.7, 36.7, 48.4, 46.1
     - 27.2, 23.1, 24.1, 30.5, 29.3
     -
   * - capacitance on RAMP (fF)
     - 43.7, 43.1, 47.5, 44.7, 39.3
     - 40.0, 39.7, 40.9, 40.9, 36.4
     - part of the 40 fF filter
   * - TRIP held while the ramp falls back
     - 1, 1, 1, 1, 1
     - 1, (none), 1, 1, 1
     - 1
   * - current a side after the trip (uA)
     - 0.29, (none), 0.23, 0.65, 1.36
     - 0.24, (none), 0.92, 0.21, 0.24
     - 1 uA
   * - largest terminal voltage with RAMP above VDD (V)
     - 1.90, 1.85, 1.74, 2.09, 2.13
     - 1.25, 1.17, 1.15, 1.36, 1.36
     -
   * - largest junction forward bias with RAMP above VDD (mV)
     - 101, 233, 115, 113, 145
     - 54, 100, 71, 36, 39
     -

The table gives the extracted cell's figures from ``signoff run signoff/sky130.toml`` and ``signoff run
signoff/sg13g2.toml``, whose latch bench runs every corner, 40 samples at tt and the settle runs. The cell misses
the budget on both kits, and signoff/pending lists each miss. Where the trip comes too late for the ramp to fall
back before CLK_SMP falls (ss_cold), the bench prints neither the hold nor the current after it, marked (none).
The hold deck's rows latch_held and latch_current_after are met at every corner on both kits. On the schematic of
the same cell, the same bench at tt (``signoff sim signoff/KIT.toml latch --corner tt --schematic``) gave
1.59 ns, 3.04 pJ and 8.9 fF on SKY130 and 1.36 ns, 0.84 pJ and 12.3 fF on SG13G2 (delay, pair energy and
capacitance on RAMP), so most of the miss in delay and charge comes from the layout (Layout, below).

Detector study
~~~~~~~~~~~~~~

Three detectors were run on the schematic through a model of the pump's output: on each side V_S through
144 kohm into 64 fF and the filter of 50 kohm into 40 fF, started from the held input (0.1 V on SG13G2, 0.3 V on
SKY130), with V_S set so that the ramp near VDD rises at 15, 5 and 25 mV/ns (SG13G2) or 30, 18 and 40 mV/ns
(SKY130) at tt, the ss corners and the ff corners. CLK_SMP is low for 20 ns and high for 80 ns, twice, and the
delay is taken on both conversions. The trip difference is the time between the two TRIP outputs times the
ramp's slope at VDD, over 40 fixed seeds at tt. The runs used plain ngspice on decks outside the sign-off
configuration: benches/latch_study_az_sg13g2.sp (the auto-zeroed detector, sizes on its .param line) and
benches/latch_study_biased_sg13g2.sp (the biased comparator), each with the runner's corner substitutions
written in its opening comment, and the drawn netlist of ct_latch_pair in place of the inline detector for the
rows marked drawn. The figures of the follower-shifted comparator come from the latch bench above on its
extracted cell (``signoff sim signoff/KIT.toml latch --corner tt,ss_cold,ff_hot`` and 40 samples at tt).

.. list-table:: Detector candidates; delay and pair energy at tt, ss_cold, ss_hot, ff_cold, ff_hot
   :header-rows: 1

   * - Candidate
     - Kit
     - Delay, ns
     - Pair energy, pJ
     - Trip difference, 40 seeds, tt
   * - follower-shifted comparator on long sinks gated by ON (the previous cell), extracted
     - SKY130
     - 11.9, 17.3, -, -, 11.0
     - 3.73, 2.62, -, -, 5.89
     - 7.92 mV (static 6.89, delay 1.84)
   * - the same, extracted
     - SG13G2
     - 15.0, 16.7, -, -, 18.1
     - 2.60, 1.75, -, -, 4.13
     - 6.82 mV (static 6.81, delay 0.15)
   * - the same comparator on a shared beta-multiplier bias with a 0.3 um by 9 um NMOS for its resistor, started by
       CLK_SMP, 2.0 uA to 4.2 uA a side over the corners, schematic
     - SG13G2
     - 11.3, 14.6, 23.0, 7.7, 12.8
     - 1.12, 0.92, 0.90, 1.56, 1.65
     - 9.99 mV
   * - auto-zeroed detector, coupling capacitor 10 fF, first stage 0.5/1/0.5 um, footer and header 1/1/0.5 um;
       delay and energy from a run of one side, its energy doubled
     - SG13G2
     - 1.25, 3.18, 1.99, 0.82, 0.95
     - 0.70, 0.30, 0.46, 1.28, 1.34
     - 2.59 mV
   * - the same with 19 fF and a NOR of 0.6/1.2/0.5 um
     - SG13G2
     -
     -
     - 1.38 mV
   * - **drawn**: the same with the pull-down released by CLK_SMP
     - SG13G2
     - 1.21, 2.99, 2.05, 0.76, 0.86
     - 0.63, 0.27, 0.42, 1.16, 1.19
     - 1.70 mV
   * - auto-zeroed detector, first stage 0.42/1.5/0.15 um, header 1/2 um, footer 0.42/2 um, 26 fF, its pull-down
       on TRIP alone
     - SKY130
     - 1.86, 8.21, 2.91, 1.24, 1.44
     - 0.58, 0.24, 0.44, 0.90, 1.39
     - 6.40 mV
   * - **drawn**: first stage 1/3/0.15 um, footer and header 2/4/0.15 um, 26 fF
     - SKY130
     - 0.82, 3.08, 0.87, 0.99, 1.23
     - 2.34, 0.21, 1.60, 4.92, 9.55
     - 7.29 mV
   * - auto-zeroed detector with a high switching point, its switch a PMOS alone; one side, its energy doubled
     - SKY130
     - 5.7 to 9.7 at ss_cold
     - 2.2 to 3.4 at ff_hot
     -

The auto-zeroed detector is chosen. It is the only candidate that met the SG13G2 latch budget on the schematic
(1.70 mV against 1.8 mV, 3 ns at most against 5 ns, 1.2 pJ at most against 2.0 pJ), while both comparators are
set by the static mismatch of their followers and pair, as R40 of the design review predicts, and the biased one
is slower still. On SKY130 it is not met on the schematic either, for a reason of the kit. At ss_cold VDD is
1.62 V and the NMOS and PMOS thresholds at -40 C add to about as much, so the first stage at its switching
point runs in weak inversion and neither device of the switch conducts well at mid-rail: with the smaller first
stage the switch left S_X and S_Y1 110 mV apart after the 20 ns reset, and the detector tripped 7.5 ns and
8.8 ns after the crossing on the two conversions. The drawn SKY130 sizes settle at ss_cold and trip within
3.1 ns, but the current at the switching point follows the corner, so the pair takes 9.55 pJ at ff_hot (R41).
The high switching point with a PMOS switch keeps S_X above -0.11 V at every corner, but trips 5.7 ns to 9.7 ns
after the crossing at ss_cold. Smaller first stages, a single switch device (whose leakage made it trip before
the crossing at ff_hot), a longer first stage (4.1 mV over 24 seeds, 12 ns at ss_cold) and a larger NOR gate
(2.33 mV) were also run.

When the plate moves, S_X falls below VSS at the lowest levels: to -0.18 V on SG13G2 and -0.5 V on SKY130 at
ff_cold in the schematic runs, where the switch's NMOS junction and channel see it. The settle row measures
what the history leaves.

Layout
~~~~~~

The cells are built by the row builder of the slice primitives, which runs every net on its own metal3 track over
the row. After extraction (Magic, capacitance only) S_X carries about 14 fF (SG13G2) and 17.5 fF (SKY130) of
wiring beside its coupling capacitor, S_Y1 13 fF and 28 fF, and S_X couples to S_Y1 by 4.4 fF and 4.1 fF and S_Y1
to Y by 10.3 fF and 6.9 fF. Through the first stage's gain the coupling to S_Y1 holds S_X nearly still when the
plate moves, so the plate's charge goes to the filter node instead (17 fC to 27 fC, a step of 290 mV to 420 mV)
and the first stage stays near its switching point through the conversion. The extracted cell's energy follows
from that (hand count below), and its trip comes late. Four orders of the tracks were tried on SG13G2 by naming
the nets (the builder lays the tracks in name order), each run at tt with the latch bench on the extracted cell:
the names of the cell as drawn gave 8.3 ns, Y and the pull-down node renamed to fall elsewhere 10.0 ns, S_Y1
moved beside CLK_SMP a trip before the crossing, S_Y1 beside the footer and header nodes 15 ns. Twice the first
stage's current with 30 fF gave 18.5 ns at ss_cold and 6.4 pJ at ff_hot. S_X also couples to CKB by 0.88 fF and to
CK1 by 0.53 fF, and these nets change state between the auto-zero and the trip, so the stored point moves. With
both set to 0.7 fF in a copy of the extracted SG13G2 netlist, the probe harness gave 4.8 ns against 6.9 ns at tt
and 15.7 ns against 23.4 ns at ss_cold. A layout that keeps S_X and S_Y1 short and apart, away from the single
row, with equal coupling to the two clocks of the switch, is the next attempt.

Two figures were compared once by hand. The static part of the follower-shifted comparator's trip difference,
6.89 mV on SKY130 and 6.81 mV on SG13G2 (the split of the bench above, 40 seeds at tt), against the kit's pair
coefficient and the drawn sizes: on SG13G2, 5.15 mV um over the root of 1.5 um by 2 um gives 2.97 mV for the
followers and over the root of 4 um by 1 um 2.58 mV for the pair, 3.93 mV for one latch and 5.56 mV for the
difference of two; on SKY130, 5.35 mV um over the root of 4 um by 1 um for both gives 5.35 mV. The hand figures
are 18 % and 22 % under the simulated ones, in the same sense; they leave out the mirror load. The energy of the
extracted SG13G2 pair at tt, 1.97 pJ, against a count of its charge: the first stage at its switching
point draws 6.75 uA (dc operating point of the drawn sizes, tt), 0.16 pJ a side over the 20 ns of auto-zero;
the nets that swing once each way per period (CKB, CK1, CK2, CK2B, QB, TRIP, Y and half of CLK_SMP) carry
149 fF a side in the extraction, 0.21 pJ a side at 1.2 V; and with S_X held near its switching point the first
stage keeps drawing about its current for the 40 ns to 48 ns up to the trip, 0.35 pJ a side. That is 1.44 pJ
for the pair, 0.73 of the simulated figure.

ct_enable_pair
--------------

Two static flip-flops with asynchronous clear, one a side, with D tied high inside, clocked by CLK_SMP and
cleared by their latch. The master is a pass device from VDD into a NAND2 with the inverted clear, held by a
clocked inverter while CLK_SMP is high. The slave passes the master while CLK_SMP is high into a NOR2 with the
clear, and is held by a clocked inverter while CLK_SMP is low. While CLR is high EN is low, the master holds a
cleared state, and the next rising edge of CLK_SMP with CLR low sets EN.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_CLR, R_CLR
     - clear, the latch's TRIP (metal3)
   * - S_EN, R_EN
     - enable of each pump (metal3)
   * - CLK_SMP
     - clock, shared, pin on the axis (metal3)
   * - VDD, VSS
     - supply

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - logic_wn, logic_wp
     - 2.5 um, 5.0 um
     - the transistor range of the kit
   * - logic_l
     - 0.15 um on SKY130, 0.13 um on SG13G2
     - the transistor range of the kit

The routing of the row puts 12 fF to 17 fF on every inner net, so the extracted clock-to-output is 1.6 to 1.9
times the schematic one, and the devices are sized up until the gain became small. The bench enable
(benches/enable.sp) loads EN with 45 fF, the input of the extracted ct_clock_gate_pair (34 fF on SKY130 and
42 fF on SG13G2) with a margin, and drives CLK_SMP and CLR with 100 ps edges. The table gives the slower side
at each corner from ``signoff sim`` of that bench on the extracted cell. EN stayed low at every corner from CLR
falling with CLK_SMP low until the next rising edge.

.. list-table:: Clock-to-output and clear-to-output, extracted cell (ps)
   :header-rows: 1

   * - Corner
     - SKY130, CLK_SMP to EN
     - SKY130, CLR to EN
     - SG13G2, CLK_SMP to EN
     - SG13G2, CLR to EN
   * - tt
     - 405.5
     - 88.5
     - 315.2
     - 76.2
   * - ss_cold
     - 617.0
     - 99.1
     - 485.7
     - 105.5
   * - ss_hot
     - 554.1
     - 123.0
     - 492.1
     - 108.8
   * - ff_cold
     - 296.9
     - 69.1
     - 214.9
     - 59.3
   * - ff_hot
     - 309.1
     - 83.8
     - 235.4
     - 63.8

The least setup time of the slice (Comparator slice page, section Clock timing) is set from the slowest
clock-to-output. Over 20 fixed-seed mismatch samples of the extracted cell at tt, in a run of the bench outside the sign-off
configurations, which hold no mismatch row for it, EN of the two sides rose
2.8 ps (SKY130) and 2.9 ps (SG13G2) apart in RMS, at most 6.4 ps and 5.5 ps.

ct_clock_gate_pair
------------------

For each pump a NAND3 of CLK_VTC, CLK_SMP and the enable drives PHI1 through an inverter, and a NAND3 of the
inverted CLK_VTC, CLK_SMP and the enable drives PHI2. Both phases are therefore low while CLK_SMP is low (the
pump is held) and while EN is low (the pump has stopped), and since CLK_SMP rises while CLK_VTC is low, the
first edge of a conversion raises PHI2 once EN is set. Each driver is driver_fingers parallel inverters. CLK_VTC
enters on the axis and reaches both sides on one symmetric track, and the inverter of CLK_VTC is repeated on
each side.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_EN, R_EN
     - enable of each pump (metal3)
   * - S_PHI1, S_PHI2, R_PHI1, R_PHI2
     - the two phases of each pump, to the bottom plates of its capacitors (metal3)
   * - CLK_VTC, CLK_SMP
     - pump clock and sample clock, shared, pins on the axis (metal3)
   * - VDD, VSS
     - supply

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default, SKY130
     - Default, SG13G2
     - Range
   * - logic_wn, logic_wp
     - 3.0 um, 2.0 um
     - 3.0 um, 2.5 um
     - the transistor range of the kit
   * - logic_l
     - 0.15 um
     - 0.13 um
     - the transistor range of the kit
   * - driver_wn, driver_wp
     - 5 um, 10 um
     - 4 um, 8 um
     - the transistor range of the kit
   * - driver_fingers
     - 2
     - 2
     - 1 to 8

The bench clock_gate (benches/clock_gate.sp) loads each phase with the pump capacitors of the operating point
plus 12 % of each for its plate to the substrate: 3 x 48 fF on both phases on SKY130, and 4 x 48 fF on PHI1 and
3 x 48 fF on PHI2 on SG13G2. CLK_VTC runs at 200 MHz, CLK_SMP rises the least setup time before a rising edge
of CLK_VTC, and EN rises the slowest clock-to-output of ct_enable_pair after CLK_SMP. The edges were limited by
the NAND3 rather than the driver, so its NMOS stack is wide. The figures are from ``signoff sim`` of that bench
on the extracted cell.

.. list-table:: Slowest 10 % to 90 % edge of either phase, extracted cell (ps)
   :header-rows: 1

   * - Corner
     - SKY130
     - SG13G2
   * - tt
     - 162.1
     - 159.3
   * - ss_cold
     - 215.3
     - 221.3
   * - ss_hot
     - 223.7
     - 248.6
   * - ff_cold
     - 131.6
     - 108.6
   * - ff_hot
     - 168.8
     - 130.3

Every edge lies inside a quarter of the 2.5 ns half period. Both phases stayed within 3 mV of VSS while CLK_SMP
was low and while EN was low. The first PHI2 pulse after CLK_SMP rises is whole (above 90 % of VDD) at every
corner and 600 ps to 722 ps wide on SKY130 and 508 ps to 530 ps on SG13G2. The two sides' phases are 0 ps apart
on the extracted cell, whose halves are mirror images, and 5.3 ps (SKY130) and 7.2 ps (SG13G2) in RMS over 20
fixed-seed mismatch samples at tt in the same kind of run outside the sign-off configurations, at most 10.1 ps and 11.0 ps. Both pumps' gates and drivers take 3.98 pJ a
CLK_VTC period at tt on SKY130, of which 2.09 pJ charge the loads, and 1.98 pJ on SG13G2 (1.08 pJ in the loads).
The rest is the drivers' own capacitance and the routing of the row, which the hand model's energy budget does
not hold yet. A hand check on SKY130 at tt agrees within 6 %: the driver's NMOS sinks 2.72 mA at 0.9 V from
drain to source with its gate at 1.41 V, where the NAND3 output stands when PHI1 crosses VDD/2, which slews the
161 fF load at 16.9 V/ns, against 15.8 V/ns between 40 % and 60 % of VDD in the schematic run.

ct_arbiter
----------

The arbiter is the slice's 1-bit phase detector. Two cross-coupled NAND2 gates (S_O = not (S_IN and R_O) and
its mirror image) grant the input that rises first, and a metastability filter on each side, a PMOS with its
gate on S_O and its source on R_O beside an NMOS with its gate on S_O, raises S_G only once R_O stands a
threshold above S_O. Two inverters drive S_D (the slice's D) and R_D (its DB). Both outputs are low while both
inputs are low, and the inputs are the latches' TRIP outputs, which are low while CLK_SMP is low. The
cross-coupled nets cross the axis in the crossover zone as described above.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - S_IN, R_IN
     - the signal and reference latch outputs (metal3)
   * - S_D, R_D
     - high when S_IN or R_IN rose first; the slice's D and DB (metal3)
   * - VDD, VSS
     - supply (VDD on metal3, VSS on the metal1 rail)

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Range
   * - logic_wn, logic_wp
     - 1.68 um
     - the transistor range of the kit
   * - logic_l
     - 0.15 um on SKY130, 0.13 um on SG13G2
     - the transistor range of the kit
   * - filter_wn, filter_wp
     - 0.42 um, 0.84 um
     - the transistor range of the kit

The NAND devices are wide because they set the arbiter's time offset, and short because a longer channel slows
the regeneration. The bench arbiter (benches/arbiter.sp, read by benches/arbiter_decision.py) raises S_IN and
R_IN in 140 ps a time dt apart into 5 fF a output, and judges the outputs from 1 ns after the first edge, the
arbiter's 1 ns design target for its delay. The figures below are from
``signoff sim`` of that bench on the extracted cell (Magic, capacitance only) at tt and ss_cold, with dt of 1 ps
to 1 ns in both signs. The right output won at every dt, and D and DB were never high together nor above
10 % of VDD while both inputs were low.

.. list-table:: Delay from the first input edge to the winning output at VDD/2, extracted cell
   :header-rows: 1

   * - Figure
     - SKY130
     - SG13G2
   * - dt of 1 ps, tt
     - 0.68 ns
     - 0.64 ns
   * - dt of 1 ps, ss_cold
     - 1.84 ns
     - 1.70 ns
   * - dt of 1 ns, tt
     - 0.37 ns
     - 0.32 ns
   * - dt of 1 ns, ss_cold
     - 0.59 ns
     - 0.52 ns
   * - least dt settled at 90 % of VDD within 1 ns, tt
     - 1 ps
     - 1 ps
   * - least dt settled within 1 ns, ss_cold
     - 20 ps
     - 20 ps
   * - dt of 0 ps (both at once), winner and delay, tt and ss_cold
     - S, 0.81 ns and 2.84 ns
     - S, 0.81 ns and 2.38 ns

About 12 fF of routing on each of S_O and R_O makes the extracted delay 2.5 to 3.5 times the schematic one
(0.24 ns and 0.50 ns at 1 ps on SKY130). A hand check on SKY130 at tt agrees within about 20 %: at the
switching point of 0.823 V the cross-coupled inverter has 485 uS of gm and 32.6 uS of gds, and with 7.8 fF of
device capacitance on S_O the regeneration time constant is 7.8 fF / 452 uS = 17.3 ps, so going from 10 ps to
1 ps of dt should add 17.3 ps times ln 10, 40 ps, where the schematic added 49 ps. The extracted S_O and R_O carry
12.202 fF and 12.265 fF on SKY130 and 14.020 fF and 14.067 fF on SG13G2 (sums of the extracted capacitors on
each net), a difference of 0.5 % and 0.3 % that comes from the crossover's different neighbours, and the
extracted cell favours S by 0.20 ps on SKY130 and 0.14 ps on SG13G2 at tt. The time offset of the arbiter from
mismatch, found by bisection on dt over 30 fixed-seed samples of the schematic at tt with a search deck that is not
part of the project, is 1.43 ps on SKY130 and
1.39 ps on SG13G2, inside the 2 ps that the hand model allows for skew and arbiter together. On the extracted
cell in ``signoff run`` the arbiter rows hold the right winner, one output high and the delay within 1 ns for
inputs 20 ps to 1 ns apart at every corner. Inputs 1 ps to 10 ps apart at ss_cold and 1 ps to 2 ps apart at
ss_hot had not settled 1 ns after the first edge, which two stretch rows print and signoff/pending lists.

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
   * - ct_stage_pair, ct_output_pair and ct_sampler_pair with _smallest, _largest and _odd
     - each device at 0.42 um by 0.15 um and each capacitor at 2.65 fF; each device at 10 um by 4 um with
       200 fF, 400 fF (Cout and boost) and 2 pF (hold); and sizes that are odd multiples of 5 nm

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
   * - ct_stage_pair, ct_output_pair and ct_sampler_pair with _smallest, _largest and _odd
     - each device at 0.3 um by 0.13 um and each capacitor at 2.15 fF; each device at 10 um by 4 um with
       200 fF, 400 fF (Cout and boost) and 2 pF (hold); and sizes that are odd multiples of 5 nm
