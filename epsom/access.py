from dataclasses import dataclass

from epsom.geometry import Box, grid_values


@dataclass(frozen=True)
class Point:
    net: str
    x: int
    y: int
    kind: str
    mcon: Box
    met1: Box


def landing(x, y, rules):
    """The mcon and its met1 landing as the block router drops them (L1M1_PR, met1 wide in x)."""
    half = rules.rule_nm("ct.1") // 2
    mcon = Box.around("mcon", x, y, half, half)
    met1 = Box.around("met1", x, y, half + rules.rule_nm("met1.5"), half + rules.rule_nm("met1.4"))
    return mcon, met1
