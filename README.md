# abtrack

abtrack is a standard-cell library project for the SkyWater SKY130 process (sky130A). Its tool, the retargeter, is a set of Tcl files that runs inside Magic 8.3. The retargeter is to move differential cascode voltage switch (DCVS) cells drawn for the 2.72 um rows of sky130_fd_sc_hd into 4.07 um thick-oxide rows with g5v0d10v5 devices, and to write every view that a block flow needs.

Today the source side works, and the retargeter writes its first target layouts. The source library abtrack_hd holds four drawn cells with their schematics and their LEF, CDL, Liberty and Verilog views. They pass signoff's drawn checks, its logic, liberty and arcs checks, and the flip, resolve, settle, keeper margin and compare delay rows of the specification. Static timing on their Liberty holds within 5% of transistors at the centre slew of its grid, and misses that bound at other slews when inv_1 makes a pair's complement, which signoff/pending lists. A routed block, a four-bit dual-rail carry chain, uses every abtrack_hd cell and passes signoff's routed check. The retargeter reads and checks every source cell, maps and places its devices, and writes the target schematic, its CDL and a retarget report for each cell. It draws and routes the layouts of the four abtrack_hv central cells on a construction grid taken from a rule table that it measures through Magic's DRC, compacts them, and writes their LEF. All four pass signoff's drc, abutment, lvs, pex, lef and original checks. The Liberty, benches and routed block of abtrack_hv and the rest of both libraries are planned, and signoff/pending has a row for each of them.

The project is to ship two cell libraries and the tool between them.

| library | row height | site | devices | supply | made by |
|---|---|---|---|---|---|
| abtrack_hd | 2.72 um | unithd, 0.46 um | nfet_01v8, pfet_01v8_hvt, L = 0.15 um | 1.80 V | drawn in Magic, abuts sky130_fd_sc_hd |
| abtrack_hv | 4.07 um | abtrack_hv_site, 0.48 um | nfet_g5v0d10v5, pfet_g5v0d10v5, L >= 0.5 um | 3.30 V | written by the retargeter (layouts, LEF, schematics, CDL and reports of the central cells so far) |

## Cells

Today the source library abtrack_hd holds its four central cells. signoff/pending lists every cell, view and study of the plan that is not built yet.

Magic Tcl scripts in cells/draw/ draw dcvs_xor2_1 and dcvs_ao21_1, and cells/draw/draw.tcl holds their common steps: the wells, the rails with their contacts, the implant bands, the ports and a save with a fixed timestamp. `make cells` runs each script through scripts/draw_cell.sh and copies the layout it saves to cells/. `make check` draws both again into build/cells/, and signoff's rebuilt check holds each committed .mag equal to the one its script writes. You therefore change these two cells in their scripts, never in the .mag. Coordinate scripts that are not in the repository drew inv_1 and tap_1, and their .mag files are the maintained sources, which you edit in Magic or as text.

| cell | function | ports, in order | width |
|---|---|---|---|
| abtrack_hd__inv_1 | Y = !A | A VGND VNB VPB VPWR Y | 3 sites |
| abtrack_hd__tap_1 | ties the nwell to VPWR and the substrate to VGND | VGND VPWR | 1 site |
| abtrack_hd__dcvs_xor2_1 | X = A ^ B, X_N = !X | A A_N B B_N VGND VNB VPB VPWR X X_N | 19 sites |
| abtrack_hd__dcvs_ao21_1 | X = (A1 & A2) \| B1, X_N = !X | A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N | 17 sites |

A DCVS cell takes both rails of every input and gives both rails of its output. Legal inputs have exactly one rail of each pair high. Each DCVS cell has a cross-coupled pair of pfet_01v8_hvt keepers, an nfet tree that pulls the inner node nx low when X is 1, a complement tree that pulls nxn low when X is 0, and an output inverter on each inner node. Every tree nfet is drawn as two fingers of 0.65 um, the height of the row's nfet band, and each keeper as two fingers. The resize study below explains the sizes.

| device | type | W | L |
|---|---|---|---|
| inv_1 pull-down and pull-up | nfet_01v8, pfet_01v8_hvt | 0.55 um, 0.84 um | 0.15 um |
| keepers of dcvs_xor2_1 | pfet_01v8_hvt | 0.99 um, two fingers of 0.495 um | 0.15 um |
| keepers of dcvs_ao21_1 | pfet_01v8_hvt | 0.84 um, two fingers of 0.42 um | 0.15 um |
| tree nfets, B1 of dcvs_ao21_1 included | nfet_01v8 | 1.30 um, two fingers of 0.65 um | 0.15 um |
| DCVS output inverters | nfet_01v8, pfet_01v8_hvt | 0.65 um, 0.80 um | 0.15 um |

The keepers use the high-threshold pfet and are narrower than the tree path that must overturn them, so that every tree path can flip its cell on its own. The keeper fingers of dcvs_xor2_1 are 0.495 um rather than 0.5 um, because the gate contact of its nx keeper sits under the keeper row and must stay 0.235 um from the pfet diffusion (licon.9 with psdm.5a).

Every input pin leaves at least two places where an mcon and its met1 pad fit clear of the cell's other met1, so that a router can reach the pin from more than one side. A router that comes down from met2 needs a stacked place: an mcon with its met1 pad and a via1 with its met1 landing (0.26 by 0.32 um) at one centre, 0.14 um from the cell's other met1. Every signal input leaves at least one stacked place and every output at least two, where places count as distinct 0.36 um apart. scripts/check_pins.py counts both kinds in each cell's LEF, and `make check` runs it on every cell with a signal pin.

| cell | pin places, mcon and stacked |
|---|---|
| abtrack_hd__inv_1 | A 2 and 2, Y 5 and 5 |
| abtrack_hd__dcvs_xor2_1 | A 3 and 1, A_N 4 and 4, B 2 and 1, B_N 4 and 2, X 5 and 5, X_N 5 and 5 |
| abtrack_hd__dcvs_ao21_1 | A1 2 and 2, A1_N 2 and 2, A2 4 and 3, A2_N 2 and 2, B1 2 and 2, B1_N 2 and 2, X 5 and 5, X_N 5 and 5 |

A first count gave dcvs_ao21_1's A1 and X_N no stacked place and the X outputs of both DCVS cells one, so their scripts move the met1 that hemmed those pins in. The nx met1 of dcvs_ao21_1 rises 0.03 um and its right column moves 0.025 um left, and the nx met1 column beside the left output of each cell moves 0.015 um right, with the mcons under them. The same count of the kit's cells in the sky130hd platform's merged LEF gives their inputs one to eight stacked places and their outputs five or six, with one on inv_1 A, nand2_1 A and B, a21o_1 A2 and B1, and a21oi_1 A2. These counts come from scripts/check_pins.py on the LEF of commit 906e35d and on the platform's LEF. The keeper margin bench measures how far the keepers could grow before a change no longer flips, at sf and fs over the supply and temperature range of the specification, and the section on benches gives its figures.

The rows are tapless. VPB and VNB are pins of every cell but tap_1, which ties the wells to the rails. Place a tap_1 within 15 um of every cell.

## Row template

The cells follow the sky130_fd_sc_hd row. templates/hd.tcl records the template as a Tcl dict, and abtrack/template.tcl loads it for the retargeter.

| item | value |
|---|---|
| rails | met1, 0.48 um, centred on the bottom (VGND) and top (VPWR) edges, over li1 rails |
| pins | li1 |
| nwell | y 1.305 um to 2.91 um, 0.19 um past each side |
| implant bands | nsdm, psdm, hvtp and npc across the full cell width, drawn as Magic MASKHINTS properties |
| nfet and pfet bands | y 0.235 um to 0.885 um and 1.485 um to 2.485 um |

Magic grows the implants around each cell's own devices when it writes GDS. A band that stops short of the cell edge leaves a sliver under the implant spacing rules against a kit neighbour, whose bands run the full width, so every cell draws the full bands.

## Retargeter

The retargeter reads each drawn abtrack_hd cell, checks it against its schematic, maps every device to the thick-oxide devices of abtrack_hv and places their fingers in the two rows of the target template. `make retarget` first measures the rule table with scripts/measure_rules.sh, then runs scripts/retarget_cell.sh for every source cell, one Magic process per cell, side by side. Each run works in build/retarget/CELL/ and writes the target schematic, the target layout and the retarget report under build/views/abtrack_hv/. make then writes the CDL of each target schematic with scripts/write_cdl.sh, the LEF of each target layout with scripts/write_lef.sh and lib/abtrack_hv/lef/site.lef with abtrack/write_site.tcl, and `make` copies them all to lib/abtrack_hv/.

| part | file | what it does |
|---|---|---|
| version check | abtrack/abtrack.tcl | stops below Magic 8.3.461, reading the revision from `magic --version` |
| reader | abtrack/reader.tcl | extracts the cell, takes the ports and devices from the .ext file, the diffusion strips from the .mag and the node beside each gate from Magic, merges parallel fingers and gives each strip's Euler order |
| schematic check | abtrack/reader.tcl | matches the merged devices and the port order with a netlist of the cell's schematic, which the runner writes with scripts/write_cdl.sh |
| mapper | abtrack/mapper.tcl | gives each device its g5v0d10v5 type, W, L and finger count |
| rule table | abtrack/rules.tcl | measures each layer pair that the construction needs through Magic's DRC and caches the table for the technology file |
| placer | abtrack/placer.tcl | lays out the fingers of each strip as Euler paths with the fewest diffusion breaks, and puts gates that share a poly line in the source into one column |
| router | abtrack/router.tcl | joins each net with li1 stubs from its contacts and gate pads and horizontal met1 on the template's tracks |
| pin access | abtrack/access.tcl | counts the places on each pin where a block router's mcon and met1 pad fit on a met1 track |
| compactor | abtrack/compactor.tcl | moves the cell's shapes left in x as far as the rule table allows, and holds each pin on an li1 track |
| layout writer | abtrack/write_mag.tcl | draws the placed cell on the construction grid, routes and compacts it, draws the template's bands, rails and taps at the final width, and saves it with a fixed timestamp |
| schematic writer | abtrack/write_schematic.tcl | writes lib/abtrack_hv/xschem/abtrack_hv__NAME.sch from the source schematic and the mapper's rules |
| report writer | abtrack/write_report.tcl | writes lib/abtrack_hv/reports/abtrack_hv__NAME.txt |
| site writer | abtrack/write_site.tcl | writes lib/abtrack_hv/lef/site.lef from the template |

The schematic check stops the run at the first difference, and names the cell, the device and the field. The runner netlists cells/abtrack_hd__NAME.sch in the run, and the schematic writer reads the same file, so the layout is checked against the very schematic that the target is written from. The netlist must hold the kit's devices as subcircuit calls (X lines): any other device line stops the run with its line named, and so does a subcircuit with no device, unless the cell is drawn with none, as tap_1 is. A device matches when its model, gate, bulk and pair of terminal nets agree, and its W and L must then agree within 0.5 nm. The check names every inner net of the layout by its label, so each inner net of a drawn cell carries a label with the schematic's net name. Where a schematic device finds no partner and a layout device of its model sits on a net that Magic named itself, such as a_27_47#, the message names that net, because a missing label is the usual cause.

A run writes every output in its work folder first and moves them in place only at the end, once every destination folder exists, so a failed run leaves the target views as they were.

The mapper turns nfet_01v8 into nfet_g5v0d10v5, and pfet_01v8_hvt and pfet_01v8 into pfet_g5v0d10v5. It raises L to 0.5 um and multiplies W by the drive ratio of its type, snapped to the nearest 5 nm. Where that width falls under 0.42 um, the smallest that the g5v0d10v5 models accept, the device keeps 0.42 um and its L grows by the same factor, rounded up, so that it is never stronger than scaled. Each device then takes the least finger count whose fingers fit its band of the target template, and a finger under 0.42 um stops the run. The mapper then rounds each finger to the grid as well, a half step down, so a mapped width of 1.726 um in two fingers becomes two fingers of 0.860 um, 1.720 um in all, not 1.725 um. The target schematic holds each device once, at the total width of its fingers, so LVS of the target layout compares two views made apart.

templates/hv.tcl is the target template, with the 4.07 um row, its bands and the mapper's drive ratios, least width and grid. Each band's comment gives the drawing rules it comes from. templates/drive_ratio.sp computes the drive ratios, the on-current per micron at tt and 25 C of each source device at 1.80 V over that of its target device at 3.30 V, with W 1 um and the gate and drain at the supply. tests/hvtemplate.test runs the deck and holds the template's ratios to its figures within 2%.

The currents below are those that templates/drive_ratio.sp printed with the kit's tt models, in one ngspice run on commit f458d11.

| device | on-current, source | on-current, target | drive ratio |
|---|---|---|---|
| nfet_01v8 at L 0.15 um, nfet_g5v0d10v5 at L 0.5 um | 476.9 uA/um | 347.5 uA/um | 1.37 |
| pfet_01v8_hvt at L 0.15 um, pfet_g5v0d10v5 at L 0.5 um | 133.7 uA/um | 158.8 uA/um | 0.842 |

The resize study below mapped its copies with the ratios that the plan's section Retargeter gives from a first ngspice run, 1.37 and 0.85.

Each report lists the devices in and out with their sizes and fingers, the Euler order of every strip of the source and of both target rows after placement, the size and area of the source cell beside those of the compacted target cell, the target's width on the construction grid, after compaction and at the least, and the access places of every pin.

### Rule table and construction grid

No rule value is typed into the retargeter. abtrack/rules.tcl draws each layer pair that the construction needs in a scratch cell and steps the gap, width or enclosure in 5 nm until Magic's DRC count is zero. Magic's `tech drc` queries return 0 or another rule for several contact pairs, so the table keeps their answers beside the measured values only as a cross-check. The table is cached in build/rules/ under the first 12 hex digits of the technology file's sha256, and `make retarget` measures it once, in about 6 s.

The layout writer builds a conservative grid from the table. Every gate column takes the widest of a contacted gate pitch (gate length, contact and twice the contact-to-gate space), two gate pads at poly spacing and two li1 pads at li1 spacing. The first gate sits the template's 0.15 um diffusion margin, the diffusion's contact enclosure, a contact and the contact-to-gate space from the cell's edge, and the width rounds up to whole sites. A diffusion break takes a column of its own. Each gate has its contact on the centre track, so a gate that shares no poly line with the other row takes a column that the other row leaves empty. nfets sit at the bottom of their band and pfets at the top, and where two gates of one diffusion differ in width, the wider diffusion keeps the poly-to-diffusion space from the narrower gate and still overhangs its own gate by poly.7's 0.25 um, which the pitch makes room for. Each cell draws the implant that Magic grows round a tap across its full width, at both rails, because the taps of two rows that share a rail face each other.

### In-cell router

abtrack/router.tcl joins every net but the rails, which li1 reaches from each contact column. A terminal is the li1 of a contact column or of a gate pad, and it reaches one of the nine met1 tracks between the rails (0.37 um pitch) with a vertical li1 stub and an mcon. A horizontal met1 wire on that track joins the net. A net that no single track serves runs on two tracks joined by a riser, a terminal whose stub reaches both, and terminals that stand over one another join by li1 alone. The router checks the li1 and met1 spacings of the rule table against every shape of the other nets and keeps wires off the rails. It routes the nets longest first, then by name, so the same source gives the same layout, and a net that no track can take stops the run with the net named.

Every input pin must leave a block router at least two places for an mcon and its met1 pad on a met1 track, 0.14 um from the cell's other met1 and 0.36 um apart. abtrack/access.tcl counts them, and where an input has fewer, the writer stretches one of the pin's li1 shapes to a further track. The run stops on an input that still has fewer than two, and each report lists the places of every pin.

### Compactor

abtrack/compactor.tcl tightens every cell but the tap cell, which keeps its one site. Each contact with its landings and each gate with its poly contact and pad is a rigid group with one node in a constraint graph in x. Each diffusion piece and met1 wire stretches between a left and a right node, held to the gates it borders, round the contacts and mcons it encloses, and past a gate it borders on one side only by poly.7's 0.25 um. Every pair of facing edges that the rule table binds gives an edge, with the spacing shortened past a corner as the kit's DRC measures it, and every shape keeps the template's margin, or half the spacing of its layer, from the cell's edges. The graph is solved by the longest path from the cell's left edge. Then each pin, in order from the left, is held on the next li1 track of the template (0.48 um apart, at the middle of each site) and the graph is solved again, and the width rounds up to whole sites. Bands, rails, wells and taps stay out of the graph and are drawn at the final width. Constraints that cannot all hold stop the run with the objects named.

The report gives three widths: on the construction grid, after compaction, and the least width, which is the same graph solved with the pins released. Every gate contact sits on the centre track, so the gate pads form one chain across the cell at poly.2's 0.21 um, and that chain sets the least width of the DCVS cells.

| cell | source width | construction grid | compacted | least, pins released | source area | target area |
|---|---|---|---|---|---|---|
| inv_1 | 1.38 um, 3 sites | 1.44 um, 3 sites | 1.92 um, 4 sites | 1.44 um, 3 sites | 3.75 um2 | 7.81 um2 |
| tap_1 | 0.46 um, 1 site | 0.48 um, 1 site | 0.48 um, 1 site | 0.48 um, 1 site | 1.25 um2 | 1.95 um2 |
| dcvs_xor2_1 | 8.74 um, 19 sites | 18.72 um, 39 sites | 18.24 um, 38 sites | 16.80 um, 35 sites | 23.77 um2 | 74.24 um2 |
| dcvs_ao21_1 | 7.82 um, 17 sites | 17.28 um, 36 sites | 17.28 um, 36 sites | 14.88 um, 31 sites | 21.27 um2 | 70.33 um2 |

A count apart from the graph, tests/widths.test, prices each column, contacted diffusion, diffusion step and break of the placement from the kit's rules. It gives 1.330 um for inv_1, the report's span, and 16.675 um for dcvs_xor2_1, 0.035 um under the report's 16.710 um. The graph holds the contact of a stepped diffusion inside its wider part, 0.015 um more than the rules ask, and the router's li1 from a keeper's contact past the centre track keeps li.3 from the next gate pad, 0.020 um more than poly.2 between the pads.

inv_1 takes one site over its least width, because its gate pad and its drain's contact column, which carry the pins A and Y, are 0.39 um apart at the least and must stand on tracks 0.48 um apart. Holding the pins costs the DCVS cells 3 and 5 sites, and signoff/pending has a row for each.

The widths come from the retarget reports of commit b16d82c. Each retarget took 1 to 2 s of wall time, in one run of `scripts/retarget_cell.sh --layout` per cell on commit b16d82c, each including the netlisting of its schematic, the routing and the compaction, and the rule table took 7.6 s in the same run.

| cell | retarget time |
|---|---|
| inv_1 | 1.09 s |
| tap_1 | 1.10 s |
| dcvs_xor2_1 | 2.14 s |
| dcvs_ao21_1 | 1.76 s |

| file | what it checks |
|---|---|
| tests/version.test | revisions just under, at and past 8.3.461, garbled version strings, stand-in programs, and the installed Magic |
| tests/reader.test | the four central cells read in Magic, their Euler orders and merged fingers, a layout with one device more than its schematic, a swapped port order, a device of another width, a missing schematic netlist, a garbled layout, garbled extraction files, a plain MOSFET line, an empty subcircuit, W and L 0.4 and 0.6 nm off, a schematic device with no partner, and a layout whose inner net lost its label |
| tests/mapper.test | the type map, snapping, the floor and its stretch, widths at the band and one step past it, fingers under 0.42 um, the strip of review R10 and garbled inputs, and the target schematics and their CDL |
| tests/hvtemplate.test | the target template's bands and taps against the rules and the drive ratio deck |
| tests/rules.test | the rule table: pairs whose rules the kit's rule manual gives, measured to that value, a scene one step inside the rule and one at it, and missing, garbled and short cache files |
| tests/placer.test | Euler paths with the fewest breaks, the stack and review R10 strips, shared poly columns, crossing pairs, missing and garbled inputs, and the four central cells |
| tests/layout.test | the construction grid from the rule table, a rule raised by 5 nm, site rounding, contacts at the contact-to-gate space, inv_1 written twice to the same bytes, ports in schematic order, the bands as mask hints, the tap cell's taps and nwell, and a column with two gate nets |
| tests/router.test | a track at the middle of a net, li1 joins, the met1 and li1 spacings at and 5 nm inside the rule, a net that no track can take (tests/cases/router/blocked.txt), a riser (riser.txt), the routing order, the cell edge and garbled inputs |
| tests/access.test | access places at and 5 nm inside each spacing, enclosure, distance and the cell edge, in both orders, and garbled inputs |
| tests/compactor.test | shapes at a rule's gap, 5 nm inside it and past a corner, each rule of the table raised by 5 nm, enclosures, overhangs and joined groups, constraints that cannot all hold, pins on and off their tracks, two chains of unequal length in three orders, site rounding, refused template shapes and garbled rule tables (inputs in tests/cases/compactor/) |
| tests/widths.test | a count of the least width of inv_1 and dcvs_xor2_1 from the kit's rules, column by column, against the span in their reports |
| tests/retarget.test | a run of each central cell, whose report has as many devices out as in, a tree nfet widened and a device deleted in the schematic alone (tests/cases/retarget/), each of which stops the run naming the device and writes nothing, a run whose report folder cannot be made, which writes nothing either, dcvs_xor2_1 retargeted twice to the same layout, the access places of inv_1, and the runner's failures |

## Set-up

You need the tools of the chip machine: Magic 8.3 (8.3.461 or later), netgen, xschem, ngspice, KLayout, OpenROAD, Tcl 8.6 with tcltest, Python 3 with the klayout module, GNU make and `signoff`. Set these before you build.

| setting | what it names | what fails without it |
|---|---|---|
| PDK_ROOT | the folder that holds the sky130A kit | make stops at once, and so do every Magic, xschem and ngspice runner |
| FLOW_HOME | the OpenROAD flow folder that holds platforms/sky130hd | make stops at once, because the block flow reads the sky130hd technology LEF from it |
| PYTHON_EXE | a Python 3 with the klayout module, used by the block's stream script, the originality check and the pin check | make falls back to python3, and those three steps fail where it lacks the klayout module |
| the specification's lock folder | shared/lock beside your clone, whose signoff/*.limits.toml are the specification | `signoff run` fails its lock check, because the project's limits files must equal the locked ones |

Copy the limits files from the lock folder with `rsync -rl --exclude pending ../shared/lock/ .` and never edit them.

## Building

| command | what it does |
|---|---|
| `make` | builds every view in build/views/ (LEF, CDL, Liberty and Verilog of abtrack_hd, and the retargeted schematics, CDL and reports of abtrack_hv), writes the bench decks, copies the views to lib/ and the decks to benches/, and builds the routed block |
| `make test` | runs the Tcl unit tests alone |
| `make cells` | draws the scripted cells into build/cells/ and copies them to cells/ |
| `make retarget` | reads, checks and maps every source cell, and writes the target schematics, CDL and retarget reports in build/views/abtrack_hv/ |
| `make pins` | checks that every input pin of abtrack_hd leaves two places for an mcon and its met1 pad and one stacked place with a via1, and every output two stacked places |
| `make characterise` | runs the characteriser alone, which writes the Liberty and Verilog views in build/views/ |
| `make block` | places, routes and streams the abtrack_hd routed block in build/block/abtrack_hd/ |
| `make sizing` | runs the resize study of the DCVS cells into build/studies/sizing/, which is not part of `make check` |
| `make check` | the test command: builds the views and the scripted cells in build/, runs the Tcl unit tests, the originality check of the cells with no device, the pin check and `signoff run signoff/hd.toml`, and prints signoff/pending |

After you change a drawing script, run `make cells` and then `make`. After you change another cell or a schematic, run `make`. Commit the layouts and views they write. `make check` holds each committed view and scripted layout equal to the one it has just built. Every step reads the views in build/, never their copies in lib/, so after one `make` a second runs no recipe, and .ci/run checks that with `make -q all`.

To retarget a new source cell, add its name to HD_CELLS in the Makefile. `make retarget` then runs scripts/retarget_cell.sh on cells/abtrack_hd__NAME.mag and its schematic, and `make` copies the target views to lib/abtrack_hv/.

| view | path | made by |
|---|---|---|
| layout | cells/abtrack_hd__NAME.mag | cells/draw/abtrack_hd__NAME.tcl through scripts/draw_cell.sh for the DCVS cells, and coordinate scripts that are not kept for inv_1 and tap_1 |
| schematic | cells/abtrack_hd__NAME.sch | drawn in xschem |
| LEF | lib/abtrack_hd/lef/abtrack_hd__NAME.lef | scripts/write_lef.sh, from Magic |
| CDL | lib/abtrack_hd/cdl/abtrack_hd__NAME.cdl | scripts/write_cdl.sh, from the xschem netlist |
| Liberty | lib/abtrack_hd/lib/abtrack_hd__CORNER.lib | char/characterise.tcl |
| Verilog | lib/abtrack_hd/verilog/abtrack_hd__NAME.v | char/characterise.tcl |

The CDL writer stops rather than write a short netlist. It fails when xschem skips a record it cannot read or marks a device as missing, and when the count of device lines in the netlist differs from the count of device instances in the schematic. The count catches a symbol with no format attribute, whose device xschem drops without a word.

The unit tests print a last line of the form `tests: N passed, N failed, N skipped`. A test file that raises an error while it is sourced counts as one failure, and a line `tests: FILE did not load: MESSAGE` before the summary names it. The run then exits 1, and so does `make check`.

## Characterisation

char/characterise.tcl characterises the cells and writes their Liberty and Verilog views. It first runs `signoff extract signoff/hd.toml`, which writes the netlists that signoff simulates to build/extracted/, so the tables come from the very netlist and models that signoff's arcs check uses. It then writes one ngspice deck for each cell and corner in build/char/CORNER/CELL/. A deck loads the models once, runs every transient of the cell at every grid point with alterparam and reset, and ends with the operating point of each legal input state. The decks run in as many workers as the machine has cores, each ngspice with one thread, and each worker measures its own waveforms once its deck has run.

char/abtrack_hd.tcl is the setup. It names the corners, the grid, the Verilog point and, for each cell, its inputs, its input pairs, its output functions and its arcs. The characteriser derives the transients from the functions. For each input pair and each legal state of the other pairs, it raises and lowers the pair in one transient, and keeps the transient if an output switches. It stops with an error when an arc's `when` allows a state in which the arc does not switch, when no transient exercises an arc, when a change of a pair lacks an arc from one of its rails, or when a function does not depend on a rail beside its partner.

| item | value |
|---|---|
| corners | tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, with process, supply and temperature read from signoff/hd.limits.toml |
| models | the corner's files from libs.tech/combined in the kit, with ngspice started as the kit's spinit starts it, in hsa compatibility mode |
| grid | 7 input slews from 0.01 to 1.5 ns and 7 loads from 0.0005 to 0.1007 pF, the load on every output |
| input waveform | the `[models]` waveform of signoff/hd.toml, scaled in time so that 20% to 80% of the swing takes the slew |
| delay | from 50% of the input rail to 50% of the output |
| slew | from 20% to 80% of the supply |
| side states | each table entry takes the slowest delay, the slowest slew and the greatest energy of the states that the arc's `when` allows, and every arc of a DCVS cell allows one |
| capacitance | charge over swing of each input rail at the centre of the grid (0.1223 ns, 0.0071 pF), averaged over the transients in which the rail rises, or falls |
| leakage | the power of every source at the operating point of each legal state, with gmin at 1e-15 |
| internal energy | the supplies' energy over one edge, less the leakage and the C V^2 of each load that a rising output charges, on the arc from the rail that moves with the output |

A window of each edge is long enough for the outputs to settle, and the measurement checks that every output stands within 2% of the right rail before each edge and at the end. A short window, a missing crossing, a missing or garbled waveform file and an ngspice error each stop the run.

The Verilog views give each arc's delay as the tt_025C_1v80 Liberty's cell_rise and cell_fall at the centre of the grid. An arc with a `when` becomes a path under the same condition, such as `if (B_N) (A => X)`.

### Input waveform

The characteriser and signoff's arcs check drive every input with the waveform that signoff/hd.toml gives in its `[models]` table. It is the mean of the rising and falling output edges of abtrack_hd__inv_1 at tt_025C_1v80, driven by a straight 0.1223 ns ramp into 7.1 fF, from 1% to 99% of its swing, with time in units of its 20% to 80% slew.

| share of the swing | 0 | 0.02 | 0.1 | 0.2 | 0.5 | 0.8 | 0.9 | 0.98 | 1 |
|---|---|---|---|---|---|---|---|---|---|
| time, in slews | 0 | 0.06 | 0.35 | 0.58 | 1.07 | 1.58 | 1.86 | 2.44 | 2.68 |

A DCVS cell is ratioed. Its nfet tree turns over a keeper, so its delay depends on how late its input reaches the top of the swing, which a straight ramp of the same slew reaches too early. Tables made with straight ramps timed the DCVS cells too fast wherever a real gate drove them. tests/waveform.test simulates the inv_1 edges again and holds each point of the waveform to them within 0.01 slews.

### ngspice's compatibility mode and gmin

The characteriser, the benches and their cross-checks start ngspice in the kit's hsa compatibility mode, because that is how the kit's spinit starts it. studies/leakage_modes.tcl measures what the mode and gmin do to the leakage. It ran on commit f458d11, with the characteriser's own decks less their transients, and its tables are in build/studies/leakage_modes/leakage_modes.md.

- Without hsa, 27 of the 28 legal states of inv_1, dcvs_xor2_1 and dcvs_ao21_1 at tt_025C_1v80 and ss_100C_1v60 leak the same, within 0.0001%.
- The one state that moves is inv_1 with A low at ss_100C_1v60, 6.544 pW with hsa and 4.456 pW without. The same 2.088 pW gap stays with the nfet's junction areas and perimeters set to 0, and vanishes with the nfet at W 0.65 um. inv_1's 0.55 um nfet sits on the edge between two model bins, and the two modes pick different bins (0.55 to 1 um with hsa, 0.42 to 0.55 um without), so the gap is not a junction term.
- gmin moves the leakage far more. At 1e-12 the figures are 2.22 to 24.49 times those at 1e-15 at tt_025C_1v80, and 3.21 to 4.66 times for the two DCVS cells alone. At ss_100C_1v60 they are 1.39 to 2.10 times. The characteriser therefore takes leakage at gmin 1e-15.

### History of the inner stack nodes

The characteriser measures each arc after one history of the inner stack nodes, and some arcs of dcvs_xor2_1 depend on it. studies/history.tcl measures one arc, X falling as A_N falls with B high, after six histories, in the compare bench's conditions. It ran on commit f458d11, and build/studies/history/history.md gives each history's states and the stack nodes' voltages.

| history before the edge from 01 to 11 | delay |
|---|---|
| the compare bench's walk, after 00 | 287.1 ps |
| the compare bench's walk, after 11 | 265.7 ps |
| 30 ns in 11 | 263.8 ps |
| 300 ns in 11 | 262.2 ps |
| from the operating point of 11 | 260.1 ps |
| from the operating point of 01, as the characteriser starts this arc | 283.1 ps |

The slowest history is 10.4% slower than the fastest, and 2.1% slower than that commit's Liberty, 281.2 ps (cell_fall of X from A_N when B, at 0.2 ns and 0.01 pF). The node t1 between the A and B_N nfets keeps the charge of the state before, and a low t1 takes charge from nx as A turns on.

The 2.1% is the error of this one arc and not the largest that history gives the Liberty. On the cells and Liberty of commit fa0d16e, two other arcs of dcvs_xor2_1 were slower than the Liberty by more than 5% when they started from the operating point of the state before: X falling as A falls with B held low, and X_N falling as A falls with B held high. Their inputs were ideal pairs whose rails cross together on straight 0.1223 ns ramps, with 7.1 fF on each output. Neither arc has been measured on the cells with 0.80 um output pfets, and the study measures the history of no other arc. signoff/pending keeps the row abtrack:char:history for these arcs and this spread.

### Tests of the characteriser

`make check` runs these with the other unit tests, after the characterisation.

| file | what it checks |
|---|---|
| tests/char.test | the measurement code: crossings just past each threshold, the slowest side state picked in either order, energy and charge against numbers worked out from the shape of each test waveform, and missing or garbled waveforms, logs and setups, which must fail; the arcs from both rails of a pair, a change timed from one rail only and a function that ignores a rail, which must fail; the waveform reader with garbled, short, repeated, split and second waveforms; the input edge and its scaling; and the Liberty and Verilog of the opposite arcs |
| tests/waveform.test | each point of the configured input waveform against the inv_1 edges it comes from, within 0.01 slews, and a point 0.02 slews off, which must be found |
| tests/crosscheck.test | the input capacitance of inv_1 at tt_025C_1v80 against a first-order estimate from its gate area, overlap and wiring, within 0.75 to 1.33 of it, and the leakage of inv_1 at two states against a separate operating-point deck, within 5% |
| tests/specify.test | each Verilog delay against its Liberty table entry at the stated point, each under its arc's condition |
| tests/history.test | the history study's walks, its delay and Liberty readings against worked numbers, and missing or garbled logs, waveforms and Liberty files, with no ngspice run |
| tests/leakage_modes.test | the leakage study's decks and log readings, its least and greatest picks in both orders, and missing or garbled logs, with no ngspice run |

### Complement rails

An output of a DCVS cell moves only once both rails of an input pair have moved. The rail that rises turns on one nfet tree, and the rail that falls releases the other. A block makes the two rails of a pair apart, for example the complement with an inv_1, so they reach the cell at different times, and the Liberty times every change of a pair from both of its rails.

- Each function is written in both rails of every input pair, and a rail counts as high only while its partner is low. dcvs_xor2_1 has X = (A & !A_N & B_N & !B) | (A_N & !A & B & !B_N), which equals A ^ B on legal inputs. Static timing keeps an arc under case analysis only where the function depends on the arc's pin, and in this form it depends on both rails of a pair.
- Each change of a pair has an arc from each rail, with the same `when`. The arc from the rail that moves with the output is positive unate, and the opposite arc, from the rail that moves against it, is negative unate. X has four arcs from the pair A: from A when B_N and when B, and from A_N when B and when B_N.
- STA takes the later of the two arrivals for a late path and the earlier for an early one. Because the output waits for both rails, that bounds its edge from both sides when the two rails move alike.
- Each `when` names one side state, so that each table is the delay of that state and not the slowest of several. The three side states of B1 in dcvs_ao21_1 each have their own arcs.
- Every rail is a timed input. A block connects the X_N of one cell to the A_N of the next, so static timing needs arcs from A_N.

STA can be optimistic when a slow input's complement comes from inv_1. Both arcs of a change are timed with the two rails crossing half the supply together. An inv_1 on a slowly rising true rail switches near its middle and gives a late, fast falling complement, and the cell's output then comes later than either arc foresees. With a true rail of 10 ps the complement lags it, and the output can come later or earlier than STA gives. The section Static timing against transistors gives the figures, and signoff/pending lists them.

signoff's checks read these arcs as follows.

- The liberty check holds each arc's sense to the function.
- The arcs check switches both rails of a pair together, as the `legal` setting in signoff/hd.toml says, and measures from the arc's own rail. Both rails cross half the supply at the same moment, so the characteriser's tables of the two arcs of one change agree.
- The logic check drives only legal states.

One change of an input pair switches both outputs. signoff's energy item holds a pin's rise_power plus fall_power to the supplies' energy over a rise and a fall of the pair, so the arc from the rail that moves with the output carries the energy of the whole event, and the opposite arc carries none. The event of A rising while B is low is the rise_power of the arc from A to X and also the fall_power of the arc from A_N to X_N. A power tool that sums internal energy over both outputs therefore counts a DCVS event twice, and you should halve the internal energy of DCVS cells in such an estimate.

### Planted faults

signoff/hd.toml plants two faults in a copy of the project, each of which must fail lvs.

| fault | patch | caught by |
|---|---|---|
| A1 and B1 of dcvs_ao21_1 swapped | tests/faults/ao21_inputs_swapped.patch | lvs of abtrack_hd__dcvs_ao21_1 |
| the complementary nfet tree of dcvs_xor2_1 cut from nxn | tests/faults/xor2_tree_cut.patch | lvs of abtrack_hd__dcvs_xor2_1 |

Both patches edit the committed .mag, which is what lvs reads. The xor2 cut removes one li1-to-met1 contact and keeps every drawing rule. The plan names logic as a second catcher of both. `signoff extract` writes no netlist for a cell that fails lvs, so the entries name lvs alone.

## Routed block

block/abtrack_hd_carry.v is a four-bit dual-rail carry chain. Each bit makes its inputs a, b and g dual-rail with inv_1, forms the propagate p = a ^ b and the sum p ^ c with dcvs_xor2_1, and the next carry (p & c) | g with dcvs_ao21_1. One more inv_1 makes the carry in dual-rail. The block has no constant input, because the library has no tie cell yet.

| port | direction | width | meaning |
|---|---|---|---|
| a, b | input | 4 | the operands |
| g | input | 4 | the generate input of each bit |
| ci | input | 1 | the carry in |
| s, s_n | output | 4 | both rails of the sum |
| co, co_n | output | 1 | both rails of the carry out |

`make block` runs block/flow.tcl in OpenROAD and then block/stream.py. The flow reads the sky130hd technology LEF from $FLOW_HOME, the library's LEF and its tt_025C_1v80 Liberty. It builds unithd rows at 35% utilisation, with a global placement density of 0.5, inserts abtrack_hd__tap_1 at the kit's tap distance of 14 um, builds the met1 rails and met4 straps, places the pins on met2 and met3, places the cells, fills every gap, checks the placement and routes on met1 to met4. It stops when detailed routing leaves a violation. Until the library has its own fill cells, the kit's sky130_fd_sc_hd__fill_1 and fill_2 fill the gaps, and signoff/pending has a row for them. The stream script writes the block's GDS from the routed DEF, with the project's cells as scripts/write_gds.sh streams them from Magic and the kit's fill cells from the kit's GDS. It fails when a placed cell has no GDS or an empty one.

You set the utilisation and the placement density with BLOCK_UTILISATION, in percent (1 to 99), and BLOCK_DENSITY, as a fraction (0.01 to 1, and at least the utilisation), for example `BLOCK_UTILISATION=63 BLOCK_DENSITY=0.73 make block`. The flow prints the settings it runs with, and a garbled or out-of-range value stops it before the floorplan. OpenROAD itself raises a density under the utilisation rather than stop, so the flow refuses one.

The block placed and routed clean up to 63% utilisation, at a density of 0.73, in rows of 48 sites. At 64% and over, with rows of 47 sites or fewer, detailed placement left a cell unplaced, and at 65% it did so at densities from 0.70 to 0.90. These runs used the flow and cells of commit b16d82c, one at a time under `taskset -c 0,1`, each in a folder of its own, and the routing time is the one the flow prints for detailed routing. Before the redraw of the pins above, the whole flow of the 35% block took 152 and 170 s in two runs, most of it in detailed routing, against 14.6 s of detailed routing after it.

| utilisation | density | core | detailed routing | result |
|---|---|---|---|---|
| 35% | 0.5 | 29.44 by 29.92 um, 11 rows of 64 sites | 14.6 s | clean |
| 45% | 0.55 | 26.22 by 24.48 um, 9 rows of 57 sites | 9.7 s | clean |
| 55% | 0.65 | 23.46 by 21.76 um, 8 rows of 51 sites | 17.5 s | clean |
| 60% | 0.70 | 22.54 by 21.76 um, 8 rows of 49 sites | 16.7 s | clean |
| 63% | 0.73 | 22.08 by 21.76 um, 8 rows of 48 sites | 12.3 s | clean |
| 64% | 0.74 | 21.62 by 21.76 um, 8 rows of 47 sites | | a cell unplaced |
| 75% | 0.85 | 20.24 by 19.04 um, 7 rows of 44 sites | | cells unplaced |

tests/block.test runs the stream script on the routed DEF with a cell's GDS missing or empty, a wrong top cell, a missing or garbled DEF and a hidden klayout module, each of which must fail. Results go to build/block/abtrack_hd/ and are never committed. signoff/hd.toml names the routed database and GDS in its `[routed]` table.

| item | value |
|---|---|
| cells | 13 inv_1, 8 dcvs_xor2_1 and 4 dcvs_ao21_1 |
| taps | 13 tap_1 |
| fill | 215 sky130_fd_sc_hd__fill_2 and 13 sky130_fd_sc_hd__fill_1 |
| core | 11 rows of 65 sites, 29.90 um by 29.92 um |
| die | 41.31 um by 41.31 um |
| cell area | 340 um2, taps included |

These figures come from `make check` on a clean clone of commit 906e35d, whose detailed routing took 18.3 s. The router needs an access point on every pin, and scripts/check_pins.py counts the places of every signal pin.

## Benches

benches/flip.sp and benches/resolve.sp hold every DCVS cell of the library. benches/write_benches.tcl writes them from the characterisation setup and the CDL views, `make` writes them again into build/benches/, and signoff's rebuilt check holds the committed decks equal to those. Each deck drives each cell along one walk through every ordered pair of different legal vectors, 12 changes for dcvs_xor2_1 and 56 for dcvs_ao21_1, in one transient. A DCVS cell holds its state, so a tree path has to overturn its keeper only when the vector before left the other rail high, and only the full set of ordered changes puts every tree path against every keeper state.

| setting | value |
|---|---|
| step | 3 ns for each change |
| input pair | both rails ramp in 50 ps, in opposite directions, and cross at half the supply at the start of the step |
| load | 10 fF on each output rail |
| transient | 5 ps between samples and at most 5 ps of time step |

The time step limit follows a review run, in which a 10 ps limit lost the time step on the dcvs_ao21_1 change from 111 to 000.

| figure | bench | meaning |
|---|---|---|
| CELL_swing_pct | flip | the least separation of the output pair over all changes, signed against the expected pair: 100 (V(expected high) - V(expected low)) / vdd at the end of each step, so a held pair reads about +100 and a stuck change about -100 |
| CELL_correct | resolve | 1 when both outputs stand within 10% of their expected rails at the end of every step, else 0 |
| CELL_settle_ns | resolve | the slowest settling over all changes, from the input crossing until the later output stays within 10% of its rail, where a change that never settles counts its whole step |
| CELL_keeper_margin | margin_CELL | the largest factor on the width of every keeper finger at which every change still flips, from the factors 1, 1.25, 1.5, 2, 2.5 and 3 |

Every figure comes from vector arithmetic on the linearised transient, and no measure in a deck can fail, so every run prints finite figures. An ideal source beside each output steps to the rail that the output should reach, and the decks compare the outputs with it.

### Keeper margin

benches/margin.tcl is a command bench that signoff runs for one cell at each corner and condition. It finds the keepers in the extracted netlist: the pfets on VPWR whose gates sit on each other's drains, with every finger of both sides. It writes one deck with a copy of the cell for each factor, with every keeper finger's w, ad, as, pd and ps multiplied by the factor, and runs all copies along the flip bench's walk in one ngspice process. A copy passes when its signed swing is 95 or more at the end of every step, the flip rows' bound. The margin is the largest factor at which that copy and every copy of a smaller factor pass, and 0 when the first fails.

The rows margin_dcvs_xor2_1 and margin_dcvs_ao21_1 are the project's own, in signoff/hd.toml, and not in the locked limits. They bind the margin at 1.5 or more at sf and fs, over the flip rows' supplies and temperatures. The cross-coupled pair regenerates, so a cell that flips at all reaches nearly full swing, and the flip rows alone show no margin.

### Results

These figures come from `make check` on a clean clone of commit 906e35d. Flip and margin run at each condition of the flip rows, and resolve runs 30 mismatch samples at tt_025C_1v80.

| corner | vdd | temp | dcvs_xor2_1 swing | dcvs_ao21_1 swing | dcvs_xor2_1 margin | dcvs_ao21_1 margin |
|---|---|---|---|---|---|---|
| sf_025C_1v80 | 1.6 V | -40 C | 100.0% | 100.0% | 3 or more | 3 or more |
| sf_025C_1v80 | 1.95 V | -40 C | 100.0% | 100.0% | 3 or more | 3 or more |
| sf_025C_1v80 | 1.6 V | 125 C | 100.0% | 100.0% | 2.5 | 3 or more |
| sf_025C_1v80 | 1.95 V | 125 C | 100.0% | 100.0% | 3 or more | 3 or more |
| fs_025C_1v80 | 1.6 V | -40 C | 100.0% | 100.0% | 2 | 2 |
| fs_025C_1v80 | 1.95 V | -40 C | 100.0% | 100.0% | 2.5 | 2.5 |
| fs_025C_1v80 | 1.6 V | 125 C | 100.0% | 100.0% | 2 | 2 |
| fs_025C_1v80 | 1.95 V | 125 C | 100.0% | 100.0% | 2.5 | 3 or more |

| cell | correct, 30 samples | settling, least to greatest | settling, mean | settling, mean plus three sigma |
|---|---|---|---|---|
| dcvs_xor2_1 | 1 in every sample | 0.335 to 0.365 ns | 0.348 ns | 0.368 ns |
| dcvs_ao21_1 | 1 in every sample | 0.330 to 0.355 ns | 0.343 ns | 0.361 ns |

The least swing of 100.0% rounds 99.9999%. The margin is limited at fs and 1.6 V, where the high-threshold keeper opposite a falling inner node turns on late.

### Static timing against transistors

benches/sta.tcl is a command bench that signoff runs for each DCVS cell at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, the corners with a Liberty. It drives the cell's input pairs as a block does, and times the same circuits with OpenSTA on the shipped Liberty of the corner. It has two runs. The centre run, `tclsh benches/sta.tcl`, drives the pairs from four kinds of driver side by side in one deck.

| driver | true rail | complement rail |
|---|---|---|
| true | the ramp | an inv_1 on the true rail, as the routed block makes a_n from a |
| complement | an inv_1 on the complement rail | the ramp |
| inverted | an inv_1 on the ramp | an inv_1 on the true rail |
| dcvs | output X of a copy of the cell wired as a buffer | output X_N of the same copy, whose input pair is two ramps that cross at half the supply |

Its ramps have a 20% to 80% slew of 0.1223 ns. The slew run, `tclsh benches/sta.tcl slews`, drives the pairs with the true kind alone, at each of the seven input slews of the Liberty's grid from 10 ps to 1.5 ns, with one copy of the cell for each slew in one deck. Every ramp has the input waveform of signoff/hd.toml. Each output of the cell under test carries 7.1 fF, the centre of the Liberty's grid. Each change has the characteriser's history: for each input pair and each side state in which an output switches, one transient starts at the operating point with the pair low, raises the pair and lowers it one step later. The step is 3 ns, or the slowest ramp's edge plus 1.5 ns where that is longer. OpenSTA reads the same circuits as a Verilog netlist, with each ramp an input port of the same transition, the same loads and no wire parasitics on either side, and holds the side pairs by case analysis. For every output edge the bench divides the transistor delay, from the ramp's 50% crossing, by STA's greatest and by its least arrival from the ramps that move.

| figure | meaning | bound |
|---|---|---|
| CELL_late_pct | the greatest transistor delay, as a percentage of STA's greatest delay of the same edge | at most 105 |
| CELL_early_pct | the least transistor delay, as a percentage of STA's least delay of the same edge | at least 95 |

The project's rows sta_late_CELL and sta_early_CELL in signoff/hd.toml bind them in the centre run, and sta_slews_late_CELL and sta_slews_early_CELL in the slew run. A late figure over 105 is a path that static timing passes and the transistors fail at setup, and an early figure under 95 one that they fail at hold. Every STA delay of the bench must be 40 ps or more, where 5% is wider than the specification's 2 ps, and the bench stops on a shorter one. The bench also prints both figures for each circuit, named by its kind and, in the slew run, by its slew, such as CELL_late_true_1500ps_pct.

The Liberty passes the four rows of the centre run. It times every change of a pair from both of its rails, with one side state per arc and the input waveform of inv_1's edge, and the output pfets are 0.80 um, as the sections Complement rails, Input waveform and Chosen sizes explain. These figures come from `make check` on a clean clone of commit 906e35d. Each cell is worst at ss_100C_1v60 on both figures.

| cell | corner | late | early | latest kind | earliest kind |
|---|---|---|---|---|---|
| dcvs_xor2_1 | tt_025C_1v80 | 102.7% | 96.9% | dcvs | inverted |
| dcvs_xor2_1 | ss_100C_1v60 | 103.4% | 96.6% | dcvs | true |
| dcvs_xor2_1 | ff_n40C_1v95 | 103.3% | 96.9% | dcvs | inverted |
| dcvs_ao21_1 | tt_025C_1v80 | 99.3% | 96.6% | true | dcvs |
| dcvs_ao21_1 | ss_100C_1v60 | 100.1% | 95.6% | true | dcvs |
| dcvs_ao21_1 | ff_n40C_1v95 | 98.6% | 96.9% | true | dcvs |

On the Liberty of commit fa0d16e the same bench gave dcvs_xor2_1 up to 152.9% late and 81.3% early, and dcvs_ao21_1 up to 139.1% late and 74.4% early, in `signoff sim` of commit 1f09bca.

The slew run misses its bounds at every corner, and signoff/pending lists its four rows. signoff/attempts/ holds the records of three changes to the cells that were tried against these rows and failed, and each row names them. The late figures peak at the slowest slews, where inv_1 gives a late and fast complement, and the early figures mostly at 10 ps, where the complement lags the true rail. These figures come from `make check` on a clean clone of commit 267e1ac.

| cell | corner | late | slew of the latest | early | slew of the earliest |
|---|---|---|---|---|---|
| dcvs_xor2_1 | tt_025C_1v80 | 106.0% | 1.5 ns | 94.5% | 10 ps |
| dcvs_xor2_1 | ss_100C_1v60 | 106.5% | 0.6495 ns | 93.6% | 10 ps |
| dcvs_xor2_1 | ff_n40C_1v95 | 108.6% | 1.5 ns | 95.2% | 10 ps |
| dcvs_ao21_1 | tt_025C_1v80 | 108.7% | 1.5 ns | 96.5% | 10 ps |
| dcvs_ao21_1 | ss_100C_1v60 | 104.8% | 1.5 ns | 94.7% | 1.5 ns |
| dcvs_ao21_1 | ff_n40C_1v95 | 110.8% | 1.5 ns | 96.9% | 10 ps |

tests/sta.test runs both runs of the bench on dcvs_xor2_1 at tt_025C_1v80. It holds STA's least delay of the true drivers' edge from A to X in the centre run, and its greatest delay of the same edge at 1.5 ns in the slew run, to the Liberty's table entries, and the transistor delay of one edge of each run to a second simulation of that change alone, read by ngspice's measure, within 0.5%. The edge of the slew run is A rising in 1.5 ns. It also tests the plan of each driver, the ramp of each slew, the crossings and step with ramps just under and just past the lengths that move them, a run name that the bench does not have, the STA log reader with missing, repeated, garbled and failed arrivals, the greatest and least picks in both orders, a delay just under 40 ps, ratios just past 105 and 95, and the measurement of synthetic transients.

### Cross-checks

tests/bench.test runs the dcvs_ao21_1 walk at tt_025C_1v80 alone, takes its slowest change, from 000 to 110, and simulates that change on its own with a 1 ps time step, reading the settling from the waveform. In the run named above, the walk gave 400 ps and the single change 400.2 ps, where the test allows 5%.

tests/margin.test runs tests/cases/margin/crosscheck.sp at fs_025C_1v80, 1.6 V and -40 C, with each cell's keepers at its margin and at the next factor. Each change starts from the operating point of the vector before it and is read at the end of a 3 ns step.

| cell | change | X and X_N at the margin | X and X_N one factor above |
|---|---|---|---|
| dcvs_xor2_1 | AB from 00 to 01, X should rise | 1.600 V and 0 V, at 2 | 0.02 mV and 1.600 V, at 2.5, stuck |
| dcvs_xor2_1 | AB from 10 to 11, X should fall | 0 V and 1.600 V, at 2 | 1.600 V and 0.01 mV, at 2.5, stuck |
| dcvs_ao21_1 | A1 A2 B1 from 000 to 011 | 1.600 V and 0 V, at 2 | 1.600 V and 0 V, at 2.5 |
| dcvs_ao21_1 | from 000 to 101 | 1.600 V and 0 V, at 2 | 1.600 V and 0 V, at 2.5 |
| dcvs_ao21_1 | from 000 to 110 | 1.600 V and 0 V, at 2 | 0.02 mV and 1.600 V, at 2.5, stuck |

A copy of the margin deck of the same condition, with a print of each step's swing added and run once on the cells of commit 8df9555, shows which changes of the full walk fail at 2.5. They are steps 1 and 10 of 12 for dcvs_xor2_1, from 00 to 01 and from 11 to 10. For dcvs_ao21_1 they are steps 11, 26, 28, 32, 34, 44 and 47 of 56: the change from 000 to 110, the changes into 010 from 111, 011, 101 and 110, and the changes from 111 to 100 and from 100 to 110. B1 is as wide as the other tree nfets since the redraw, so the changes that B1 alone must flip no longer limit the margin.

### Tests of the benches

| file | what it checks |
|---|---|
| tests/bench.test | the walk through every ordered pair, the complementary rails of the stimulus, the measurement on behavioural cells (one that settles, one that stops just inside and just outside the 10% band, and a stuck one), and the settling cross-check |
| tests/margin.test | the keeper search on a netlist with no pair, two pairs, a missing or garbled netlist, the margin pick with the last passing factor the largest, the smallest, none, and a pass after a failure, a cell whose keepers are already doubled, whose margin halves, and the margin cross-check |

## Comparison with the kit

benches/compare.tcl simulates each DCVS cell beside its nearest sky130_fd_sc_hd cell at tt_025C_1v80: dcvs_xor2_1 beside xor2_1 and dcvs_ao21_1 beside a21o_1. signoff supplies both netlists extracted from their layouts. The bench runs three circuits in one transient. The DCVS cell on ideal input pairs whose rails cross at half the supply, the kit cell, and the DCVS cell with each input pair driven by an extracted copy of the same cell wired as a buffer, on a supply of its own. Every input slews in 0.2 ns from 20% to 80% of the supply, and every output carries 10 fF. The inputs walk so that every change of an input comes once after every change that can come before it, because the charge left on the inner stack nodes moves some delays of dcvs_xor2_1 by up to 8%.

| figure | meaning |
|---|---|
| CELL_delay_ps | the worst 50% delay over every arc, edge, side state and history |
| CELL_energy_fj | the supply energy per change that switches the outputs, with ideal input pairs, less the leakage, with the C V^2 of the rising output's load included |
| CELL_driven_energy_fj | the same with driven input pairs, less the drivers' own supply energy, which adds the current that flows while both rails of an input pair are high (second review case S3) |
| CELL_cap_RAIL_ff | the input capacitance of each rail, as charge over swing |

The delay rows of the DCVS cells are binding project rows in signoff/hd.toml, at most 320 ps for dcvs_xor2_1 and 340 ps for dcvs_ao21_1 at tt_025C_1v80. The kit figures, the energies and the capacitances are stretch rows, which print and gate nothing. The cells as first drawn failed both delay rows, at 438 and 459 ps in `make check` on a clean clone of commit 6568720. The redrawn cells pass them.

These figures come from `make check` on a clean clone of commit 906e35d.

| cell | worst delay | energy, ideal inputs | energy, driven inputs | rail capacitance |
|---|---|---|---|---|
| dcvs_xor2_1 | 318 ps (X 317, X_N 318) | 96.7 fJ | 96.6 fJ | 3.95 to 6.06 fF |
| sky130_fd_sc_hd__xor2_1 | 320 ps | 27.0 fJ | | 4.27 to 4.37 fF |
| dcvs_ao21_1 | 329 ps (X 329, X_N 306) | 93.2 fJ | 87.5 fJ | 2.34 to 2.86 fF |
| sky130_fd_sc_hd__a21o_1 | 279 ps | 28.5 fJ | | 2.35 to 2.60 fF |

dcvs_xor2_1 is 0.4% faster than xor2_1, and dcvs_ao21_1 is 18% slower than a21o_1 but within its own target. Both spend more than three times the kit's energy per event, because every change switches both outputs and both inner nodes. With driven inputs, dcvs_xor2_1 takes 0.1% less energy than with ideal ones and dcvs_ao21_1 6.1% less. The drivers are copies of the redrawn cells, whose output edges differ from the 0.2 ns ramps of the ideal pairs, and the bench does not separate the causes.

tests/compare.test holds the kit delays to the kit's own tt Liberty at 0.2 ns and 10 fF within 10%, one arc of dcvs_xor2_1 and every rail's capacitance to the project's Liberty within 5%, the ideal-input energy to the Liberty's rise_power and fall_power of the same arc plus the load's C V^2, and the driven energy to a second run that measures only the driven cell's supply within 2%. It also tests the worst-delay pick with unequal arcs in both orders and missing or garbled results. The kit's Liberty reads its cells about 6% faster than this bench simulates their extracted layouts. For xor2_1 the tt Liberty gives 302 ps at 0.2 ns and 10 fF, as tests/compare.test reads it, against the 320 ps of the compare bench in `make check` on a clean clone of commit 8df9555, and a separate deck gave the same 6%, so that tolerance is 10%, as signoff allows for the median of an extracted kit cell against its tables.

### Resize study

The DCVS cells as first drawn missed both delay targets, so studies/sizing.tcl resizes copies of the extracted netlists by device role and measures each candidate in both libraries. It maps each copy to g5v0d10v5 devices as the retargeter is planned to, with W times 1.37 for nfets and 0.85 for pfets, L at 0.5 um, and the 0.42 um floor met by a longer device. It then runs the keeper margin at sf and fs, 3.0 V, -40 and 125 C, because every pfet of abtrack_hv has the one threshold of pfet_g5v0d10v5 and the source's margin need not carry over.

Each candidate sets every device of a role to the width it had in commit 4adaa61, where the study began, times the candidate's factor. The candidate `reference` therefore stands for the cells as first drawn, and the candidate `drawn` measured the cells as they were drawn at commit 03f5fa4, with no resize. The resized copies keep the wiring capacitors of the layouts they start from, so a candidate's figures differ somewhat from those of a cell drawn to its sizes.

The figures below come from studies/sizing.tcl on the cells of commit 03f5fa4, with 0.63 um output pfets. The run took the 225 runs of dcvs_xor2_1 from an earlier run on the same netlist and ran the 225 of dcvs_ao21_1 in 1485 s of wall time on four workers. build/studies/sizing/sizing.md holds every candidate, state and condition. Each pair of figures is dcvs_xor2_1, then dcvs_ao21_1.

| candidate | keeper | output nfet | output pfet | tree finger | lone tree | extra sites | worst, arcs | worst, all changes | energy | leakage | source margin | target margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| drawn | 0.99, 0.84 hvt | 0.65 | 0.63 | 0.65 | 1.30 | 0, 0 | 308, 324 ps | 308, 351 ps | 94.8, 90.4 fJ | 9.91 to 9.91, 11 to 11.7 pW | 2, 2 | 3 or more, 3 or more |
| reference | 0.42 hvt | 0.42 | 0.84 | 0.42 | 0.42 | 0, 0 | 429, 478 ps | 429, 495 ps | 74.2, 75.4 fJ | 6.98 to 6.98, 6.79 to 7 pW | 2.5, 2 | 3 or more, 3 or more |
| k084_n084_t063 | 0.84 hvt | 0.84 | 0.84 | 0.63 | 0.63 | 3, 1 | 317, 369 ps | 317, 389 ps | 93.1, 95.4 fJ | 11.8 to 11.8, 11.1 to 11.9 pW | 2, 1.5 | 3 or more, 2.5 |
| k063_n063_t063 | 0.63 hvt | 0.63 | 0.84 | 0.63 | 0.63 | 0, 0 | 349, 399 ps | 349, 413 ps | 84.5, 85.5 fJ | 6.13 to 6.13, 5.48 to 6.21 pW | 3 or more, 2 | 3 or more, 3 or more |
| k063_n084_t063 | 0.63 hvt | 0.84 | 0.84 | 0.63 | 0.63 | 3, 1 | 340, 391 ps | 340, 405 ps | 86.4, 87.5 fJ | 6.24 to 6.24, 5.6 to 6.32 pW | 3 or more, 2 | 3 or more, 3 or more |
| k063_n042_t084 | 0.63 hvt | 0.42 | 0.84 | 0.84 | 0.84 | 10, 6 | 368, 427 ps | 368, 436 ps | 84.9, 85.0 fJ | 6.4 to 6.4, 5.37 to 6.53 pW | 3 or more, 2.5 | 3 or more, 3 or more |
| svt063_n063_t063 | 0.63 pfet_01v8 | 0.63 | 0.84 | 0.63 | 0.63 | 0, 0 | 306, 355 ps | 306, 368 ps | 88.6, 89.5 fJ | 188 to 188, 188 to 188 pW | 2.5, 2 | 3 or more, 3 or more |
| svt063_n084_t063 | 0.63 pfet_01v8 | 0.84 | 0.84 | 0.63 | 0.63 | 3, 1 | 297, 346 ps | 297, 360 ps | 90.5, 91.5 fJ | 188 to 188, 188 to 188 pW | 3 or more, 2 | 3 or more, 3 or more |
| k084_n065_t065 | 0.84 hvt | 0.65 | 0.84 | 0.65 | 0.65 | 0, 0 | 322, 373 ps | 322, 392 ps | 91.4, 93.5 fJ | 11.7 to 11.7, 11 to 11.8 pW | 2, 1.5 | 3 or more, 2.5 |
| k084_n065_t065_b084 | 0.84 hvt | 0.65 | 0.84 | 0.65 | 0.84 | 0, 0 | 322, 347 ps | 322, 360 ps | 91.4, 92.8 fJ | 11.7 to 11.7, 11 to 11.8 pW | 2, 2 | 3 or more, 3 or more |
| k100_n065_t065 | 1.00 hvt | 0.65 | 0.84 | 0.65 | 0.65 | 0, 0 | 313, 368 ps | 313, 389 ps | 96.8, 99.6 fJ | 9.86 to 9.86, 9.17 to 9.95 pW | 2, 1.5 | 3 or more, 2 |
| k100_n065_t065_b084 | 1.00 hvt | 0.65 | 0.84 | 0.65 | 0.84 | 0, 0 | 313, 337 ps | 313, 352 ps | 96.8, 98.7 fJ | 9.86 to 9.86, 9.17 to 9.95 pW | 2, 1.5 | 3 or more, 2.5 |
| k100_n065_t065_p063 | 1.00 hvt | 0.65 | 0.63 | 0.65 | 0.65 | 0, 0 | 308, 363 ps | 308, 383 ps | 95.1, 98.0 fJ | 9.79 to 9.79, 9.1 to 9.88 pW | 2, 1.5 | 3 or more, 2 |
| k084_n065_t065_p063_b084 | 0.84 hvt | 0.65 | 0.63 | 0.65 | 0.84 | 0, 0 | 316, 342 ps | 316, 354 ps | 89.8, 91.2 fJ | 11.6 to 11.6, 11 to 11.7 pW | 2, 2 | 3 or more, 3 or more |
| svt063_n065_t065_b084 | 0.63 pfet_01v8 | 0.65 | 0.84 | 0.65 | 0.84 | 0, 0 | 303, 328 ps | 303, 337 ps | 88.9, 89.2 fJ | 188 to 188, 188 to 188 pW | 3 or more, 2.5 | 3 or more, 3 or more |

The worst arc delay is the worst 50% delay over every change of one input pair, at tt, 1.8 V and 25 C, with 0.2 ns slews and 10 fF on each output, as the compare bench takes it. The worst over all changes adds the changes of two or three input pairs at once. Energy is the mean supply energy of a step in which the outputs switch, and leakage is the least and greatest over the legal states. A margin of 3 means 3 or more. Extra sites are an estimate from the added fingers and the free room of each row.

### Chosen sizes

Both cells are drawn to one pfet type, the high-threshold pfet_01v8_hvt, so the hvtp band needs no hole and the retargeter no second pfet type. A standard-threshold keeper leaks 188 pW against 5 to 12 pW.

| cell | keepers | tree nfets | output nfet, pfet | sites |
|---|---|---|---|---|
| dcvs_xor2_1 | 0.99 um, two fingers of 0.495 um | 1.30 um, two fingers of 0.65 um | 0.65 um, 0.80 um | 19, one added |
| dcvs_ao21_1 | 0.84 um, two fingers of 0.42 um | 1.30 um, two fingers of 0.65 um, B1 included | 0.65 um, 0.80 um | 17, two added |

- dcvs_xor2_1 takes the keeper and tree sizes that a first run of the study recommended, with keeper fingers 5 nm narrower, which the layout needed. On the layout of commit 03f5fa4 it met its target at 308 ps, the same as the candidate k100_n065_t065_p063 with 1.0 um keepers, and 0.84 um keepers with the same outputs would also have met it, at 316 ps, for about 5 fJ less per event.
- dcvs_ao21_1 widens B1 to 1.30 um, beyond the 0.84 um that the first run recommended. On the layout of commit 03f5fa4 that recommendation, k084_n065_t065_p063_b084, measured 342 ps, 2 ps over the target, while B1 at 1.30 um gave 324 ps at the same margins. All three nfet strips then keep the full 0.65 um height with no step in their diffusion.
- The output pfets are 0.80 um, wider than the 0.63 um of the study. The rising output of a DCVS cell then has an edge close to inv_1's, which the Liberty's input waveform takes, and the section on static timing below gives the reason. In dcvs_xor2_1 the poly bar from an output pfet's gate to the keepers no longer fits below a 0.80 um pfet, so each keeper pair has a pad of its own and the cell takes a 19th site. dcvs_ao21_1 keeps its 17 sites.
- The target margin of both cells was 3 or more at every condition in the study run, with 0.63 um output pfets, above the 1.5 that the issue binds. The study has not run on the 0.80 um output pfets, and signoff/pending says so.
- Changes of several pairs at once are slower than any single-pair arc in dcvs_ao21_1, 351 ps from 111 to 100. Neither the Liberty nor the compare bench sees such a change, because both move one pair at a time.

The cells measure as follows. Delay and energy come from the compare bench and the source margins from the margin bench, in `make check` on a clean clone of commit 906e35d, and leakage from its tt_025C_1v80 Liberty.

| cell | worst delay | energy, ideal inputs | leakage | source margin |
|---|---|---|---|---|
| dcvs_xor2_1 | 318 ps | 96.7 fJ | 9.96 pW | 2 |
| dcvs_ao21_1 | 329 ps | 93.2 fJ | 11.01 to 11.79 pW | 2 |

### Leakage before and after the redraw

These figures are the leakage_power of each legal state in the tt_025C_1v80 Liberty of commit 7e20a12, before the redraw, and in that of commit 906e35d, with the redrawn trees and keepers and the 0.80 um output pfets. The wider trees and keepers raise the leakage of dcvs_ao21_1 by about 65%. In dcvs_xor2_1 every state leaks the same, because each state leaves one inner node low with the same devices off.

| cell | inputs | before | now |
|---|---|---|---|
| dcvs_xor2_1 | A B = 00 | 12.44 pW | 9.96 pW |
| dcvs_xor2_1 | A B = 01 | 6.98 pW | 9.96 pW |
| dcvs_xor2_1 | A B = 10 | 6.98 pW | 9.96 pW |
| dcvs_xor2_1 | A B = 11 | 12.44 pW | 9.96 pW |
| dcvs_ao21_1 | A1 A2 B1 = 000 | 6.84 pW | 11.41 pW |
| dcvs_ao21_1 | A1 A2 B1 = 001 | 6.88 pW | 11.31 pW |
| dcvs_ao21_1 | A1 A2 B1 = 010 | 6.94 pW | 11.79 pW |
| dcvs_ao21_1 | A1 A2 B1 = 011 | 6.88 pW | 11.30 pW |
| dcvs_ao21_1 | A1 A2 B1 = 100 | 6.93 pW | 11.70 pW |
| dcvs_ao21_1 | A1 A2 B1 = 101 | 6.88 pW | 11.30 pW |
| dcvs_ao21_1 | A1 A2 B1 = 110 | 7.00 pW | 11.79 pW |
| dcvs_ao21_1 | A1 A2 B1 = 111 | 6.79 pW | 11.01 pW |

## Sign-off

The project needs the `signoff` command. It judges the libraries, and only a run whose last line is SIGNOFF PASS is signed off. signoff/hd.toml configures abtrack_hd and includes the locked limits in signoff/hd.limits.toml, which is a copy of the specification and is never edited. signoff/pending lists, one row each with its reason, every check that does not pass yet and every cell, study and planted fault of the plan that is not built yet. While it holds a row, a run ends SIGNOFF OPEN at best, and there is no release.

signoff's original check leaves out cells with no device, such as abtrack_hd__tap_1. For those cells `make check` runs scripts/check_original.py, which compares the cell with every cell of the kit's sky130_fd_sc_hd GDS in diffusion, poly and met1, in all eight orientations and at any offset. It exits 0 when the cell differs, 1 on a copy and 2 when it cannot run, for example without the klayout module. signoff/pending keeps a row for this gap in signoff.

signoff/hv.toml configures abtrack_hv with the locked limits in signoff/hv.limits.toml. It lists the four central cells that the retargeter writes, with tap_1 as the tap, and holds every committed target view to the one just built. `signoff run signoff/hv.toml` passes drc, abutment, lvs, pex, lef, original, rebuilt and faults for them, and scripts/check_original.py judges abtrack_hv__tap_1 against the kit's sky130_fd_sc_hd, the only cell library installed. Its logic, liberty, arcs, spec and routed checks wait for the abtrack_hv characterisation, benches and routed block, which signoff/pending lists. signoff/hv.toml also plants the mapper fault of the plan, tests/faults/mapper_drops_folded_device.patch, which drops one finger of each folded device from the count that the placer lays out. Its build retargets dcvs_xor2_1 again, and lvs of that cell catches it, with each tree nfet at 0.89 um in the layout against 1.78 um in the schematic.

Today `signoff run signoff/hd.toml` passes drc, abutment, lvs, pex, lef, logic, liberty, arcs and rebuilt for the four central cells, and routed for the block, and it catches both planted faults. Its rebuilt check also holds the layouts of the two scripted cells to their scripts. Its original check judges the three cells with devices (inv_1, dcvs_xor2_1 and dcvs_ao21_1), and scripts/check_original.py judges tap_1. It also passes the flip, resolve, settle, keeper margin and compare delay rows of dcvs_xor2_1 and dcvs_ao21_1, and the static timing rows of their centre run. The run ends SIGNOFF OPEN, because the spec rows of dcvs_and2_1, dcvs_mux2_1 and dcvs_dr2se_1 wait for those cells, and the static timing rows of the slew run miss their bounds.

## Run times

The 8-core figures come from runs of `.ci/run`, under `/usr/bin/time`, on clean clones of commits 11c7e2b and 906e35d with an empty HOME, on the 8-core machine of the chip kind. Each ran with no other job and built and signed off both libraries. The first ended with `tests: 905 passed, 0 failed, 0 skipped`, and the second, which also ran the static timing benches, with `tests: 1079 passed, 0 failed, 0 skipped`. The 2-core figures come from one run of `taskset -c 0,1 make check`, under `/usr/bin/time`, on a clean clone of commit 8e08f3b with an empty HOME. Other jobs ran on the other six cores meanwhile, and the 20 unit tests of the two studies failed at once in that run, because .gitignore held back their logs. The characterisation time is the one that char/characterise.tcl prints for its decks, which it runs in as many workers as `nproc` gives. The bench time is the one that signoff prints for its spec check, which runs the flip, resolve, margin and compare benches, and from commit 1f09bca the static timing benches too.

| run | wall time | CPU time, user and system |
|---|---|---|
| `.ci/run` with `make check`, 8 cores, commit 11c7e2b | 703 s | 2435 s |
| characterisation within it, 8 workers | 73 s | |
| benches within it, 8 cores | 238 s | |
| `.ci/run` with `make check`, 8 cores, commit 906e35d | 750 s | 2738 s |
| characterisation within it, 8 workers | 104 s | |
| benches within it, 8 cores | 262 s | |
| `taskset -c 0,1 make check`, 2 cores, commit 8e08f3b | 1472 s | 2414 s |
| characterisation within it, 2 workers | 216 s | |
| benches within it, 2 cores | 880 s | |

The specification allows `make check` 60 minutes on 8 cores. The plan budgets 110 minutes under `taskset -c 0,1`, 6 minutes for the characterisation of one library at three corners on 8 cores, and 2 minutes for retargeting all cells. Retargeting takes 1 to 2 s for each central cell and 7.6 s for the rule table, as the section Retargeter gives.

## Continuous integration

.ci/run installs the Debian packages the project uses, checks that the machine's tools are present, and runs `make check`. It passes with an empty HOME. xschem and Magic each run in a private folder with a home of their own, because xschem may exit with no netlist where $HOME/.xschem is missing and Magic 8.3 crashes where HOME is unset.
