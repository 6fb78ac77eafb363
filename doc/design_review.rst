Design review findings
======================

The design review of the first plan, held before any design work, found ten faults. A second review, of the change to pins on the net's own li1, found findings 11 to 13 and replaced finding 9. A third reading of the plan and the specification gave two cases, C1 and C2, at the end of the table. The review of the plan's measure of width gave finding 14, the review of the contact and column change findings 15 to 19, the review of the contact room and DICE change findings 20 to 23, and the review of the negotiation, widening and speed change findings 24 to 28. The table below is our own record of each: what fails, how severe it is, what we changed, and which test or run now covers it. A finding whose part is not built yet says so, and its part stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The strike-charge rows asked for exactly 100 fC, which ngspice's integration of the EXP source misses at any step, and a hand check from the waveform's own peak gives 69.7 fC.
     - high
     - The specification's rows bound the charge to 99 to 101 fC at a step of 1 ps or less, and the hand value uses the EXP amplitude.
     - Not built yet: the strike bench is still to come (pending rows epsom:spec:dice_strike_charge and epsom:spec:latch_strike_charge).
   * - 2
     - The routing grid was not clean by construction: contact columns drift off the pin tracks, tracks 0.10 to 0.22 um apart could carry two nets, rail-adjacent li1 tracks touch the rails, and wide fingers leave one li1 track in the middle band.
     - high
     - The router builds one vertical track set from contact columns, poly contacts, gates and pin tracks. Two routing resources whose shapes come closer than the layer's spacing conflict, so only one net may use either. No routing height touches a rail. Crossings go on met1. The router measures its own li1, mcon and met1 against the rule table and fails before writing.
     - tests/test_route.py (two nets on a contact column and its nearest pin track; the router's own check on spacing, shorts and area); signoff drc and abutment on epsom_hd__cvslnand2_1 in CI.
   * - 3
     - One ngspice run per table or bisection meant 700 to 800 model loads, about an hour on two cores for loading alone.
     - high
     - The characteriser will run once per cell and corner.
     - Not built yet: the characteriser is still to come (pending rows epsom:logic, epsom:liberty, epsom:arcs).
   * - 4
     - The dropped-separation fault could not be caught, because the check read its pairs from the file that the fault empties.
     - high
     - The separation check takes its pairs and limit from signoff/epsom.toml and fails with no pair.
     - epsom.separation and tests/test_separation.py (no pair, pairs at the limit and a grid step under it, two pairs in both orders, a missing GDS, a GDS without the cell, a net the schematic lacks, a failed mapping; the placer's distance against the check's on a synthesised cell). The bench separation in signoff/epsom.toml gives the command its pairs. The DICE latch has no layout yet, so the bench fails under pending row epsom:spec:dice_separation and the fault is not planted (pending row library:fault:drop_separation).
   * - 5
     - The DIL NAND2's legal key allowed copies that disagree, under which Y1 floats.
     - medium
     - The legal key of epsom_hd__dilnand2_1 in signoff/epsom.toml requires every pair complementary and A1 = A2 and B1 = B2. The sizing bench drives both copies of each input from one source, and prints Y2 for the copies that disagree (A1 = 0, A2 = B1 = B2 = 1) without bounding it.
     - Not run yet: the logic check that the key serves needs the cell's Verilog model, which the characteriser is to write (pending row epsom:logic). `make sizing` runs the bench at both corners in CI.
   * - 6
     - The installed flow has no DONT_TOUCH variable, so its repair steps may swap our cells for kit cells and the routed check then fails.
     - medium
     - A flow hook will call set_dont_touch, and the kit's latches and clock gates go in DONT_USE_CELLS.
     - Not built yet: the block is still to come (pending rows epsom:routed and library:block).
   * - 7
     - A lower-row nfet between 0.65 and 0.84 um has no legal fold: two fingers fall under the 0.42 um model minimum.
     - medium
     - The reader refuses such a width with an error naming the line. The rule table holds the gap, and epsom.rules checks it against the row maximum and the model minimum.
     - tests/test_netlist.py (folds at 0.65, 0.66, 0.84, 1.30 and 1.31 um in the lower row and at 1.00 and 1.01 um in the upper row; an unfoldable width named at its line).
   * - 8
     - npc drawn per poly contact leaves gaps under npc.2 between close contacts, and npc that stops short of the edge fails against an abutting kit cell.
     - medium
     - npc is one full-width band in every cell. Its y range is in the rule table, which holds two arrangements: the kit's band for one contact row and a taller band for two rows. Every poly contact lies inside the band.
     - signoff drc and abutment on epsom_hd__cvslnand2_1 in CI (two-row band, abutting itself and three kit cells).
   * - 9
     - A 12-pin DIL NAND2 has too few free pin tracks for its width, so every placement fails routing.
     - medium
     - Replaced by findings 11 to 13, since pins are the nets' own li1 and the router must reach an access point on each. The placer also keeps a floor of one li1 track or half-track for each pin, which binds on no cell drawn so far.
     - tests/test_place.py (pin tracks of 1 to 4 sites, 7 pins fitting 4 sites and 8 widening to 5, a placement that fits and one that widens) and tests/test_synth.py (the report's widening for pin tracks). epsom_hd__dilnand2_1, with its 12 pins, is synthesised at its compaction in CI and passes signoff's drc, lvs and lef there.
   * - 10
     - The README's two commands would take 24 and 34 minutes on two cores, past the 10-minute limit of a foreground command.
     - medium
     - Each stage and each cell has its own make target, and long targets log to build/.
     - The targets of the README. doc/budget.md records the measured CI time of what exists now.
   * - 11
     - A poly contact whose li1 is only as tall as its licon holds no mcon on the nearest met1 row, so no move in x gives its pin an access point and a placer that widens for access never ends.
     - high
     - The router places the contacts, and each pin's access points are li1 nodes on met1 rows that the router must reach, so a pin's point always holds its mcon. A contact's li1 takes li.5 above and below and joins the li1 nodes it covers. A pin with no candidate is a routing error that names it; the placer no longer moves or widens for access.
     - tests/test_access.py (every pin's points on met1 rows, a pin without a candidate named in the error); tests/test_route.py (every pin of the CVSL NAND2 given a point).
   * - 12
     - Contact strips on neighbouring columns cannot both sit on a grid of li1 and met1 x tracks, and met1 x tracks are no access candidates in the platform.
     - high
     - Access candidates are OpenROAD's: x on an li1 track, half-track or the centre of a vertical li1 piece, y on a met1 row. The L1M1_PR landing keeps met1.2 from the rails and half of met1.2 from the cell sides, and conflicts with other nets' met1 and mcon and with other pins' landings, so the router chooses all pins' points together.
     - tests/test_access.py (a landing a grid step under met1.2 from another net's wire and one at met1.2, in both orders; landings clear of rails and sides; track points cheaper than half-tracks); signoff drc, lvs, abutment and lef on the synthesis cases in signoff/gates.toml.
   * - 13
     - With pads too close for li1 between them, the cell router takes a net down a column in met1 within met1.2 of an access point of the neighbouring pin. The cell passes DRC and LVS and fails only in the block.
     - high
     - Each pin's access point is a routing terminal whose landing conflicts with other nets' met1 and vias, so in-cell met1 never comes within met1.2 of it, and the landing is never drawn. The router tries poly and li1 before it offers met1. With one contact level, where a net with contacts in both rows must cross the band, the compactor keeps the room for contacts on either side li.3 from an li1 wire down one of that net's contact columns.
     - tests/test_route.py (met1 of the CVSL NAND2 clear of every other pin's landing, landings not drawn, the NAND2 routed without met1); tests/test_access.py (a landing's conflict with another net's met1 counted in both orders); tests/test_place.py (the NAND2's kept contacts by hand with and without its crossing).
   * - 14
     - Widths of the same function are not widths of the same circuit: the kit's mux2_1 is 12 transistors in 9 sites against our 6-transistor transmission-gate multiplexer, and a 12-transistor textbook XOR compacts to 10 sites against the kit's 10-transistor xor2_1 at 7.
     - medium
     - doc/width.md compares with the kit on the kit's own circuits, read from its CDL under $PDK_ROOT when the table is made and never copied. Circuits written here carry no kit width. The reader takes the kit's CDL as it stands, with special_nfet_01v8 in the lower row.
     - tests/test_width.py (a case beside a wider and a narrower kit cell, wider than its compaction or the kit's in both orders, a missing kit LEF, a kit cell not in the CDL, a case that does not synthesise); tests/test_netlist.py (a kit line with m and continuations, special_nfet_01v8, an unknown parameter); the `make width` run of doc/width.md, whose kit circuits that synthesise go through signoff's drc and lvs in signoff/gates.toml.
   * - 15
     - The DICE latch's D feeds only the transmission gates into X1 and X3, so the fewest trails pass X1, gate, D, gate, X3 in both rows and put X1 0.57 um from X3, and a placer that only orders and flips those trails meets no 1.5 um limit.
     - high
     - A separation pair is a forced break of the trails: arrangements cut between the near regions of each pair are tried first, and the placer measures every placement's pairs within and across rows and drops those under the limit.
     - tests/test_place.py (a limit just met, just unmet, and met by no placement; split columns that keep the pair apart; the DICE latch's trails cut between its pairs); tests/test_separation.py (the check against the synthesiser's figure). Synthesis of epsom_hd__dicep_1 with its pairs does not route yet (pending rows library:cell:epsom_hd__dicep_1 and epsom:spec:dice_separation).
   * - 16
     - A split column in the 0.60 um band between 1.00 um and 0.65 um fingers holds one contact level, so it can never be routed, yet a compactor that charges it nothing would return it in every placement.
     - high
     - A column is split only where its band, taken between the widest fingers at and beside it, holds two jogs. Where it holds two stacked contacts the split costs nothing, where it holds a contact and a passing jog one half may join the last contact, and otherwise the second contact is charged the pads' pitch. The heights come from the rule table and the router's own contact and jog shapes.
     - tests/test_place.py (a split column in the 0.60 um band is never made; bands just holding and just missing two stacked contacts, free and charged; crossed inverters sharing split columns, and one order keeping one-net columns; ranking at equal width in both orders); the `make width` run of doc/width.md.
   * - 17
     - npc drawn only around each contact ends 0.06 um from the cell side for a pad at x = 0.16, and an abutted kit cell's full-width npc is then closer than npc.2.
     - high
     - Every cell draws the full-width npc strip. A contact's npc within npc.2 of the strip is filled up to it, npc standing out of the strip within half of npc.2 of a side runs out to the side, an island near a side is refused, and gaps under npc.2 are closed.
     - tests/test_route.py (contacts at the side and in the middle, in and above the strip, drawn with no npc.2 error and inside the cell); signoff abutment and drc on every case of signoff/gates.toml and on the library.
   * - 18
     - An exhaustive search that enumerates every order, flip and merge of a four-input gate meets 47 million placements, about 80 minutes of compaction before any routing proof.
     - high
     - The search will be a CP-SAT placement model that proves the least compacted width and yields the placements at that width with no-good cuts, each routed by an exact router.
     - Not built yet: the exhaustive search is still to come (pending row library:study:optimality).
   * - 19
     - A search that routes each placement only at its own compacted width can miss a width that the synthesiser reaches by one more site.
     - medium
     - At each width the search will route every placement that compacts to that width or less, with the synthesiser's own widening rule.
     - Not built yet: the exhaustive search is still to come (pending row library:study:optimality).
   * - 20
     - A repair that widened one grid step at a time spent the whole spare room of the kit's dlxtp_1 circuit (5 nm in 12 sites) in one step and then added a site, while five other 12-site placements were never routed.
     - high
     - The synthesiser routes every placement of the least width before it adds a site, and a repair never adds one. The repair moves all the spare room in one step to the column where sharing stayed, and a placement with less spare room than the li1 pitch gets none. Which placements are widened, and in what order, finding 24 now decides.
     - tests/test_repair.py (sharing cured by moving the room routes after the repair; with no spare room every placement of the same width is routed before one is widened, and the report says so; room moved from each cut, a region across the cut lengthened, room beyond the spare room refused; the larger cluster of sharing chosen in both orders). The clocked inverter that a repair once routed one site wider now routes at its 3-site compaction without one, so no unit test routes a real circuit through the repair.
   * - 21
     - Ranking by the busiest column after width only reorders placements already chosen for width, so the planned DICE netlist's twelve narrowest placements all carry 8 or 9 nets across one column, against about 7 free tracks.
     - high
     - The most nets across any cut between two columns is bounded inside the search by the cut's free tracks, the platform's met1 rows and the li1 levels of its band clear of the kept contacts. Row arrangements over the bound are dropped, the merge adds no column beside a cut over it, and every compacted placement is counted again. A placement over the bound is never returned, and equal widths rank by the count before split columns and wire.
     - tests/test_place.py (free tracks of 0.42 and 0.65 by 1.00 um columns by hand; a hand count on crossed and in-line inverters; a NAND4 whose busiest cut is at its bound returned and one net over refused with the count named; equal widths with unequal counts ranked alike in both input orders; a placement with no columns refused). Synthesis of epsom_hd__dicep_1 with the bound is still to come (pending row library:cell:epsom_hd__dicep_1).
   * - 22
     - The width table had no budget row and took 3068 s of processor time, and a repair that routes again multiplies the failing cases.
     - high
     - Each cell's routing is bounded by a count in the rule table, since finding 25 a count of PathFinder iterations. A cell that reaches the count stops with an error that names it and is a listed miss. Cases over two minutes of processor time are listed below the width table.
     - As for finding 25.
   * - 23
     - With the spare room fixed at one place, a search that proves the 4-site AOI21 unroutable would not cover a layout that the synthesiser routes after moving its room, and could report an optimum wider than the synthesiser's.
     - medium
     - `place.room_layouts` gives the placement with its spare room at each column in turn, the one set of layouts from which the synthesiser's repair chooses. The exhaustive search is to route every member.
     - tests/test_repair.py (one layout for each column and the last one unchanged). The exhaustive search is not built yet (pending row library:study:optimality).
   * - 24
     - Widening the least-width placements that came closest by one to three sites reaches 18 sites on the DICE latch, whose least is 15, while its one measured routing is an 18-site placement spread to 20.
     - high
     - Widening goes by width. At each width W from the least, the placements of W sites come first and then every narrower placement that left sharing, spread to W and routed on its closest grid, the closest first. Past the widest placement the widths go on while any placement is left to spread, and the cell's count ends them.
     - tests/test_repair.py (a narrower placement spread to W comes before a placement of W + 1; spread placements ranked by their latest count in both orders; a placement whose failure left no sharing is not spread; widening ends past the widest placement when nothing is left to spread; of two layouts at one width the one that routes is kept, whether it comes first or second, and the report names the width it went past). In the width table of doc/width.md the pairless DICE case routes at 20 sites, its placement 11 of 18 sites spread to 20, and the case with its pairs at 29 sites, its placement 7 of 21 sites spread to 29; both are listed as wider than their compaction (pending rows synthesis:case:dice and synthesis:case:dice_pairs).
   * - 25
     - A count of 40 routing runs was set for runs of 40 iterations, and a gentler schedule reaches the same freeze near iteration 190, so the latch circuits that route at no width would take several times as long.
     - high
     - Each cell is bounded by `cell_iterations`, PathFinder iterations summed over its grids, repairs and spreads. One run is capped by `iterations` and ends after `stall_iterations` without a new best, and it returns its best iteration. The rule table refuses a growth of 1 or less, a factor of 0 or less and a run longer than the count. After the first pass only the nets on shared resources or with defects are routed again. With the compiled search, a cap of 200 iterations a run, which leaves the stall count to end nearly every run, and a count of 8000, every case of the width table routes.
     - tests/test_rules.py (a growth of 1.0 and 0.9, a factor of 0 and below, a stall count of 0, a run one over the count and every missing key refused; a growth of 1.01 and a run equal to the count loaded); tests/test_synth.py (a scripted run that stalls returns its best iteration's count and stops at the stall count; after the first pass only the nets on a shared resource or with a defect are routed again; the report's iterations are the sum over its attempts); tests/test_repair.py (one past the count refused; the AOI21 case routes with a count equal to what it uses and is a listed miss that names the count one under it); doc/budget.md.
   * - 26
     - The exhaustive search would take its layouts with the spare room at one column in turn, so a case that routes only with sites spread over every gap would come out wider from the search than from the synthesiser.
     - high
     - `place.layouts_at` yields the layouts of a placement at W sites, the added sites spread evenly over every gap and the rest of the room at each column in turn. The synthesiser's spreads and repairs and `place.room_layouts` take their layouts from it, and the exhaustive search is to do the same.
     - tests/test_repair.py (every layout at W is W sites wide, one more than the columns in number, and only moves columns apart; the added sites spread evenly; a width under the placement's or a column off it refused; every separation of a placement kept apart only lengthens). The exhaustive search is not built yet (pending row library:study:optimality).
   * - 27
     - The measured routing of the DICE latch was without its separation pairs, which leave ten times as much sharing, so the dropped-separation fault could re-synthesise a pairless cell that is caught only as a build failure.
     - high
     - The width table holds the DICE form as two cases, with and without its pairs, and the table's notes give each separation achieved. With its pairs the case routes within the count at 29 sites, against the goal of 18.
     - tests/cases/gates/dice.cdl and dice_pairs.cdl in the width table, both wider than their compaction and listed (pending rows synthesis:case:dice and synthesis:case:dice_pairs), and both through signoff's drc, lvs, abutment and lef in signoff/gates.toml; tests/test_width.py (each pair given as achieved or not routed; a garbled separation entry of a report fails); tests/test_synth.py (a failed synthesis gives its pairs as not achieved).
   * - 28
     - A* returns a path of equal cost but breaks ties differently, and near the iteration limit one changed path changes PathFinder's outcome. Landed with a schedule change, a changed row of the width table could not be named with its cause.
     - medium
     - The speed-up lands alone. The path search keeps its order of expansion (cost, then name) over numbered resources and lists built once per grid, the conflict index and the merge's kept states change only how fast they are found, and A* is not used. The compiled search of commit 93bc567 landed alone too, before the negotiation routed only contested nets again.
     - tests/test_route.py (the path search against the search by names on two paths of unequal cost in both orders, two of equal cost, and a lattice of equal steps with a blocked node, another net's node and a defect; the conflict index and the blockages against a test of every pair of shapes, with a poly node just inside and one just past poly.2); tests/test_place.py (every placement of the latch case and the CVSL NAND2, in order, equal to tests/fixtures/placements.json from commit f64407e); the width table of doc/width.md, equal to the one at f64407e in every width and met1 area; tests/test_route.py (the compiled search against the search by names on the CVSL NAND2's grid with its routing booked, and the compiled usage counts against a count by names); a scratch run of the width table at commit 93bc567 on six cores, without the library's rows, equal to the one at 623aef7 in the width, met1 area and status of all 43 cases.
   * - C1
     - The clock gate's setup and hold bisection accepts a runt pulse on GCLK: with GATE falling 50 ps before CLK rises, GCLK starts to rise and falls again, yet reaches its final 0 within the stated time.
     - high
     - The criterion for a disabled cycle will require GCLK to stay below a stated small level through the whole CLK high phase. For an enabled cycle it will require one full-width pulse within a bounded delay. Both go into the characteriser with the clock gate.
     - Not built yet: the characteriser and the clock gate are still to come (pending row library:case:icg_runt_pulse).
   * - C2
     - The guard-gate filter row can pass on one pulse polarity while pulses of the other get through, since a bench of high pulses alone is set by the rising path of the delay line and the C-element's pull-down.
     - medium
     - The filter bench will apply high pulses from a settled 0 and low pulses from a settled 1 at each corner, count a pulse as reaching Y when Y crosses half the supply, and report the smaller of the two limits as filtered_ps.
     - Not built yet: the guard gate and its bench are still to come (pending row library:case:ggate_both_polarities).
