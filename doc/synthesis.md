# How the synthesiser draws a cell

This note describes what `epsom` does today, where it follows the architecture and where it had to choose. Every length it uses comes from rules/sky130_hd.toml; this note names the keys and not their values.

## Flow

1. **Read.** `epsom.netlist` reads SPICE or CDL subcircuits with M or X lines and the kit's device names, with or without the `sky130_fd_pr__` prefix. It takes the kit's CDL as it stands: `m` gives that many devices, continuation lines are joined, and the layout parameters (sa, sb, sd, area, perim, topography, mult) are ignored by name. Only the named subcircuit's lines are read as devices, so the rest of a library file may hold devices that we do not draw. special_nfet_01v8 and special_pfet_01v8_hvt are lower-row and upper-row devices from `drc_min_width` up to, not including, `model_min_width`, as in the kit's latches; Magic extracts a finger of that width inside areaid.standardc by the same name, and so does `epsom.separation`. An unknown line, device, parameter, gate length or unmodelled width is an error that names the file and line.
2. **Fold.** A device wider than its row's maximum is split into the fewest equal fingers that fit. Each finger is rounded to the grid, so a drawn total may differ from the schematic by half a grid step a finger. A width with no fold of at least the model minimum a finger is refused at its line.
3. **Trails.** `epsom.euler` covers each row's diffusion graph with the fewest trails (networkx Euler paths after pairing odd vertices). Walks started from turned edge orders give other covers of the same count. Given the other row's gate sequence, the walk takes edges in that sequence's order instead, so that the two rows' gates line up (the method of Uehara and van Cleemput). `epsom.arrange` orders and flips each cover's trails into a row of strips, and holds the alignment of two rows' gate sequences.
4. **Place.** `epsom.place` merges the two rows' gates into columns and compacts them from left to right (below). The rows' orders are chosen together. Each row's narrowest arrangements are merged with the other row's narrowest, with the arrangements walked in their gate order, and with those that align with them in the fewest columns and then the fewest contacts. The few best placements go on to the router. A placement whose busiest column carries more nets than the template leaves tracks free there is never returned (below). A separation constraint of the generator file removes every placement that does not meet it (below). Every search is bounded by the counts of the rule table's `[search]`, and the report gives the counts reached.

`epsom.synth` calls these steps in this order: fold, trails, placement, routing and drawing.
5. **Route.** `epsom.route` routes every signal net with negotiated congestion (PathFinder) on poly in the middle band and li1 first, and with met1 only if that fails, first on the platform's met1 rows and then on every routing level. The router places the poly contacts and picks each pin's access point. It checks its own wires against the rule table and fails with an error rather than write a wrong cell. We build the routing graph that it negotiates on in `epsom.graph`, and `epsom.geometry.poly_contacts` gives the places where a poly contact fits at a column, from the diffusion, gates, diffusion licons and npc strip alone, so that the placer can ask the same question without a graph.
6. **Draw.** `epsom.draw` places our PCells (library EPSOM: TransistorStack, DiffContact, PolyContact, ViaStack) with the template, the npc strip, the routed poly, contacts and wires, flattens the result and writes one top cell to GDS. `epsom.lef` writes the LEF abstract from that GDS.

Placements are ranked by width in sites, then by the nets across their busiest column, then by the number of split columns (below), then by an estimate of wire length, the sum over signal nets of the x extent of their contacts and gates. Half of the placements passed to the router have no split column, so that a cell whose split placements all fail still has placements of one-net columns to fall back on. The order in which placements are routed, the repair of sharing and the count of iterations are described below under Widening by width. The report lists every placement with its busiest column and its split columns, every widening and every repair with its cause, the compacted width of the narrowest placement, and the area of in-cell met1.

## Columns and room for contacts

A column holds at most one gate of each row. The router places every gate's poly contact (below), but the compactor still keeps room for one beside each column, in one of two arrangements of the band.

| arrangement | room kept at | used when |
|---|---|---|
| one level | `one_row_contact_y` | any upper finger is too wide for a second level |
| one level, staggered | `one_row_contact_y`, and the staggered level above it for some upper-only columns | an upper gate's fingers leave room for the staggered level |
| two levels | `two_row_contact_y` | every upper finger leaves licon.9 clear below the upper level |

Gates on the same net share a column and one contact. With one level, neighbouring contacts keep the pads' 0.48 um pitch (`pad_pitch`, the larger of a pad and poly.2 and a contact's li1 and li.3).

### Staggered contacts

With one level, a column that holds only an upper gate may keep its room on the staggered level instead, as the kit's dlxtp_1 contacts its narrow upper gates at 1.52 to 1.74 um. `geometry.stagger_level` derives the level and the widest upper finger beside which it fits.

| figure | derivation | value |
|---|---|---|
| staggered level | `one_row_contact_y` + the larger of two tall pads and poly.2, and two contact li1 and li.3 | 1.16 + 0.54 = 1.70 um |
| widest upper finger | `upper_diff_top` less the level, half a licon and the largest of licon.14, licon.9, and licon.15 with npc.4 | 2.485 - 1.70 - 0.085 - 0.235 = 0.465 um |

A contact on the staggered level and one on the row clear each other at any x, so a gate contacted on one level passes the other's pads only with its poly. An upper gate contacted on the row runs its poly through the staggered level and keeps poly.2 from the pads there, and a lower gate contacted on the row never reaches it. Neighbouring contacts that alternate between the levels may therefore stand at the contacted diffusion pitch of 0.42 um, where the pads' pitch moves every second gate right. A crossing net's wire runs through both levels, so it keeps its gap right of the last pad of either.

With both levels in use the two rows' gates no longer hold each other apart, so a column never stands left of the last one. A lower and an upper gate of two nets may stand a little apart, as the kit's pair at 3.07 and 3.145 um does, or at one x, where they make a split column whose upper contact sits on the staggered level. Such a split column keeps the staggered level clear up to its pad, since its upper contact may stand that high.

Each arrangement pair is merged without staggering, as before, and again with it where an upper finger allows the level. A staggered merge is kept only when it uses the level, and a merge without split columns only when staggering made none. Among merges of equal rank the one with fewer staggered contacts is preferred. A placement that keeps room on the staggered level counts that level as taken at every cut when its busiest column is measured.

With two levels a column with only an upper gate keeps its room on the upper level and any other column on the lower one, so columns of the two rows may stand closer, down to the diffusion pitch. Two levels are narrower but leave less room for li1 across the middle, so where the upper fingers allow them the placer keeps the best placements of each arrangement and the router tries them in order of width.

## Split columns

A column may hold an upper and a lower gate of different nets, as two columns of the kit's dlxtp_1 do. Its poly is cut in the band and each half needs its own connection. The merge is an alignment of the two rows' gate sequences, where a column is a gate of one row, two gates of one net, or two gates of two nets. It keeps the merges that give the most crossing nets a crossing, then the narrowest, then the one with the fewest split columns, since a column of one net saves a contact. Each arrangement pair is also merged without split columns, and both merges are kept.

Whether a split column costs width depends on the height of its band, the upper diffusion's bottom less the lower diffusion's top at that column.

| band holds | height | compactor keeps |
|---|---|---|
| two stacked contacts | `split_stacked`, 1.075 um | one place for both contacts |
| a contact and a jog passing it to the last contact | `split_jog`, 1.025 um | one place, the other half joined to the last contact |
| two jogs | `split_jogs`, 1.02 um | two places side by side, the pads' pitch apart |
| none of these | under 1.02 um | no split column |

The architecture gives 1.03, 0.85 and 0.66 um. Our heights are derived in `place.Geometry` from the rule table for the router's own shapes: stacked contacts are wide ones (below), a contact keeps licon.9 from the upper row, and the router draws a jog between neighbouring columns as tall as a tall pad, which makes the two jog heights larger than the architecture's. The band at a column is taken between the widest fingers of its gate and the gates beside it in its strip, since a wider finger reaches poly.7 into the shared region, within licon.14 of a contact on the column. The 0.60 um band between 1.00 um and 0.65 um fingers holds none, and the clocked stages of a latch between 0.42 um and 0.36 um fingers (1.47 um) hold all three. With two contact levels both halves take the level of their own row, which the two levels' spacing always allows.

A stacked pair is kept in order from the bottom up. A later half joins it only at the contact on its own side, and two later halves join it only in the same order, since two jogs to the pair in the other order would cross.

The compactor places columns left to right at the least x that the diffusion gaps (`[gaps]`), the poly spacing of the kept contacts (poly.2 between contact pads of licon.1 plus two licon.8) and the li1 spacing between their li1 (li.3) allow. The room for a contact may sit left or right of its gate; the merge search tries both for every column and keeps the states that no other state beats.

A net with diffusion contacts in both rows must cross the band. With one level it crosses through a gap of li.3 + li.1 + li.3 between the two pads beside one of its contact columns, as the kit's nand4_1 takes Y between pads B and A, and reaches the gap along the levels above and below the pads. The gap's centre is a routing track of its own. With two levels it crosses down one of its own contact columns, so the compactor keeps the pads on either side of that column li.3 from an li1 wire there. The merge search chooses, for each such net, the column where this costs least, and keeps the merge that gives the most such nets a crossing, the narrowest among those.

With one level a gate net may instead cross through its own poly contact. That holds in simple gates but not in latches, where the gate nets' own contacts stand in other nets' way, so where a gate net also has diffusion contacts in both rows each placement is compacted a second time with gaps for the gate nets too. At equal width the placement with those gaps is tried first.

Nets that cross at the same column take gaps side by side, li.1 + li.3 apart, and right of any gap given before. A gap right of a pad is only given to a net whose contact column lies at least li.3 and a wire's width right of that pad. Otherwise the net's wire would run from its contact round the pad to the gap and ring the pad in, and the pad's own net could not leave it.

A gate on the net of the last kept contact on its level keeps no room of its own, since the router may join it to that contact with poly. Folded fingers of one device, and any run of gates on one net, so need a single contact, as the kit's nand2_4 joins its four A fingers.

The contacted gap takes licon.11a, the licon-to-gate spacing inside areaid.standardc, which sets the contacted gate pitch at the kit's 0.42 um. The uncontacted shared gap takes the larger of poly.2 and poly.7, since Magic writes poly.7 as an overhang of diffusion beyond each gate. We have not drawn the narrower gap to learn whether Magic allows it between two gates in series. In the cells drawn so far the room kept for contacts sets the pitch, not this gap.

## Diffusion contacts

A contacted region gets a column of licons under an li1 strip with li.5 at both ends. Rail nets keep only the `rail_licons` licons nearest their rail and run the strip into it, which leaves room for li1 between the rail contact and the poly contacts. Other nets align toward the middle of the cell.

A region whose strip holds a single licon either way may instead take li.5 on both sides in x, as the kit's contacts do. Its li1 then ends level with the licon, which sits as near its rail as li.3 from the rail li1 allows, and li1 levels pass closer above a lower contact and below an upper one. Two such strips closer than a strip and li.3 would leave a notch or a short, so one of them stays narrow. Rail contacts are widened first, since a narrow one blocks every net where a narrow signal strip blocks only the others. A pin's strips stay narrow, because a short strip beside the rail holds no access point. A strip stops li.3 short of the li1 of a contact at the room kept beside it, and drops any licon that would bring it within li.3 of the rail li1. Licons also keep licon.4 from the npc strip.

## Poly and contacts in the router

The router's graph holds poly in the middle band. Each gate's poly runs from its diffusion to the first poly node of its column, or across the band where both gates of a column are on one net, and those nodes are the gate's terminal. In a split column the lower gate's poly ends at the lowest node and the upper gate's at the highest; the nodes between are free for either net as far as poly.2 allows, and a split column whose two ends stand closer than poly.2 is a routing error. Poly nodes stand on every li1 level of the gate columns and of the places kept for contacts, each keeping poly.4 from all diffusion. Poly runs along each gate column and each place kept for a contact, and jogs between neighbouring columns on any level. A jog shorter than a pad, poly.2 and a gate is drawn as tall as the pad, since a pad at its end would otherwise leave a notch beside the gate's poly. Poly costs more than li1 per length, so the router uses it for short jogs and joins runs of gates on one net with it.

A poly contact (licon, poly pad, npc and li1, one resource) may stand at any poly node where its licon keeps licon.14 from diffusion and licon.9 from the upper row's, its pad poly.4 from diffusion, and its npc npc.4 from every gate and licon.4 from every diffusion licon. A tall contact's pad takes licon.8a and its li1 li.5 above and below, with li1 as wide as the licon, as the kit's nand4_1 pads do, which lets pads stand at the kit's 0.42 um gate pitch. A wide contact takes them left and right instead, and joins only the li1 level at its own height. Two wide contacts stack in a split column 0.48 um apart, where tall ones need 0.54 um. The router offers both at every node that fits them. Between wide fingers the band may hold a contact only off the li1 levels, as it holds one only at y = 1.16 between 0.65 um and 1.00 um fingers, so the lowest and highest heights where a contact fits in each column are poly levels of that column too. Every level on which the compactor kept room for a contact (`geometry.kept_places`) is tried at every column as well, so that each kept place is a candidate wherever a contact fits there, 1.16 um among them, which is no li1 level. A stretch shorter than a licon and licon.2 gives its middle only, since two contacts of one net closer than licon.2 count as overused. A contact joins the li1 nodes that its li1 covers.

Every cell draws the full-width npc strip of `npc`, which merges with an abutted kit cell's. A contact's npc that comes within npc.2 of the strip is filled up to it, and npc that stands out of the strip within half of npc.2 of a cell side is run out to the side, so that it merges with an abutted cell's rather than facing it. Gaps and notches in npc under npc.2 are closed when it is drawn. Two contacts out of the strip whose npc would close into a piece narrower than npc.1 (within npc.2 beside each other but overlapping by less than npc.1, or within npc.2 across a corner) conflict, and two of one net count as overused.

## Pins and access points

A signal pin is its net's own li1: the contacts' li1 of an input, the contact strips of an output, and whatever li1 the router adds. The LEF pin is all of it.

The block router reaches a pin through an mcon. Each pin's candidate access points are a terminal of its net, and the router must reach one of them. The candidates take OpenROAD's x and y in the sky130hd platform, but OpenROAD's own pin access finds none on some pins that the router reached (signoff/pending library:case:dilnand2_pin_tracks). Their x is on an li1 track, an li1 half-track or the centre of a vertical li1 piece (any routing track), and their y on a met1 row. A point carries the mcon and the platform's L1M1_PR met1 landing (wide in x), which keeps met1.2 from the rails and half of met1.2 from the cell sides and conflicts with other nets' met1 and mcon and with other pins' landings. The landing is never drawn. Points on an li1 track cost least, then half-tracks, then other tracks, and a side asked in the generator file adds the distance from that side. Only the point reached joins the net, so the others stay free. A pin with no candidate is a routing error that names it.

The placer also keeps a floor on width for the pins. A cell of W sites has 2W - 1 li1 tracks and half-tracks strictly inside it, and a placement is widened until every pin could have one of its own. The report states such a widening as the first, with the pin count. The floor is loose. Pins may share an x on different met1 rows, as A2 and B2 of epsom_hd__dilnand2_1 do at one x, so it is a floor and not the router's rule. It binds on no cell of the library or of the width table, and none of the kit's 437 cells in its LEF has more signal pins than sites.

## Routing grid

Vertical tracks are the contact columns, the gate columns, the places kept for contacts, the crossing gaps and the platform's li1 tracks and half-tracks. li1 levels stand every `li1_level_pitch` between the rails, clear of their li1, which gives the kit latches' 8 to 13 levels. Where contacts stand off those levels, li1 also runs just clear below and above them (at 0.745 and 1.585 for a contact at 1.16), taken together where they stand within an li1 width of each other. At every track and level there is an li1 node, and li1 runs between neighbouring tracks and levels, over diffusion and gates in both rows.

met1 is offered in two grids, tried in this order. In the first, met1 nodes, vias and met1 wires keep to the platform's met1 rows that clear the rails, a met1 pitch apart and on the rows of the pins' access points. In the second, met1 nodes and vias stand at every li1 level, where a terminal hemmed in by its neighbours may still reach met1, and rows closer than the met1 pitch exclude each other through their conflicts. Neither grid routes every case that the other does. The report names the grid that routed. met1 and mcon keep half of met1.2 and of ct.2 from the cell sides, so every cell abuts every other and the kit's cells.

Rather than list which tracks clash, the router gives every node and wire its shapes and marks two of them as conflicting when those shapes come closer than the layer's spacing. Two tracks closer than the li1 pitch are therefore never used by two nets at the same height. Shapes fixed by the placement (rails, contact strips, gate poly) block every other net.

Every net is routed on poly and li1 first. Only if that fails within the iteration count does the router build the grid again with met1 and route once more, and then once more on the second met1 grid, so met1 appears only in cells whose least-width placements poly and li1 cannot route. A search starts from every member of the groups a net has joined, but only the resources on its paths are used. A start that the net does not use yet pays for itself as any step does. A strip's node that reaches past the strip, where another net's contact needs the room, once cost its own net nothing, so the two shared it to the end, as the output Q of the kit's dlxtp_1 circuit did with the contact of the first column. In each iteration a net's own wiring is measured against poly.1a, poly.2, li.1, li.3, met1.1, met1.2 and ct.2 as well. Two of its vias closer than ct.2 count too. Overlapping or touching mcons merge into one piece longer than ct.1, which no spacing check of the merged shapes sees, and signoff's drc found such a pair in epsom_hd__dilnand2_1 at commit f341d9d. Where two of its pieces would leave a notch or a neck, those pieces count as overused, as a resource shared by two nets does, so a routing that the router accepts has no such shape. They also cost the net itself in the next pass as another net's use of them would, so that a net pays more for its own notch as the present factor grows instead of keeping it to the end. met1 pieces under met1.6 are lengthened after routing, and the router then measures width, spacing, area and shorts of everything on poly, li1, mcon and met1, and that every mcon is one ct.1 square, and refuses the routing on any error.

## Negotiation

PathFinder prices a resource at its base cost times one plus its history, times one plus the present factor for each other net on or beside it. After each iteration every overused resource gains `history_factor` of history and the present factor grows by `present_growth`. Every net is routed in the first pass. After it, only the nets with a shared resource on their wiring or a defect of their own are ripped up and routed again, as VPR's router does. A net that nobody contests keeps its wiring, and one that another net bids for is shared by the next count and moves then. A run ends as soon as nothing is shared, after `stall_iterations` iterations without a new best, or at `iterations`. A run that does not close returns the count of its best iteration, the one with the fewest resources shared, and not its last, and the synthesiser ranks by that count.

The schedule stands in the rule table. A steep growth freezes the routing before history has moved the nets, so the present factor grows gently and history does most of the work. The rule table refuses a growth of 1 or less, a factor of 0 or less, and a run longer than the cell's count.

We set the schedule from scratch runs at commits d2f6049 and 477c03e, each with the rule table's router values overridden and the scripts not kept. They routed the latch circuits of the width table and the library's cells under each schedule below, with the present factor at 0.5.

| growth | history | iterations | stall | count | outcome |
|---|---|---|---|---|---|
| 1.1 | 1.0 | 80 | 20 | 600 | the kit's dlxtp_1, dlclkp_2 and dlclkp_4 circuits reach the count at their least widths |
| 1.1 | 1.0 | 60 | 10 | 1000 | the clocked inverter of the repair tests, which needs 58 iterations at 3 sites, routes only at 4 |
| 1.1 | 1.0 | 60 | 20 | 1000 | epsom_hd__dilnand2_1 reaches the count at 10 sites |
| 1.3 | 0.5 | 60 | 20 | 1000 | epsom_hd__latp_1 and the kit's dlclkp_2 circuit reach the count |
| 1.6 | 0.3 | 40 | 40 | 1000 | the same two reach the count |
| 1.1 | 1.0 | 60 | 20 | 1500 | every library cell routes, and the kit's dlclkp_1 circuit at 15 sites |

Three more scratch runs, made the same way, took the DICE cases and the kit's clock-gate circuits further. The first two ran at commit e81a176 and the third on the compiled search of commit 93bc567. A longer run or a longer stall spends the count on layouts that stay far from routing, and the count is what the DICE cases lack.

| growth | history | iterations | stall | count | outcome |
|---|---|---|---|---|---|
| 1.1 | 1.0 | 200 | 20 | 1500 | as with runs of 60: dice reaches the count at 18 sites, dice_pairs at 21, sdlclkp_1 at 17 |
| 1.1 | 1.0 | 200 | 40 | 3000 | dice reaches the count at 18 sites, dice_pairs at 21, sdlclkp_1 at 17, and the kit's dlclkp_1 circuit at 15, which routes there with a stall of 20 |
| 1.1 | 1.0 | 60 | 20 | 4000 | dice routes at 20 sites after 2606 iterations and sdlclkp_1 at 21 after 3517; dice_pairs reaches the count at 24 |

With only contested nets routed again (Negotiation, above), a count of 8000 routed every case of the width table at commit f2bbc7c, dice at 20 sites and dice_pairs at 29. Once two vias of one net closer than ct.2 counted as a defect (commit 5a23489), dice came out at 21 sites. Its placement 11 spread to 20 stopped at the cap of 60 iterations with 15 resources shared while it still found new bests. We now cap a run at 200 iterations, so that the stall count ends nearly every run. In the run that made doc/width.md that layout routes at its 62nd iteration, and dice_pairs routes at 29 sites after 6102 iterations. We keep runs of up to 200 iterations, a stall of 20 and a count of 8000. Near the limit the outcome is not monotone in any of these values, and a stall count under 20 ends runs that would still route. Of the crossing cases of tests/test_crossing.py whose strap runs across a gate, two stop at the rule table's schedule with 6 resources shared on their closest grid (a listed miss there). Without a stall count they route in 81 and 46 iterations on their last grid, in a scratch run at commit ed724d5.

## Widening by width

The synthesiser goes by width. At each width from the least upward it routes the placements of that width in rank order, then every narrower placement that left sharing, laid out at that width. The narrower ones go in the order of their latest best count, the closest first. So the first layout that routes has the least width that any layout reached, and a narrower placement spread to W is routed before a placement of W + 1. Routability near the limit is not monotone in width, so widths are tried in order. Past the widest placement the widths go on while any placement is left to spread, and the cell's count of iterations ends them.

`place.layouts_at` gives the layouts of a placement at W sites. The sites added to reach W are spread evenly over every gap between columns, in grid steps, and the rest of the room, with the placement's own spare room, stands before one column in turn or at the right edge. At the placement's own width these are the layouts of `place.room_layouts`. Columns only move apart, so every separation only lengthens. The synthesiser and the exhaustive search of the optimality study take their layouts from the same function.

A placement at its own width is routed on every grid, li1 alone first at the least width and met1 at once when wider, since every placement of the least width has by then failed on li1 alone. A spread layout is routed on the grid that came closest for its placement, with its rest of room before the column where that placement's latest sharing stayed.

When PathFinder leaves sharing at a placement's own width, the repair takes the spare room to the column nearest most of that sharing, in one step, on the side where most of it lies and then on the other. Every column from the cut on moves right by the room, and a diffusion region across the cut grows by it. A placement whose spare room is under the li1 pitch (li.1 and li.3) gets no repair, and the report says so. Room after the last column would leave the layout as it failed, so it is not routed. A repair never adds a site.

Each PathFinder iteration, on any grid, in a first routing, a repair or a spread, spends one of the cell's `cell_iterations`. A cell that reaches the count stops with an error that names it, which the width table lists as a miss, so that no cell can hold the CI budget.

A synthesis that routes no layout still writes NAME.json with `routed` false and no GDS. It holds the placements with their busiest columns, each attempt's best count and iterations on every grid it tried (`attempts`), the repairs and spreads with their counts and iterations, each width it went past with its cause (`widenings`), and under `closest` the layout that came closest, with where its sharing stayed: the kind of resource, the nearest column and the nets on or beside those resources. Its error names that layout and its count. A routed cell's report has the same entries, and `search.iterations` is their sum.

## Speed

Synthesis time is processor time in a single process, and the width table spends most of CI on it. Three parts carry nearly all of it, and each was made faster without changing what it returns.

- The merge keeps at most `beam` states at each pair of row positions. Each kept state carries its dominance key, its place in the beam order and the sum of its key, made once when the state is made. A candidate is compared only with states that have crossed at least as many nets and have no greater sum, since only those can beat it, and the beam stays sorted, so a candidate is inserted rather than the beam sorted again.
- Conflicts between resources are found layer by layer on shapes sorted by their left edges. Each shape is tested only against the later shapes whose left edge is short of its right edge plus the layer's spacing, with array operations (numpy), in place of a Python distance test of every shape in a bin. Blockages by fixed shapes take each layer's few fixed shapes against all resource shapes at once.
- The path search numbers the resources in the order of their names and keeps neighbours, conflicts and costs in arrays built once per grid. The search itself, Dijkstra's with a binary heap of (cost, number), is compiled by numba (`epsom.shortest`), and so is the booking of a net's use on a resource and on those that conflict with it. Nodes leave the heap in the order of cost and then number, which is the order of names, so every path is the one that the search in Python found. A net's last path stays booked while it is routed again, since its own use never prices its search, and only the resources that its path gains or loses are booked again. The defects of a net's wiring are kept by wiring, since most nets keep theirs from one pass to the next.

A* would break ties between paths of equal cost differently, and near the iteration limit one changed path changes the outcome, so the search keeps its order of expansion. The cost of the steps left is also a weak bound here, since every node adds a fixed cost and congestion multiplies the rest. In a scratch trial at commit e81a176 (script not kept), 140 iterations on the pairless DICE case's placement 10 spread to 20 sites took 2.96 million nodes from the queue with A* against 3.35 million without. tests/fixtures/placements.json holds every placement of the latch case and the CVSL NAND2 as the search returned them at commit f64407e, before the merge was made faster, and a test holds today's search to it. Tests also hold the conflict index to a test of every pair of shapes, the compiled search to the search by names on small graphs and on the CVSL NAND2's grid with its routing booked, and the compiled usage counts to a count by names.

## Busiest column

Nets that cross the cell between two columns share the few tracks that the template leaves there. The placer therefore bounds the crossings at every cut inside its search, and never returns a placement over that bound. A placement within the bound may still fail to route.

A signal net (any net but VGND and VPWR) crosses the cut between two neighbouring columns when it has a terminal on each side of it. Its terminals are its gates and its contacted diffusion regions, taken by their place in the order of the merged columns, and its pin is not one. A strip's end region is taken at its gate's column. A region between two gates of a strip lies between their columns, so a cut between those columns has it on neither side. The count of a placement is the most nets across any one of its cuts, and we call that cut its busiest column.

The free tracks of a cut are the platform's met1 rows (`geometry.met1_rows`, which `route.met1_rows` returns as well) and the li1 levels of `route_levels` that lie inside the middle band there with their li.1 wire and keep li.3 from the li1 of a poly contact on each level that the compactor keeps. Those levels are `one_row_contact_y`, with the staggered level where a column keeps room there, or both `two_row_contact_y` where the placement keeps two. The merge's own bound leaves the staggered level out, since only some columns use it. The band at a cut runs from the top of the wider lower finger of its two columns to the bottom of the wider upper finger. A column with no gate in one row takes the narrower of the two gates whose region runs past it, or no diffusion at a diffusion break.

| fingers at the cut, lower and upper | contact levels | met1 rows | free li1 levels | free tracks |
|---|---|---|---|---|
| 0.42 and 0.42 um | one | 6 | 1.70 and 1.87 um | 8 |
| 0.42 and 0.42 um | two | 6 | none | 6 |
| 0.65 and 1.00 um | one | 6 | none | 6 |

The bound acts in three places.

- When row arrangements are chosen, an arrangement alone already puts nets across each cut between two of its gates, and the merge only adds the other row's terminals. We drop an arrangement where that count exceeds the most tracks that any merge could leave free there, which is the larger of two figures. One takes this row's region between the two gates (none at a diffusion break) with the other row's narrowest finger, and the other takes this row's wider gate with no diffusion in the other row. The row's own count does not order arrangements of equal width, since the merge adds the other row's terminals. Ordering by it lost the kit's a21oi_2 circuit its 7-site placements and kit_o22ai_1 its 5-site routing.
- The merge is a search over (i, j), the gates taken from the lower and the upper row. The nets across the cut after (i, j) depend on (i, j) and the two rows alone, so the search adds no column beside a cut over its bound. Each state carries its busiest count so far, and of two states that are otherwise equal the smaller count is kept. Among finished merges the same number of sites prefers the smaller count.
- After the merge, columns of the two rows at one x are joined into one column, which may narrow the band beside it. Every compacted placement is therefore counted again and dropped when one of its cuts is over.

When no placement keeps within the bound, the placer fails with an error that gives the best placement's count and the free tracks at its cut furthest over. Only then are the merges over the bound made, for that message. The report gives every placement's count as `busiest_column`.

The twelve placements of the latch case in tests/cases/gates carry 3 or 4 nets across their busiest column (tests/fixtures/placements.json, written at commit f64407e).

## Separation constraint

A generator file may list `[[separation]]` pairs of nets with a least distance `min_um`. Both nets must have source or drain regions in the cell. The placer measures, for every placement it compacts, the least edge-to-edge distance between the two nets' diffusion as TransistorStack draws it (a narrower finger's diffusion runs the whole region, a wider one reaches poly.7 into it), and drops every placement under the limit. The report gives each pair's distance in the chosen placement.

Row arrangements that keep the pairs apart on their own are tried first. Merging the rows only moves one row's columns further apart, so such an arrangement keeps its same-row pairs apart in every placement. They are found by cutting each trail cover between the near regions of every pair, then at one or two inner nets of any kind, within the rule table's `separation_arrangements` count. A netlist whose constraint no placement meets is an error that gives each pair's best distance.

`epsom.separation` measures the same figure on the written GDS. It extracts the layout with klayout.db, maps schematic nets to layout nets with the netlist comparer, and prints the least distance of each pair and the least of all pairs, rounded down to the grid. It takes its pairs and limit from its own command line, never from the generator file. signoff/epsom.toml runs it on the DICE latch as the bench `separation`.

## Width table

`make width` synthesises two sets into build/width/ and writes doc/width.md (a generated file). The first set is the kit's own circuits for a named list of its cells (`KIT_CELLS` in epsom.width), read from the kit's CDL under $PDK_ROOT and renamed kit_CELL, beside the width of the kit's cell from its LEF. They are never copied into the repository. The second is tests/cases/gates, circuits written here that carry no kit width, and the library's cells are judged from their own reports. Each row gives the compacted width, the synthesised width, the in-cell met1 area and the processor time of one synthesis on one core.

The cases run in a process pool, the largest netlists first. A synthesis slower than two minutes of processor time is listed below the table as a benchmark figure, never failed.

A case that does not synthesise, or is wider than its compaction or the kit's cell, is a miss. A missing kit file, a kit cell not in the CDL and a failed synthesis each give an error row. A miss stands on signoff/pending under synthesis:kit:NAME, synthesis:case:NAME or synthesis:cell:NAME with its cause and does not fail the build; a miss not listed there, or a listed case that now passes, does. signoff/gates.toml puts every case that synthesises, ours and the kit's, through signoff's drc and lvs.
