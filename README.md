# buslessclamp

buslessclamp is a library of ESD cells for IHP SG13G2. Its goal is `bc_rx_pair`, a macro
that protects the two inputs of a 1.2 V differential receiver with a local clamp beside
each pad and a shared rail clamp inside the macro, tiled at the 80 um pad pitch of
sg13g2_io. The design is the local-clamp arrangement of the article "ESD solutions for
high-speed SerDes" (its Figures 7 and 12), built from the devices that the kit models.

This release holds the generator, the finger and guard-ring cells, the pad's clamps and
its 24-finger up diode, the rail clamp with its hold stage, test cells of its trigger
capacitor and resistor, the ESD current rule that the cells on an ESD path are drawn to,
and the two sizing studies that set the devices the library draws. The slices and the
macro follow. Every part that is not built
yet has a row in `signoff/pending`.

## Set-up and use

You need these on your `PATH` before you start:

| Tool | Used for |
|---|---|
| Rust with cargo, and its toolchain installed | building the generator `bcgen` |
| Python 3.11 or later (`python3`, with pip) | bench post scripts, hand calculations, studies and tests (they read TOML with tomllib) |
| ngspice, Magic, Netgen and KLayout | the benches, extraction, LVS and DRC that sign-off runs |
| `signoff`, the project's sign-off command | every check of a release |

You also need the IHP SG13G2 kit under `$PDK_ROOT` (the Makefile's default is `/opt/pdk`),
and network access to crates.io and PyPI the first time you build and test. The first
`make` fetches the generator's crates at the versions of `generator/Cargo.lock`, and the
first `make test` installs the pinned Python packages of `tests/requirements.txt` into
`build/python`. Nothing else is installed. From the root of a clone:

    make
    make test

`make` builds every cell's GDS and LEF into `build/`. `make test` runs the project's own
tests (generator, bench scripts and study runners), prints the open items of `signoff/pending`, and then runs
`signoff run signoff/buslessclamp.toml` whole. It fails when that fails. If you set
`PYTHON` or `CARGO` on the make command line, those are used instead of `python3` and
`cargo`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list, so the run is green in CI but nothing is released.

## Cells

Every cell is a block (`row = false`) drawn by the project's own generator, with its
ports labelled in the top cell, on Metal1 unless the table says otherwise.

| Cell | Ports | Content | Size (um) |
|---|---|---|---|
| bc_down_diode_s | PAD VSS | one dantenna finger, 2 x 2 um, in a ptap guard ring | 3.50 x 3.50 |
| bc_down_diode_l | PAD VSS | one dantenna finger, 2 x 8 um, in a ptap guard ring | 3.50 x 9.50 |
| bc_up_diode_s | PAD VDD TRIGB | one gated sg13_lv_pmos finger, W 5 um, L 0.18 um, in an ntap ring | 2.76 x 7.38 |
| bc_up_diode_l | PAD VDD TRIGB | one gated sg13_lv_pmos finger, W 10 um, L 0.18 um, in an ntap ring | 2.76 x 12.40 |
| bc_up_diode_x24 | PAD VDD TRIGB, all Metal2 | the pad-to-VDD PMOS, one sg13_lv_pmos of 24 fingers of W 5 um, L 0.18 um, with shared drains, in an ntap ring | 16.84 x 9.59 |
| bc_pad_clamp | PAD TRIG VSS, all Metal2 | the local clamp, sg13_lv_nmos of 10 fingers of W 5 um, L 0.13 um, drains on PAD, in a ptap ring | 7.90 x 9.47 |
| bc_vdd_pad_clamp | VDD TRIG PAD VSS, all Metal2 | the VDD-to-pad clamp, sg13_lv_nmos of 6 fingers of W 5 um, L 0.13 um, in a ptap ring | 6.88 x 9.74 |
| bc_guard_ring | VDD VSS | ptap rail on VSS and ntap rail on VDD, one pad pitch wide | 80.00 x 2.75 |
| bc_test_cap_cmim | PLUS (TopMetal1) MINUS (Metal5) | one cap_cmim, 36.5 x 36.5 um, the size that the first rail clamp drew | 39.70 x 37.70 |
| bc_test_rppd | A B VSS | the trigger resistor, ten rppd bars of 0.5 x 31.97 um in series, in a ptap guard ring | 34.93 x 9.12 |
| bc_rail_clamp | VDD TRIG TRIGB VSS, all Metal2 | the GCNMOS rail clamp with its trigger, its hold stage and the TRIGB inverter, in two halves of one pad pitch | 160.00 x 38.75 |

The sizes are those that `make` prints. The pad cells and the rail clamp carry the sizes
of the second sizing (`doc/sizing.rst`, Second sizing), and they are drawn to the ESD
current rule (below). The up diode is the P+/NWell drain junction of a PMOS whose source
and well are on VDD and whose gate is on TRIGB, so the PSP model conducts it forward. In
normal operation the rail clamp's inverter holds TRIGB at VDD and the channel is off, so
the finger is a gated diode. In a zap TRIGB falls as TRIG rises, and the channel conducts
beside the junction. A dpantenna is not used, because its model carries almost no forward
current (design review, R3 and R8). The dantenna model is fitted for reverse bias only.

### Pad cells

Each pad cell takes PAD straight up. Every PAD stripe of diffusion has one column of
contacts and one column of Via1 over its whole width, into one Metal2 plate that covers
the array. The plate is the PAD pin, and a strap of the macro lands on it through Via2.
Metal1 on PAD lies only over the contacted stripes, so no PAD metal crosses a junction,
and PAD has no via that its path does not need. The other net leaves its columns on
Metal1 at both ends, over the gate bus at the bottom and up to the top, into Metal1
collectors. In bc_pad_clamp and bc_up_diode_x24 these are the bottom and top sides of the
tap ring, and the four inner source columns of bc_pad_clamp widen to 0.40 um where they
leave the Activ. In bc_vdd_pad_clamp PAD takes the four stripes that include both ends,
and VDD the three inner stripes, each with two contact columns, which run to Metal1 spines
below and above the array inside the VSS ring. Each collector rises through rows of Via1
(two to four) into a Metal2 band over it, and the two bands of a net are its pin, so every
port of a pad cell is on Metal2 and a strap lands on it through Via2. The ring's left and
right sides are no pins. The gate bus of every array is contacted
only in its tab 1 um left of the Activ, where one Via1 takes TRIG or TRIGB up to a Metal2
pin at the cell's left edge.

| Cell | PAD capacitance at 0 V, tt (fF) | Hand calculation (fF) | Of it, wiring (fF) | PAD plate (um) |
|---|---|---|---|---|
| bc_pad_clamp | 46.17 | 46.24 | 11.04 | 4.34 x 5.00 |
| bc_vdd_pad_clamp | 31.77 | 31.78 | 8.92 | 4.34 x 5.00 |
| bc_up_diode_x24 | 86.78 | 86.86 | 20.86 | 12.58 x 5.00 |
| bc_down_diode_s | 4.58 | 4.59 | 0.70 | |

The finger bench of `make test` prints these at every corner (rows finger_cap_*), with
the hand calculation from the kit's junction, overlap and fringe terms of the extracted
areas plus the extracted wiring capacitors on PAD. One pad's cells hold 169.3 fF at tt,
41.5 fF of it wiring.

Magic extracts bc_up_diode_x24 as 24 devices of W 5 um, and gives each the half of every
shared drain that it borders (AD 0.95 pm2, PD 5.38 um), so PAD carries the 22.8 pm2 and
129.1 um of drain that the sizing study simulated for one device of 24 fingers, not the
twice as large drain of separate fingers. The finger bench's drawn-area rows hold the
PAD junction of each multi-finger cell to the kit's own figure for its W and ng.

The up-diode fingers are drawn at L 0.18 um, not at the 0.13 um of the architecture's
first sizing. With VDD at 1.32 V and PAD at 0 V, a 0.13 um finger leaks 12.1 nA per um at
ff and 125 C, so the 120 um planned on each pad would leak 1.45 uA against the 1 uA pad
limit. At 0.18 um the finger bench measures at most 4.1 nA per um on the extracted
netlists (row finger_leak_up of `make test`). `make study-review2` gives the schematic
figures of both lengths.

### Test cells

The MIM test cell has its top plate on PLUS, which is the first terminal of cap_cmim. The
MINUS pin is a 2 um Metal5 tab on the left side of the bottom plate, clear of the MIM,
because Magic takes the Metal5 under the MIM as the capacitor and would put a label there
on the wrong net. Nothing else is drawn over the capacitor, since a PWell block or Recog
shape makes the kit read it as a cap_rfcmim.

The trigger resistor's bars lie along x, one above the other, and Metal1 jumpers join
their heads at alternate ends, so the bends are metal and each bar is a straight rppd
whose width and length LVS reads exactly. A bend in the poly would be extracted up to 2 w
longer for each bend. A is the low-x head of the bottom bar and B the low-x head of the
top bar. The rail clamp draws its pull-down the same way.

### Rail clamp

The rail clamp is drawn as two halves of one pad pitch each, because the macro holds one
half in each column. Each half has 25 sg13_lv_nmos fingers of W 10 um and L 0.13 um with
shared sources and drains in a ptap ring, between two VSS rails that run the whole
160 um: the bottom one on Metal1 and Metal2 joined by Via1, and the top one on Metal1
over the rings' top sides. The sources leave on Metal1 at both ends into those rails. The
drains rise through one Via1 column each into one Metal2 VDD plate, which runs the whole
length and is the VDD pin. TRIG is a Metal2 rail above the top VSS rail and comes down on
Metal2 to each clamp's gate tab. The bottom VSS rail rises through 13 rows of Via1 into
a Metal2 rail along the whole length, and the top one through 8 rows into a Metal2 band
over each clamp. Those Metal2 shapes are the VSS pin.

Above the rails lie the trigger and its hold stage, with the sizes of the second sizing.

| Part | Drawn | Nodes |
|---|---|---|
| Coupling cap | cap_cmim 25.6 x 25.6 um, in the left half (x 51.9 to 78.7 um) | VDD to TRIG |
| Pull-down | rppd, ten bars of 0.5 x 31.97 um in series, in a ptap ring | TRIG to VSS |
| Detector resistor | rppd, 50 bars of 0.5 x 40 um in two stacks of 25, no guard ring | VDD to hold_det |
| Detector cap | cap_cmim 30 x 30 um (x 122.1 to 153.3 um) | hold_det to VSS |
| Inverters | sg13_lv_pmos and sg13_lv_nmos, L 0.13 um: W 0.15 and 2 um, 2 and 1 um, 20 (two fingers of 10) and 5 um, each device in its own ring | hold_det to hold_a to hold_b to TRIG |
| Trigger inverter | sg13_lv_pmos and sg13_lv_nmos, W 10 um each | TRIG to TRIGB |

The PMOS of W 0.15 um is narrower than a contacted column, so it is drawn with a dog-bone
Activ, and LVS reads it at W 0.15 um. The detector node carries a `hold_det` text label
on Metal2, so that a bench can probe it in the extracted netlist. The first inverter is
skewed low, so that while VDD rises slowly the node keeps it switched and the last
inverter holds TRIG at VSS. In a zap the node lags VDD, and the chain drives TRIG to VDD
for as long as the detector's RC holds it.

| Layer | Use in bc_rail_clamp |
|---|---|
| Metal1, Metal2 | devices, rails, the TRIG rail and the detector's links |
| Metal3, Metal4 | only four landings of 1.8 um beside the MIMs |
| Metal5 | the MIMs' bottom plates and the landings beside them |
| TopMetal1 | the MIMs' top plates |
| TopMetal2 | free |

The cell is 38.75 um tall, because the VSS source path meets its budget only with its
Via1 rows, and the blocks fill it to the top edge. The ring's vdd and vss rails span a
band of 38 um, so the macro must place the cell with its MIMs in that band and open the
rails over each MIM and around its landings (step 8 of the architecture's order of
work).

The guard-ring slice runs its Metal1 rails, pSD and NWell to both side edges, so two
slices placed side by side share rails and wells. Its Activ stops half an Act.b spacing
from each side (and NW.e inside the well), so the abutted tie diffusion keeps its
spacing.

## ESD current rule

`rules/esd_current.toml` holds the rule that every cell on an ESD path is drawn to, and
`bcgen` checks each such cell against it before it writes anything. A cell that fails is
not written, and the message names the shape or port, its current or resistance and the
figure of the rule. The file gives each figure with the line it was computed from. The
kit publishes no pulse figures, so every pulse figure is the project's own.

| Figure | Value | From |
|---|---|---|
| Peak of a pad path at 500 V | 0.333 A, and 0.1665 A in each half of the rail clamp | 500 V over the 1.5 kOhm of the HBM source, the whole peak on one path |
| Metal1, Metal2 to Metal5 | 100 and 120 mA per um of width | half the adiabatic melting current of a 150 ns pulse at the typical sheet resistance and the thickness of the process specification |
| TopMetal1, TopMetal2 | 500 and 700 mA per um | the same |
| Contact | 10 mA a cut | the architecture's figure, which the kit's analog pad reaches only under a current split that is not measured (`study/esd_rule/kit_cuts.md`) |
| Via1 to Via4, TopVia1 and TopVia2 | 19 and 38 mA a cut | the kit's analog pad's stack, which carries the whole peak of 2 kV (Via1 is the same cut as Via2 to Via4) |
| Port budgets | 0.0637 to 1.0794 Ohm | the second sizing's in-cell resistance at the wcs contact and via values |

With the temperature coefficient in the heating and the greatest sheet resistance, the
metal figures are 0.67 to 0.77 of the melting current rather than half of it, and the
generator's test `esd_rule_figures_against_melting` prints both.

A cell records each column, plate, collector, cut group and landing on its ESD path with
the share of the path's peak that it carries, and one path from each port to its devices
for every budget. The check counts the cuts that are drawn, refuses a recorded shape that
is not drawn, and sums each path from its cuts and squares at the greatest sheet, contact
and via values. A strip that takes its current evenly along its length counts a third of
its squares. `make` prints each port's sum.

| Cell and port | Budget (Ohm) | Sum of the drawn cell (Ohm) | Extracted, typical values (Ohm) |
|---|---|---|---|
| bc_pad_clamp PAD (drain) | 0.6477 | 0.6476 | 0.434 |
| bc_pad_clamp VSS (source) | 0.5397 | 0.4706 | 0.476 |
| bc_pad_clamp VSS (bulk) | 0.5477 | 0.5001 | 3.021 |
| bc_vdd_pad_clamp VDD (drain) | 1.0794 | 0.7999 | 0.804 |
| bc_vdd_pad_clamp PAD (source) | 0.8096 | 0.8095 | 0.543 |
| bc_vdd_pad_clamp VSS (bulk) | 0.6389 | 0.5952 | 4.755 |
| bc_up_diode_x24 PAD (drain) | 0.2699 | 0.2698 | 0.198 |
| bc_up_diode_x24 VDD (source) | 0.2491 | 0.2253 | 0.282 |
| bc_up_diode_x24 VDD (bulk) | 0.3473 | 0.3152 | 0.433 |
| bc_rail_clamp VDD (drain) | 0.0637 | 0.0612 | 0.130 |
| bc_rail_clamp VSS (source) | 0.0613 | 0.0608 | 0.150 |
| bc_rail_clamp VSS (bulk) | 0.1972 | 0.1377 | 0.386 |

The budgets count one contact column and one Via1 column on each stripe up to a Metal2
plate of the net, so every path of the drawn cells ends in Via1 into a Metal2 pin. The
PAD budgets have no room for metal or for a cut more or less. A strap of the macro must
land on both Metal2 collectors of a VSS or VDD port (the bands over the top and bottom of
a ring, or over both spines), because each carries half of the path and the ring's sides
cannot carry the other half around. The check splits a path's current among its cuts by
their conductance, but the fingers set the split: bc_vdd_pad_clamp's PAD stripes carry 1,
2, 2 and 1 of its fingers, so weighted by finger share its PAD path is 0.8995 Ohm, over
its budget (`signoff/pending`, `plan:review_cells:finger_share`).

The last column comes from the port benches of `make test`. Each solves the rc-extracted
cell's wire network from a port's label to the device terminals of one path, shorted
together. Magic puts a port where its label is, so a pin that is a bar or a plate is read
from that one point, the centre of its first rectangle. The figure therefore overstates a
bar that a strap meets along its whole length, such as the rail clamp's 160 um VDD plate
and VSS rails, and the rule's sum stands in for those ports (`signoff/pending`). Magic also
extracts the path through each ring's diffusion and the substrate or well to the devices'
bodies, which neither the rule nor the second sizing counts, so every bulk figure is
well above its budget. A test sums bc_pad_clamp's PAD path by hand at the typical values
(0.399 Ohm) against its extraction (0.434 Ohm).

## Views

| View | Where | Made by |
|---|---|---|
| Layout | build/gds (not committed) | `bcgen`, the generator |
| LEF | lef/ (committed) | `bcgen`, renewed with `make lef`; sign-off compares it with a fresh build |
| Schematic | cells/*.spice (committed) | written by hand, never derived from the layout |
| Verilog | verilog/ | written by hand, ports only |

## Generator

The generator is the Rust crate in `generator/`. It has its own geometry core on the
5 nm grid, a table of the kit's layers, drawers for the kit devices, and cell builders.
Every rule value is read at run time, by its name, from the kit's
`sg13g2_tech_default.json`. A missing file, garbled JSON, a missing rule or a kit that
is not installed stops the generator with a message and a non-zero exit. The pad pitch
is read from the kit's sg13g2_io LEF.

GDS is written through gds21 0.2.0 and LEF through lef21 0.2.0. Both crates are also
served as 3.0.0-pre.2, a pre-release, so the released 0.2.0 is pinned. Both versions of
lef21 write a `;` after a `MACRO` name, which LEF does not have and lef21's own reader
refuses, so the generator removes it before the file is written. GDS dates are fixed,
so a rebuilt file equals the last one byte for byte. A shape drawn twice on one layer is
written once. The LEF obstructions cover every metal shape except the area of the pins on
its layer, so a router can reach each pin wherever it is drawn, and metal that overlaps a
pin is of the pin's net. `bcgen` checks every cell name before it builds or writes
anything, and lists the cells it knows when you give one that it does not.

The MIM drawer (`generator/src/mim.rs`) keeps its own rule values, read from the MIM,
TopVia1, TopMetal1 and Metal5 keys. It places the Vmim cuts at the TopVia1 width and
spacing, inset by the larger of MIM.d and TV1.d, so the TopMetal1 plate encloses every cut
and still lies inside the MIM. It refuses a side below MIM.a, an area outside MIM.f and
MIM.g, and a size whose top plate would be narrower than TM1.a, and it names the rule.

The rppd drawer (`generator/src/rppd.rs`) reads its own rules (Rppd, Sal, Gat, Cnt, M1,
pSD and EXTB keys) and draws GatPoly heads, a PolyRes body under SalBlock, pSD and EXTBlock
over the whole bar, and one row of square contacts with Metal1 on each head. The contact
row sits exactly Rppd.c from the SalBlock edge, because the deck checks that space as a
maximum too. No contact bar is drawn, so the CntB rules do not apply. A width below
Rppd.a or a body length below Rppd.e is refused with a message that names the rule. In a
series resistor one SalBlock, pSD and EXTBlock cover the whole stack, and the bars are
spaced by the larger of Gat.b and M1.e.

You can build one cell with `generator/target/release/bcgen --out build bc_up_diode_s`.
Run alone, `bcgen` reads the kit from `$PDK_ROOT`, which you must then set yourself (the
`/opt/pdk` default is the Makefile's), and it takes the kit `ihp-sg13g2` unless you give
`--kit`. `bcgen --help` prints its usage.

## Sign-off

`signoff/buslessclamp.toml` is the sign-off configuration (kind cells). It includes the
locked specification, `signoff/buslessclamp.limits.toml` and `signoff/window.toml`,
which are copies of the project's locked files and are never edited here. When the
specification changes, you copy the locked files over them as `signoff help project`
describes, and the lock check of `signoff run` compares them. The
configuration adds the finger bench (`bench/finger.sp`), whose rows stand in for the
logic check on the four finger cells, the two pad clamps and the 24-finger up diode, the
trigger bench (`bench/trigger.sp`), which does the same for bc_test_cap_cmim and
bc_test_rppd, the four benches of the rail clamp and the pad devices, and the four port
benches (`bench/ports.py`) of the ESD current rule.

The four cells on an ESD path (bc_pad_clamp, bc_vdd_pad_clamp, bc_up_diode_x24 and
bc_rail_clamp) are extracted with their wire resistance (`parasitics = "rc"`), and every
bench runs those netlists. Magic's resistance extraction crashes on the dantenna fingers,
so bc_down_diode_s and bc_down_diode_l keep capacitance only, and a generator test sums
the down diode's cathode contacts in its place (`signoff/pending`).

`bc_guard_ring` has no device and only supply ports, so a bench has nothing to measure
on it. The command then reports it under logic as having no output and no logic to
simulate, and the original check passes it over as a cell with no device. It is still
judged by drc, lvs (no devices, two ports), pex, lef and rebuilt.

## Finger bench

The finger bench (`bench/finger.sp`) runs on the extracted netlists at all five corners
of the specification. Its post script (`bench/finger_post.py`) takes the worst leakage of
each kind and divides each measured capacitance by a hand calculation
(`bench/finger_hand.py`). The hand calculation reads the kit's model files and adds the
extracted wiring capacitors on PAD, so it is a second figure from the models' own
junction, overlap and fringe terms, never from a simulation.

| Row | Figure | Bound | Worst in `make test` |
|---|---|---|---|
| finger_leak_down | reverse current of a down-diode finger, PAD at 1.32 V, 25 and 125 C | 350 nA | 0.79 nA |
| finger_leak_up | current per um of an up-diode finger, VDD at 1.32 V and PAD at 0 V, 25 and 125 C | 8.3 nA/um | 4.1 nA/um |
| finger_cap_* | 0 V capacitance, charge over a 10 mV step, over the hand figure | 0.9 to 1.1 | 0.998 to 1.005 |

The 8.3 nA/um bound is the 1 uA pad limit shared over the 120 um of gated PMOS on each
pad. The 350 nA bound is what the 1 uA leaves beside the local clamp's 0.65 uA at
ff_hot (architecture, Circuit). You can run the bench alone with
`signoff sim signoff/buslessclamp.toml finger --corner ff_hot`.

The bench also steps PAD of the three devices that each pad will carry beside its
fingers, with every other port at 0 V, so their rows judge the 0 V capacitance that they
add to the pad in the same band. The hand figure is the PSP junction of the terminal on
PAD, with its bottom, field-edge and gate-edge terms, plus the gate overlap over the full
width and the outer fringe. Both sg13_lv cards split the sidewall with swjuncap 3, so the
gate edge of each finger is its effective width and the rest of the perimeter faces the
field oxide. The hand calculation reads AD and PD, or AS and PS where PAD is the source,
from the extracted netlist, and it refuses a device that gives areas without those of
its terminal on PAD. A schematic gives no areas, and the hand calculation then takes those
that the kit's subcircuit computes from W and ng, as the simulation does.

| Row | Cell | Device | Terminal on PAD | Extracted cell, five corners (`make test`) |
|---|---|---|---|---|
| finger_cap_pad_clamp | bc_pad_clamp | sg13_lv_nmos, W 50 um, L 0.13 um, 5 fingers | drain | 0.998 to 1.001 |
| finger_cap_vdd_pad_clamp | bc_vdd_pad_clamp | sg13_lv_nmos, W 30 um, L 0.13 um, 3 fingers | source | 0.999 to 1.001 |
| finger_cap_up_x24 | bc_up_diode_x24 | sg13_lv_pmos, W 120 um, L 0.18 um, 24 fingers | shared drains | 0.999 to 1.001 |

The figures are those of the extracted cells in `make test`. Because the hand figure takes
its areas from the same extracted netlist that is simulated, it cannot see a drain drawn
larger than the schematic means. So the rows finger_drawn_*_area and
finger_drawn_*_perimeter hold the extracted junction on PAD of each of these cells to the
area and perimeter that the kit's subcircuit gives the schematic's W and ng, within 1 %.
All six are exactly 1 in `make test`.

The extracted netlists of `make test` put 11.2 fF of wiring on PAD in bc_pad_clamp, 12.6 fF
in bc_vdd_pad_clamp and 19.3 fF in bc_up_diode_x24, mostly from the Metal2 strips that run the length of the PAD
columns beside columns on VSS or VDD. The sizing study counted only the PAD route, so with
these cells the pad's largest capacitance at ss rises from about 150 fF to about 194 fF,
0.69 of the kit pad's. The cap bench (step 8) will measure it on the macro.

One modelling difference remains. Magic gives bc_up_diode_x24 as 24 devices of one finger
with the same total drain as the schematic's one device of 24 fingers, but the PSP model
does not treat the two alike. At tt and 27 C, `python3 bench/finger_hand.py --process tt
--temp 27` prints 71.0 fF for the schematic, which has no wiring, and 85.4 fF when you
give it the extracted netlists of `make test` (`build/signoff/buslessclamp/netlists/*.spice`).
Of those 85.4 fF, 19.3 fF are the extracted wiring capacitors on PAD and 66.0 fF the
device, so the 24 one-finger devices carry 5.0 fF less than the one device of 24
fingers. The extracted figure is the hand figure of row finger_cap_up_x24, which agrees with
the finger bench's simulation within 1 % at every corner.

## Trigger bench

The trigger bench (`bench/trigger.sp`) steps the top plate of the extracted
bc_test_cap_cmim by 10 mV with MINUS at 0 V and takes the charge over the step. Its post
script (`bench/trigger_post.py`) divides that by a hand calculation (`bench/cmim_hand.py`),
which reads the area term of the corner's capacitor setting in the kit's cornerCAP.lib and
the perimeter term of the cmim_core model, and adds the extracted wiring capacitors on
PLUS. Every figure of the MIM has a `cmim` prefix.

The same bench holds A of the extracted `bc_test_rppd` at 1 V over B, with VSS on
ground, and takes the DC current into B. The post script divides the resistance by a hand
calculation from the kit's model values. It reuses the sizing study's rppd terms
(`study/sizing/trigger.py`): rsh_rppd of the corner's section of cornerRES.lib (260, 234
and 286 ohm at typ, bcs and wcs) over the width widened by 12 nm, the two temperature
terms, and 35e-6 ohm m over w for each head, summed over the ten bars. Every figure of
this resistor begins with `rppd`.

| Row | Figure | Bound | Worst in `make test` |
|---|---|---|---|
| cmim_cap | 0 V capacitance of bc_test_cap_cmim over the hand figure | 0.9 to 1.1 | 1.0001 to 1.0007 |
| rppd_res_ratio | DC resistance from A to B at 1 V, over the hand figure | 0.95 to 1.05 | 0.9993 to 1.0006 |

The bench stands in for the logic check on the test cell. You can run it alone with
`signoff sim signoff/buslessclamp.toml trigger --corner ss`.

## Rail clamp and pad benches

Four benches measure `bc_rail_clamp` and the devices of both pads through their ports
alone, at all five corners. Each pad (PADP, PADN) holds one `bc_pad_clamp`, one
`bc_vdd_pad_clamp`, one `bc_up_diode_x24` and one `bc_down_diode_s`, and the rail clamp's
TRIG and TRIGB drive both pads. `make test` runs them on the extracted cells, and you can
run one alone with `signoff sim signoff/buslessclamp.toml ramp --corner ff_hot`. The decks
probe no device inside a cell, because an extracted netlist renumbers its devices. The
ramp deck reads one inner node, the rail clamp's detector node, by its `hold_det` label.

The locked leakage and ramp rows set VDD to 1.32 V at every corner, so the leak and ramp
decks take their supply from `{vdd}` and run at 1.32 V wherever those rows are judged. The
project's rows on the same benches (leak_rail_device and ramp_det_hand) set the same
1.32 V, so they share those runs. The signal deck runs at the corner's supply. The edge deck
has no supply, because the zap charges an unpowered VDD on its decoupling, and the locked
row edge gives that reason.

| Bench | Circuit | Figures |
|---|---|---|
| leak (`bench/leak.sp`) | VDD at 1.32 V, TRIG and TRIGB left to the cell, solved with both pads at 0 V and again with PADP at VDD | `vdd_ua`, `pad_na`, `pad_low_na`, `pad_high_na`, `pad_high_worse`, `rail_vdd_ua`, `rail_share`, `pad_vdd_ua`, `rail_ratio` |
| ramp (`bench/ramp.sp`) | VDD ramps from 0 to 1.32 V in 10 us and in 1 us, each with the pads at 0 V and with the pads following VDD | `clamp_ua`, `clamp_pads_follow`, `fast_clamp_ua`, `fast_clamp_pads_follow`, `det_ratio` |
| signal (`bench/signal.sp`) | VDD at the corner's supply, PADP steps from 0.6 to 1.2 V in 20 ps at 1 ns and back at 4 ns, PADN is its complement | `clamp_ua`, `clamp_vdd_pad`, `local_clamp_ua`, `vdd_pad_clamp_ua`, `dc_ratio` |
| edge (`bench/edge.sp`) | 500 V HBM zap into VDD from 100 pF through 1.5 kOhm and 2.5 uH in series, with 100 pF from VDD to VSS | `on_ns` |

`vdd_ua` is the VDD current with both pads at 0 V, and `rail_share` is the rail clamp's
part of it over the 10 uA of leak_vdd. `pad_na` is the larger PADP current of two states,
PADP at 0 V and at 1.32 V with PADN at 0 V. `pad_high_worse` is 1 when the 1.32 V state
gave it. At 0 V the PMOS and the VDD-to-pad clamp leak into the pad from VDD, and at
1.32 V the local clamp and the down diode leak from it to VSS.

Channel currents are taken from replicas of the clamp devices, because devices inside a
cell are renumbered in an extracted netlist, and because the current at a clamp's terminal
on a fast edge is mostly displacement current. Each replica has the size of its clamp and
the same drain and source nodes, and its gate follows TRIG through a unity VCVS, so it
never loads TRIG. The ramp bench has one replica for each of the five clamps on TRIG.
`clamp_ua` is the peak of their summed magnitudes in the pad state that gives the larger
peak, and `clamp_pads_follow` is 1 when that is the pads following VDD. The post script
prints each clamp's peak in that state, and each run's own figures carry its name as a
prefix (`low_`, `follow_`, `fast_low_` and `fast_follow_`). The ramp leaves the down
diodes out, because the stock dantenna stalls a slow ramp, and a driven pad carries
nothing that they could change.

The signal bench has replicas of PADP's local clamp and VDD-to-pad clamp. `clamp_ua` is
the larger of their peaks, and `clamp_vdd_pad` is 1 when the VDD-to-pad clamp gave it.
After the run, a lone device of each clamp's size is solved at DC at the gate, drain and
source voltages of its replica's peak. `dc_ratio` is the larger clamp's peak over that DC
current. The DC current is read at the device's source, because at ss_cold the drain's
junction leakage is several times the channel current. The run is 8 ns in 1 ps steps and
stops at 16000 points.

The edge is the first time at which the current out of the cell's VSS port reaches half
the source current, passing over points where the source carries under 1 % of
500 V / 1.5 kOhm. The edge run stops at 100 ns in 10 ps steps, because only the first
crossing counts. A run that never crosses reports its end time, so it misses the row.

The figures below are the worst over the five corners on the extracted cells.

| Row | Figure | Bound | Worst in `make test` |
|---|---|---|---|
| leak_vdd | `leak.vdd_ua`, 25 and 125 C | 10 uA | 8.72 uA (ff_hot, 125 C) |
| leak_pad | `leak.pad_na`, 25 and 125 C | 1000 nA | 806.2 nA (ff, 125 C, PADP at 0 V) |
| ramp | `ramp.clamp_ua` | 100 uA | 7.76 uA (ff_hot, pads following VDD) |
| ramp_fast (stretch) | `ramp.fast_clamp_ua` | 100 uA | 452,650 uA (ff), printed only |
| edge | `edge.on_ns` | 2 ns | 1.41 ns (ss) |
| signal | `signal.clamp_ua` | 100 uA | 0.497 uA (ff_hot, local clamp) |
| leak_rail_device | `leak.rail_ratio`, the cell's rail current over a lone clamp device, 25 and 125 C | 0.95 to 1.2 | 1.050 to 1.135 |
| ramp_det_hand | `ramp.det_ratio`, the detector node's lag behind VDD at the end of the 10 us ramp with the pads at 0 V over slope times RC | 0.8 to 1.2 | 1.066 to 1.087 |
| signal_dc_check | `signal.dc_ratio`, the larger clamp's peak over the DC current at its voltages | 0.9 to 1.1 | 1.023 to 1.038 |

The hold stage's last inverter holds TRIG at VSS through the 10 us ramp, so the ramp row
falls from 96.7 uA on the first cells to 7.76 uA, 6.72 uA of it in the rail clamp. The
1 us ramp of the stretch row ramp_fast leaves the detector node behind VDD, and the
chain then drives TRIG to VDD, so every clamp on TRIG conducts fully: 452.7 mA at ff on
the extracted cells, against 450 mA in the second sizing. leak_rail_device rises to
1.135, because the hold stage's off devices (a 20 um PMOS, a 1 um NMOS and the 0.15 um
PMOS) leak beside the trigger inverter's NMOS.

The hand RC of ramp_det_hand comes from the kit's rsh_rppd and cap_carea at the corner,
for the drawn 50 rppd bars of 0.5 x 40 um and one cap_cmim of 30 x 30 um (1.15 MOhm,
1.49 pF and 1.71 us at ff_hot). The ramp lasts several RC, so the node's lag has settled
at the slope times RC. With the hold stage, a clamp on the signal bench whose channel
never rises above its starting current peaks at 0 ns, which the post script accepts. The
three cross-check bands fail a factor of 2 either way.

## Faults

Each fault is a patch that sign-off plants in a copy of the project, and it must turn a
passing item into a failing one.

| Fault | Patch | Must fail |
|---|---|---|
| short_up_diode_channel | the up-diode fingers back at L 0.13 um, in layout and schematic | row finger_leak_up |
| short_up_diode_x24_channel | the 24-finger up diode back at L 0.13 um, in layout and schematic | row leak_pad |
| gate_leak_50k | a 50 kOhm rppd (three bars of 0.5 x 32.5 um) from TRIG to VDD in bc_rail_clamp, in layout and schematic, after the leaking pre-driver of the three-state leakage paper, section 6 | row leak_vdd |

With gate_leak_50k the hold stage's last inverter still holds TRIG near VSS, so the
clamps stay off, but the resistor itself draws about 26 uA from VDD: VDD draws 23.9 to
38.1 uA over the corners at 1.32 V (38.1 uA at ff and 125 C). With
short_up_diode_x24_channel PADP leaks 1818 nA at ff and 125 C (`make test`). The other faults of the architecture (overlapping_fingers, lost_via_stack
and trigger_cap_tenth) come with the parts they test, and each has a row in
`signoff/pending` until then.

## Sizing

The first sizing is the one that `make study-sizing` chose (`study/sizing/`). The study
runs every electrical row of the specification on schematic netlists at all five
corners for the architecture's candidates, with the wiring of a stated floorplan lumped
into each path, and writes `study/sizing/results.txt`. `doc/sizing.rst` gives the drawn
sizes, the margin of every row, the rows that no candidate meets and the resistance that
each ESD path has left for wiring.

| Device | First sizing |
|---|---|
| Rail clamp | sg13_lv_nmos, W 500 um, L 0.13 um, 50 fingers |
| Trigger | cap_cmim 51.6 x 51.6 um, rppd 0.5 x 319.7 um |
| Trigger inverter | sg13_lv_pmos and sg13_lv_nmos, W 10 um each, L 0.13 um |
| Local clamp, each pad | sg13_lv_nmos, W 50 um, L 0.13 um, 5 fingers |
| VDD-to-pad clamp, each pad | sg13_lv_nmos, W 30 um, L 0.13 um, 3 fingers |
| Pad-to-VDD diode, each pad | one sg13_lv_pmos, W 120 um, L 0.18 um, 24 fingers of 5 um with shared drains, gate on TRIGB |
| Down diode | dantenna, 2 x 2 um |

The study exits non-zero, because some zaps with the stock dantenna still stall, and it
lists them. Its zap figures come from runs without the dantenna.

This is the first sizing, which the first cells carried. It runs the zaps with the
PSP junctions of the kit's MOS cards alone, has no hold stage in the trigger, and lumps
only the floorplan's wiring. The second sizing (`make study-sizing2`, `study/sizing2/`)
runs every candidate in both junction model sets, with the trigger's hold stages, the
resistance inside the cells from their ports to their devices, and junction areas and
finger counts as variables. It chooses the same devices with twice the fingers on both
pad clamps (10 of 5 um and 6 of 5 um) and a second RC detector as the trigger's hold
stage, and it sets the resistance budget of every cell port. `doc/sizing.rst` gives both
sets' margins and what the second set would cost. The cells drawn today carry the
second sizing (Cells, above).

## Studies

`make study-review2` runs the schematic study of the second review of the plan
(`study/review2/`) and writes `study/review2/results.txt`. It takes about ten seconds.
`make study-change-l018` runs the review of the up-diode channel length
(`study/change_l018/`) in about three minutes. It exits non-zero, because four zaps at
125 C stall on the stock dantenna model, and it lists them. `doc/design_review.rst` gives
what each case and finding showed and what was done about it. `make study-sizing` and
`make study-sizing2` are the two sizing studies above. The second extracts the drawn cells
with `signoff extract` first, so it builds them, and it takes about 20 minutes on eight
cores. It exits non-zero while its extracted-cell comparison stays outside its tolerance
(`plan:sizing2:extracted_lumping`), and it lists that under Failed runs.

## Open items

`signoff/pending` lists every locked row that has no bench or layout yet, and every
cell, bench and fault of the architecture that is not built yet. `make test` and CI
print it on every run.
