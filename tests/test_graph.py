from epsom.geometry import kept_places, poly_contacts
from epsom.graph import Grid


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


def test_inverter_contacts_derived_by_hand(inverter_placement, rules):
    """An inverter of 3 sites: its gate at x 0.47 um and the place kept for its contact
    at 0.24 um, the nfet's diffusion from 0.235 to 0.885 um and the pfet's from 1.485 to
    2.485 um, both reaching under each column's licon.

    A contact's licon keeps licon.14 (0.19) from the nfet's diffusion, so its centre is
    at least 0.885 + 0.085 + 0.19 = 1.16 um high, and licon.9 (0.235) from the pfet's,
    so at most 1.485 - 0.085 - 0.235 = 1.165 um. Its npc keeps npc.4 from the gate
    (at least 0.885 + 0.185 + 0.09 = 1.16 um). That stretch is shorter than two
    contacts, so only 1.16 um is offered, and its li1 reaches the level at 1.19 um
    within li.5. A wide contact meets li1 only on a level, and none lies in the
    stretch; at 0.24 um its pad would also cross poly_to_edge (0.24 - 0.165 < 0.105)."""
    placement = inverter_placement
    assert (placement.sites, [c.x for c in placement.columns]) == (3, [470])
    assert placement.columns[0].pads == [(240, "lower")]
    grid = Grid(placement, rules, met1=False)
    lower = {(b.bottom, b.top) for b in grid.diffusion if b.top < 1360}
    upper = {(b.bottom, b.top) for b in grid.diffusion if b.bottom > 1360}
    assert (lower, upper) == ({(235, 885)}, {(1485, 2485)})
    assert 1190 in grid.ys and 1160 not in grid.ys
    offered = {name for name in grid.resources if name[0] == "contact"}
    assert offered == {("contact", 240, 1160), ("contact", 470, 1160)}
