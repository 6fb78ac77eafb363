# How the synthesiser draws a cell

This note describes what `epsom` does today, where it follows the architecture and where it had to choose. Every length it uses comes from rules/sky130_hd.toml; this note names the keys and not their values.

## Flow

1. **Read.** `epsom.netlist` reads SPICE or CDL subcircuits with M or X lines and the kit's device names, with or without the `sky130_fd_pr__` prefix. An unknown line, device, parameter or gate length is an error that names the file and line.
2. **Fold.** A device wider than its row's maximum is split into the fewest equal fingers that fit. Each finger is rounded to the grid, so a drawn total may differ from the schematic by half a grid step a finger. A width with no fold of at least the model minimum a finger is refused at its line.
3. **Trails.** `epsom.euler` covers each row's diffusion graph with the fewest trails (networkx Euler paths after pairing odd vertices). Walks started from turned edge orders give other covers of the same count.
4. **Place.** `epsom.place` orders and flips the trails of each row, merges the two rows' gates into columns and compacts them from left to right (below). The few narrowest placements go on, each widened if its pins lack free pin tracks.
5. **Route.** `epsom.route` routes every signal net with negotiated congestion (PathFinder) on li1 and met1, checks its own wires against the rule table and fails with an error rather than write a wrong cell.
6. **Draw.** `epsom.draw` places our PCells (library EPSOM: TransistorStack, DiffContact, PolyContact, ViaStack) with the template, the gate poly and the routed wires, flattens the result and writes one top cell to GDS. `epsom.lef` writes the LEF abstract from that GDS.

If the best placement cannot be routed within the router's iteration count, the next placement is tried, and then the best one with one more site. The report lists every widening with its cause.

## Columns and poly contacts

A column holds at most one gate of each row. Every gate reaches a poly contact in the middle band, and every poly contact lies inside one full-width npc band. The rule table gives two arrangements of the band.

| arrangement | contact rows | npc band | used when |
|---|---|---|---|
| one row | `one_row_contact_y` | `npc_one_row` | any upper finger is too wide for a second row |
| two rows | `two_row_contact_y` | `npc_two_rows` | every upper finger leaves licon.9 clear below the upper row |

In one row every column's contact shares a single row, so two gates of different nets cannot share a column: their contacts would stand side by side in the same row. Gates on the same net share a column and one contact.

In two rows a column with only an upper gate takes its contact in the upper row, and any other column takes it in the lower row. A column can then hold an upper and a lower gate of different nets, with the poly cut between the rows. This is the column sharing of the architecture, and it is what makes two rows narrower.

The compactor places columns left to right at the least x that the diffusion gaps (`[gaps]`), the poly spacing in each contact row (poly.2 between contact pads of licon.1 plus two licon.8) and the li1 spacing between the contacts' li1 (li.3) allow. A contact may sit left or right of its gate with a poly jog; the merge search tries both for every column and keeps the states that no other state beats.

The uncontacted shared gap takes the larger of poly.2 and poly.7, since Magic writes poly.7 as an overhang of diffusion beyond each gate. We have not drawn the narrower gap to learn whether Magic allows it between two gates in series. In the cells drawn so far the contact rows set the pitch, not this gap.

## Diffusion contacts

A contacted region gets a column of licons under an li1 strip with li.5 at both ends. Rail nets align their licons toward the rail and run the strip into it. Other nets align toward the middle of the cell and drop any licon whose strip would come within li.3 of the rail li1. Upper-row licons also keep licon.4 from the npc band, which the two-row band can make the deciding rule.

## Routing grid

Vertical tracks are the contact columns, the poly contacts, the gate columns and the li1 pin tracks. Routing heights are the rule table's `route_y` and the contact rows. At every track and height there is an li1 node, a met1 node and an mcon between them; li1 and met1 run between neighbouring tracks and heights.

Rather than list which tracks clash, the router gives every node and wire its shapes and marks two of them as conflicting when those shapes come closer than the layer's spacing. Two tracks closer than the li1 pitch are therefore never used by two nets at the same height, and li1 runs horizontally wherever no other net's shapes forbid it, which in practice is the middle band and short jogs. Shapes fixed by the placement (rails, contact strips, poly contact li1) block every other net.

A pin is an li1 segment on a pin track that covers two neighbouring track points, so that the block router can reach it through an mcon. Each signal net must reach one.

After routing, each net's li1 and met1 are closed by half the spacing rule, which bridges gaps within the net that would otherwise be spacing errors, and met1 pieces under met1.6 are lengthened. The router then measures width, spacing, area and shorts of everything on li1, mcon and met1 and refuses the routing on any error.

## Pin tracks

Pins cannot outnumber pin tracks, and a pin track next to another net's contact strip or poly contact is of no use. Before routing, the placer matches pins to free pin tracks. Where a placement falls short it is tried moved right by quarter sites within its slack, and then widened by a site at a time. Each widening is reported.
