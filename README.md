# coincidencetiler

coincidencetiler builds flash quantisers whose comparators decide in time, on SKY130 (1.8 V) and SG13G2 (1.2 V).
Each level of the flash is a slice that samples VIN and its own threshold VREF, turns both into ramps with two
identical Dickson charge pumps and lets two latches and an arbiter decide which ramp crosses VDD first. The
library holds matched layout primitives drawn from the kit's own devices, a slice composer and an array compiler.
Every view of a cell (SPICE netlist, GDS) is written from one placement record, so LVS proves that the drawn
geometry realises the connections that the record states.

The cells built so far are the central cells ct_pump_pair (one Dickson pump stage per side, mirrored about the
slice axis), ct_mim_pair (mirrored columns of MIM units) and ct_pfet_pair (two mirrored PMOS in one n-well), and
the slice primitives ct_latch_pair (the two latches that trip when their ramp crosses VDD), ct_enable_pair (the
two enable flip-flops), ct_clock_gate_pair (the gates and drivers of both pumps' phases) and ct_arbiter (the
cross-coupled NAND pair with its metastability filter), and the pump chain's ct_stage_pair (a pump stage with
its reset switches), ct_output_pair (the output diode, Cout and the filter before the latch) and ct_sampler_pair
(the sampling switches, hold capacitors and the boosted reset lines), each on SKY130 and on SG13G2 from the same
cell code. doc/cells.rst describes them, their parameter ranges and their characterisation, and doc/slice.rst
the pump chain and its benches on SG13G2.

## Set-up

Build the default views of every cell and variant on both kits (written under build/sky130/ and
build/sg13g2/):

    make

Run the tests (they build the cells first, since some measure the built layouts):

    make test

Each command installs the package into a virtual environment in .venv first, with the python3 on PATH
(3.11 or newer, with its venv module; on Debian that is the package python3-venv), so neither needs pip to
write into the system's Python. One cell with other parameters:

    .venv/bin/coincidencetiler build --kit sky130 --cell ct_pump_pair --c 12f --diode-w 1u --diode-l 0.5u

Any parameter of a cell can also be given as `--param NAME=VALUE`, a bare number in the unit of its range (um
or fF) or a number with a prefix (1u, 12f):

    .venv/bin/coincidencetiler build --kit sg13g2 --cell ct_pfet_pair --param w=2 --param l=130n
    .venv/bin/coincidencetiler build --kit sky130 --cell ct_latch_pair --param first_wn=1 --param cc_ff=30

A whole number (units, driver_fingers) takes no prefix. Each cell checks every value against its own
defaults and ranges, and a bad one stops the build with one error line and writes nothing.

The project's own check of the cuts around each SG13G2 MIM (Via4 to MIM spacing and the Vmim cuts), which
no deck of sign-off's SG13G2 DRC checks, builds the SG13G2 cells and measures them (Central cells, section
MIM.i on SG13G2):

    make check-mim

The project's own check of the npc about each SKY130 poly contact (licon.15, and npc.4 to the gates), which
sign-off's SKY130 DRC does not check outside areaid:core, builds the SKY130 cells and measures them (Central cells,
section npc on SKY130):

    make check-npc

The hand model prints the operating point of a kit, with the margin of every budget:

    .venv/bin/coincidencetiler model --kit sky130

doc/hand_model.rst describes it. Its device data in coincidencetiler/model/data/ come from the benches
diode_spread, node_cap, cap_spread and pump_ramp, run by `.venv/bin/python benches/model_data.py KIT` through
`signoff sim`.

## Tools

The project needs `signoff`, the sign-off command of this machine, with the SKY130 (sky130A) and SG13G2
(ihp-sg13g2) kits under PDK_ROOT and the Magic, Netgen, KLayout and ngspice that it calls. `make signoff`
runs `signoff run` on every configuration in signoff/ (sky130.toml and sg13g2.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending, which CI prints. The packages named by the design (klayout, numpy,
pytest, and matplotlib for the plots of doc/plot_ramps.py and doc/plot_chain.py) are all served by the registry under those names.
