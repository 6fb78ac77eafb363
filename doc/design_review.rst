Design review findings
======================

The design review of the first plan, held before any design work, found ten faults. The table below is our own record of each: what fails, how severe it is, what we changed, and which test or run now covers it. A finding whose part is not built yet says so, and its part stands on signoff/pending.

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
     - Not built yet: the DICE latch and the check are still to come (pending rows epsom:spec:dice_separation and library:fault:drop_separation).
   * - 5
     - The DIL NAND2's legal key allowed copies that disagree, under which Y1 floats.
     - medium
     - The legal key will also require A1 = A2 and B1 = B2.
     - Not built yet: the DIL NAND2 is still to come (pending row library:cell:epsom_hd__dilnand2_1).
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
     - Before routing, the placer matches pins to free pin tracks and widens the placement by whole sites where they fall short, after trying it at quarter-site offsets. The router then tries the next placement and one more site. The report gives every widening and its cause.
     - tests/test_place.py (the pin-track term widens a placement whose pins outnumber its free tracks and leaves one that fits); epsom_hd__cvslnand2_1's report, where the pin term takes it from 5 to 7 sites. The DIL NAND2 itself is not built yet.
   * - 10
     - The README's two commands would take 24 and 34 minutes on two cores, past the 10-minute limit of a foreground command.
     - medium
     - Each stage and each cell has its own make target, and long targets log to build/.
     - The targets of the README. doc/budget.md records the measured CI time of what exists now.
