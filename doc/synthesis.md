# How the synthesiser draws a cell

This note describes what `epsom` does today, where it follows the architecture and where it had to choose. Every length it uses comes from rules/sky130_hd.toml; this note names the keys and not their values.

## Flow

1. **Read.** `epsom.netlist` reads SPICE or CDL subcircuits with M or X lines and the kit's device names, with or without the `sky130_fd_pr__` prefix. It takes the kit's CDL as it stands: `m` gives that many devices, continuation lines are joined, and the layout parameters (sa, sb, sd, area, perim, topography, mult) are ignored by name. Only the named subcircuit's lines are read as devices, so the rest of a library file may hold devices that we do not draw. special_nfet_01v8 is a lower-row device from `drc_min_width` up to, not including, `model_min_width`, as in the kit's latches; Magic extracts an nfet of that width inside areaid.standardc by the same name. An unknown line, device, parameter, gate length or unmodelled width is an error that names the file and line.
2. **Fold.** A device wider than its row's maximum is split into the fewest equal fingers that fit. Each finger is rounded to the grid, so a drawn total may differ from the schematic by half a grid step a finger. A width with no fold of at least the model minimum a finger is refused at its line.
3. **Trails.** `epsom.euler` covers each row's diffusion graph with the fewest trails (networkx Euler paths after pairing odd vertices). Walks started from turned edge orders give other covers of the same count. Given the other row's gate sequence, the walk takes edges in that sequence's order instead, so that the two rows' gates line up (the method of Uehara and van Cleemput).
4. **Place.** `epsom.place` orders and flips the trails of each row, merges the two rows' gates into columns and compacts them from left to right (below). The rows' orders are chosen together. Each row's narrowest arrangements are merged with the other row's narrowest, with the arrangements walked in their gate order, and with those whose gate sequences share the longest common subsequence with them. The few narrowest placements go on, each with an access point for every pin, moved or widened only where a pin has none. A separation constraint of the generator file removes every placement that does not meet it (below). Every search is bounded by the counts of the rule table's `[search]`, and the report gives the counts reached.
5. **Route.** `epsom.route` routes every signal net with negotiated congestion (PathFinder), on li1 alone first and with met1 only if li1 fails, first on the platform's met1 rows and then on every routing level. It checks its own wires against the rule table and fails with an error rather than write a wrong cell.
6. **Draw.** `epsom.draw` places our PCells (library EPSOM: TransistorStack, DiffContact, PolyContact, ViaStack) with the template, the gate poly and the routed wires, flattens the result and writes one top cell to GDS. `epsom.lef` writes the LEF abstract from that GDS.

If the best placement cannot be routed within the router's iteration count, the next placement is tried, and then the best one with one more site. The report lists every widening with its cause, the compacted width of the narrowest placement, and the area of in-cell met1.

## Columns and poly contacts

A column holds at most one gate of each row. Every gate reaches a poly contact in the middle band, and every poly contact lies inside one full-width npc band. The rule table gives two arrangements of the band.

| arrangement | contact rows | npc band | used when |
|---|---|---|---|
| one row | `one_row_contact_y` | `npc_one_row` | any upper finger is too wide for a second row |
| two rows | `two_row_contact_y` | `npc_two_rows` | every upper finger leaves licon.9 clear below the upper row |

In one row every column's contact shares a single row, so two gates of different nets cannot share a column: their contacts would stand side by side in the same row. Gates on the same net share a column and one contact.

Two rows are narrower but leave no li1 channel across the middle of the cell, so where the upper fingers allow two rows the placer keeps the best placements of each arrangement and the router tries them in order of width.

In two rows a column with only an upper gate takes its contact in the upper row, and any other column takes it in the lower row. A column can then hold an upper and a lower gate of different nets, with the poly cut between the rows. This is the column sharing of the architecture, and it is what makes two rows narrower.

The compactor places columns left to right at the least x that the diffusion gaps (`[gaps]`), the poly spacing in each contact row (poly.2 between contact pads of licon.1 plus two licon.8) and the li1 spacing between the contacts' li1 (li.3) allow. A contact may sit left or right of its gate with a poly jog; the merge search tries both for every column and keeps the states that no other state beats.

A net with diffusion contacts in both rows must cross the band of poly contacts. In one contact row it crosses through a gap of li.3 + li.1 + li.3 between the two pads beside one of its contact columns, as the kit's nand4_1 takes Y between pads B and A, and reaches the gap along the levels above and below the pads. The gap's centre is a routing track of its own. In two contact rows it crosses down one of its own contact columns, so the compactor keeps the pads on either side of that column li.3 from an li1 wire there. The merge search chooses, for each such net, the column where this costs least, and keeps the merge that gives the most such nets a crossing, the narrowest among those.

In one contact row a gate net may instead cross through its own poly contact. That holds in simple gates but not in latches, where the gate nets' own contacts stand in other nets' way, so where a gate net also has diffusion contacts in both rows each placement is compacted a second time with gaps for the gate nets too. At equal width the placement with those gaps is tried first.

Nets that cross at the same column take gaps side by side, li.1 + li.3 apart, and right of any gap given before. A gap right of a pad is only given to a net whose contact column lies at least li.3 and a wire's width right of that pad. Otherwise the net's wire would run from its contact round the pad to the gap and ring the pad in, and the pad's own net could not leave it.

A gate on the net of the last poly contact in its contact row joins that contact's poly with a bar along the row and needs no contact of its own. Folded fingers of one device, and any run of gates on one net, so take a single poly contact, as the kit's nand2_4 joins its four A fingers. A bar never crosses another net's poly, since the compactor keeps a joined gate right of everything placed before it in that row.

The contacted gap takes licon.11a, the licon-to-gate spacing inside areaid.standardc, which sets the contacted gate pitch at the kit's 0.42 um. The uncontacted shared gap takes the larger of poly.2 and poly.7, since Magic writes poly.7 as an overhang of diffusion beyond each gate. We have not drawn the narrower gap to learn whether Magic allows it between two gates in series. In the cells drawn so far the contact rows set the pitch, not this gap.

## Diffusion contacts and poly contacts

A contacted region gets a column of licons under an li1 strip with li.5 at both ends. Rail nets keep only the `rail_licons` licons nearest their rail and run the strip into it, which leaves room for li1 between the rail contact and the poly contacts. Other nets align toward the middle of the cell.

A region whose strip holds a single licon either way may instead take li.5 on both sides in x, as the kit's contacts do. Its li1 then ends level with the licon, which sits as near its rail as li.3 from the rail li1 allows, and the levels at 0.74 and 0.80 pass above a lower contact and 1.58 and 1.87 below an upper one. Two such strips closer than a strip and li.3 would leave a notch or a short, so one of them stays narrow. Rail contacts are widened first, since a narrow one blocks every net where a narrow signal strip blocks only the others. A pin's strips stay narrow, because a short strip beside the rail holds no access point. A strip stops li.3 short of the li1 of any poly contact close enough in x to come within li.3 of it, and drops any licon that would bring it within li.3 of the rail li1. Upper-row licons also keep licon.4 from the npc band, which the two-row band can make the deciding rule.

A poly contact's li1 is wide or narrow. A wide pad takes li.5 on both sides in x and on the side away from its own row's diffusion, as the kit's nand2_1 does for its pin A; a licon at y = 1.16 then has li1 from 1.075 to 1.325. A narrow pad is as wide as its licon and takes li.5 above and below, as the kit's nand4_1 pads do, from 0.995 to 1.325. Both hold an mcon on the met1 row at 1.19. Narrow pads can stand 0.34 um apart, which lets two pads stand at the poly pads' own 0.48 um pitch, but they cut the 0.80 level below them; `route_y` holds 0.74 for that, which passes under a narrow pad and clear of a rail contact that is not right beside it. Each placement is compacted twice, once with pads spaced as narrow ones and once as wide ones. In the first, every pad that has room is widened afterwards. At equal width the placement of wide pads is tried first.

## Pins and access points

A signal pin is its net's own li1: the poly contact pads of an input, the contact strips of an output, and whatever li1 the router adds. The LEF pin is all of it.

The block router reaches a pin through an mcon. The placer looks for such an access point on the pin's pads and strips before routing, with the candidates of OpenROAD's pin access in the sky130hd platform: x on an li1 track, an li1 half-track or the shape's centre, and y on a met1 row or the shape's centre. A point serves where the mcon lies inside the pin's li1 and its met1 landing (the platform's L1M1_PR, wide in x) keeps met1.2 from the rails and from the cell's sides. One point is chosen for each pin so that no two landings come closer than met1.2, preferring li1 tracks on met1 rows and the side that the generator file asks for.

A placement whose pins are all served is left as it is. Otherwise it is tried moved right a grid step at a time within its slack, and then one or two sites wider. A pin that no move serves is an error that names it.

## Routing grid

Vertical tracks are the contact columns, the poly contacts, the crossing gaps, the gate columns and the platform's li1 tracks. Routing heights are the rule table's `route_y` and the contact rows. `route_y` holds heights that pass li.3 clear of the poly contacts' li1 and over a rail contact, so that li1 can run across both rows of diffusion and over the gates, as in the kit's cells. At every track and height there is an li1 node, and li1 runs between neighbouring tracks and heights.

met1 is offered in two grids, tried in this order. In the first, met1 nodes, vias and met1 wires keep to the platform's met1 rows from 0.51 to 2.21, a met1 pitch apart and on the rows of the pins' access points, and these rows are routing heights for li1 too. A via on such a row clears the wire on the next row, which the levels at 0.74 and 0.80 did not. In the second, met1 nodes and vias stand at every routing height, where a terminal hemmed in by its neighbours may still reach met1, and rows closer than the met1 pitch exclude each other through their conflicts. Neither grid routes every case that the other does. The report names the grid that routed.

Rather than list which tracks clash, the router gives every node and wire its shapes and marks two of them as conflicting when those shapes come closer than the layer's spacing. Two tracks closer than the li1 pitch are therefore never used by two nets at the same height. Shapes fixed by the placement (rails, contact strips, poly contacts) block every other net, and each pin's access landing blocks met1 and mcon for every net, so in-cell met1 never takes the block router's way in.

Every net is routed on li1 alone first. Only if that fails within the iteration count does the router build the grid again with met1 and route once more, and then once more on the second met1 grid, so met1 appears only in cells that li1 cannot route. In each iteration a net's own wiring is measured against li.1, li.3, met1.1, met1.2 and ct.2 as well. Where two of its pieces would leave a notch or a neck, those pieces count as overused, as a resource shared by two nets does, so a routing that the router accepts has no such shape. met1 pieces under met1.6 are lengthened after routing, and the router then measures width, spacing, area and shorts of everything on li1, mcon and met1 and refuses the routing on any error.

## Separation constraint

A generator file may list `[[separation]]` pairs of nets with a least distance `min_um`. Both nets must have source or drain regions in the cell. The placer measures, for every placement it compacts, the least edge-to-edge distance between the two nets' diffusion as TransistorStack draws it (a narrower finger's diffusion runs the whole region, a wider one reaches poly.7 into it), and drops every placement under the limit. The report gives each pair's distance in the chosen placement.

Row arrangements that keep the pairs apart on their own are tried first. Merging the rows only moves one row's columns further apart, so such an arrangement keeps its same-row pairs apart in every placement. They are found by cutting each trail cover between the near regions of every pair, then at one or two inner nets of any kind, within the rule table's `separation_arrangements` count. A netlist whose constraint no placement meets is an error that gives each pair's best distance.

`epsom.separation` measures the same figure on the written GDS. It extracts the layout with klayout.db, maps schematic nets to layout nets with the netlist comparer, and prints the least distance of each pair and the least of all pairs, rounded down to the grid. It takes its pairs and limit from its own command line, never from the generator file. signoff/epsom.toml runs it on the DICE latch as the bench `separation`.

## Width table

`make width` synthesises two sets into build/width/ and writes doc/width.md (a generated file). The first set is the kit's own circuits for a named list of its cells (`KIT_CELLS` in epsom.width), read from the kit's CDL under $PDK_ROOT and renamed kit_CELL, beside the width of the kit's cell from its LEF. They are never copied into the repository. The second is tests/cases/gates, circuits written here that carry no kit width, and the library's cells are judged from their own reports. Each row gives the compacted width, the synthesised width, the in-cell met1 area and the processor time of one synthesis on one core.

A case that does not synthesise, or is wider than its compaction or the kit's cell, is a miss. A missing kit file, a kit cell not in the CDL and a failed synthesis each give an error row. A miss stands on signoff/pending under synthesis:kit:NAME, synthesis:case:NAME or synthesis:cell:NAME with its cause and does not fail the build; a miss not listed there, or a listed case that now passes, does. signoff/gates.toml puts every case that synthesises, ours and the kit's, through signoff's drc and lvs.
