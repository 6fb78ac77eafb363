from epsom.geometry import kept_places, poly_contacts


def test_router_offers_the_contacts_that_fit_where_their_li1_meets_a_level(routed_grid, rules):
    grid = routed_grid
    placement = grid.placement
    reach = rules.rule_nm("li.5")
    fitting = {}
    levels = sorted(set(grid.ys) | {y for _, y in kept_places(placement)})
    for x in grid.poly_xs:
        found = poly_contacts(x, levels, grid.diffusion, grid.gates, grid.licons, placement.npc,
                              placement.width, rules)
        for (y, wide), npc in found.items():
            # A wide contact's li1 ends level with its licon, so it meets li1 only on a level.
            if any(abs(level - y) <= (0 if wide else reach) for level in grid.ys):
                fitting[("contact", x, y, "wide") if wide else ("contact", x, y)] = npc
    offered = {name for name in grid.resources if name[0] == "contact"}
    assert offered
    assert offered == set(fitting)
    assert grid.npc == fitting
