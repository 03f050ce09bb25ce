"""Standby current balance and DRV of the 8T cell's latch ("SRAM Cell Optimization for Ultra-Low
Power Standby", Sections 2 and 3)."""
from dataclasses import dataclass, field

import numpy as np

from model.equations import thermal_voltage

KINDS = ("pull_up", "pull_down", "access")
HALVES = ("true", "comp")

OUTPUT_ITERATIONS = 40
SUPPLY_ITERATIONS = 14
GRID = 601
# halvings of comp(q) at every grid point before the points left open are finished alone; at 6
# about one point in twenty is left
BRACKET_ITERATIONS = 6


class ModelError(ValueError):
    pass


# Eq. 1 and Eq. 2 are solved numerically rather than through the closed form of Eq. 6, which has
# no junction term and holds the low node at VSS, while at 125 C the junctions to PWA outleak the
# body-biased channels and pull that node below VSS

@dataclass
class Cell:
    """The latch with standby bias: PWA at vnb under every nfet, pull-up bodies at VDDA,
    wordline and write bitlines at VSS."""
    devices: dict
    junctions: dict
    vnb: float
    temp_c: float
    with_junctions: bool = True
    vt: float = field(init=False)

    def __post_init__(self):
        missing = [kind for kind in KINDS if kind not in self.devices or kind not in self.junctions]
        if missing:
            raise ModelError(f"no parameters for {', '.join(missing)}")
        self.vt = thermal_voltage(self.temp_c)

    def node_currents(self, vin, out, vdda, offsets):
        """Eq. 1 at one storage node: current into it from VDDA and out of it to VSS, VBL and PWA."""
        vt = self.vt
        pull_up, pull_down, access = (self.devices[kind] for kind in KINDS)
        body = -self.vnb

        up = pull_up.current(vdda - vin, vdda - out, 0.0, vt, offsets["pull_up"])
        down = (pull_down.current(vin, out, body, vt, offsets["pull_down"])
                + access.current(0.0, out, body, vt, offsets["access"]))

        if self.with_junctions:
            up = up + self.junctions["pull_up"].current(vdda - out, vt)
            down = (down + self.junctions["pull_down"].current(out - self.vnb, vt)
                    + self.junctions["access"].current(out - self.vnb, vt))
        return up, down

    def charges(self, vin, out, vdda, offsets):
        """Whether the node's current balance at out still charges it."""
        up, down = self.node_currents(vin, out, vdda, offsets)
        return up > down

    def output_bracket(self, vin, vdda, offsets, low, high, iterations):
        """One half's output for its input, bracketed by bisection: the node's current balance
        falls monotonically with the output, so its root stays between low and high."""
        for _ in range(iterations):
            middle = 0.5 * (low + high)
            rising = self.charges(vin, middle, vdda, offsets)
            low = np.where(rising, middle, low)
            high = np.where(rising, high, middle)
        return low, high

    def full_bracket(self, vin, vdda):
        low = np.full(np.broadcast(vin, vdda).shape, self.vnb)
        return low, np.zeros_like(low) + vdda + 0.1

    def half_output(self, vin, vdda, offsets):
        """Output of one half for its input: the root of the node's current balance, which
        falls monotonically with the output, found by bisection."""
        low, high = self.output_bracket(vin, vdda, offsets, *self.full_bracket(vin, vdda), OUTPUT_ITERATIONS)
        return 0.5 * (low + high)

    def states(self, vdda, offsets):
        """Which states each cell holds at its own VDDA: (q high, q low).

        The grid of q reaches down to PWA, because at the slow corner the low node of a cell
        near DRV sits tens of millivolts below VSS, pulled down by its junctions.

        The equilibria are the fixed points of q -> true(comp(q)). A stable one is a downward
        crossing of true(comp(q)) - q. Eq. 2 holds where the transfer curves touch, which is
        where the two outer crossings merge and one state is lost.

        true(comp(q)) lies above q exactly where the true node's balance at q, with comp(q) at
        its input, still charges it, because that balance falls with the output. The input
        enters each of the node's two currents through one exponential, so over a bracket of
        comp(q) each current is least and most at the bracket's ends. The sign of
        true(comp(q)) - q is settled where the least current into the node exceeds the most
        out of it, or the most into it does not exceed the least out of it, and the side of q
        where q lies outside the bracket. Only the points left open are bisected to the end, so
        each state comes out as with both halves solved at every point.
        """
        vdda = np.asarray(vdda, dtype=float).reshape(-1, 1)
        span = np.linspace(0.0, 1.0, GRID)
        q = self.vnb + (vdda + 0.05 - self.vnb) * span
        comp, true = half_offsets(offsets, "comp"), half_offsets(offsets, "true")

        # comp(q) bracketed at every point
        lower, upper = self.output_bracket(q, vdda, comp, *self.full_bracket(q, vdda), BRACKET_ITERATIONS)
        up_lower, down_lower = self.node_currents(lower, q, vdda, true)
        up_upper, down_upper = self.node_currents(upper, q, vdda, true)
        rising = np.minimum(up_lower, up_upper) > np.maximum(down_lower, down_upper)
        falling = np.maximum(up_lower, up_upper) <= np.minimum(down_lower, down_upper)
        unsettled = ~(rising | falling) | ((lower < q) & (q < upper))

        # bisection finished where unsettled
        def points(values):
            return np.broadcast_to(values, unsettled.shape)[unsettled]

        comp_points = {kind: points(value) for kind, value in comp.items()}
        lower[unsettled], upper[unsettled] = self.output_bracket(
            points(q), points(vdda), comp_points, lower[unsettled], upper[unsettled],
            OUTPUT_ITERATIONS - BRACKET_ITERATIONS)
        qb = 0.5 * (lower + upper)
        true_points = {kind: points(value) for kind, value in true.items()}
        rising[unsettled] = self.charges(qb[unsettled], points(q), points(vdda), true_points)

        stable = rising[:, :-1] & ~rising[:, 1:]
        high = np.any(stable & (q[:, :-1] > qb[:, :-1]), axis=1)
        low = np.any(stable & (q[:, :-1] < qb[:, :-1]), axis=1)
        return high, low

    def drv(self, offsets, vret):
        """Lowest VDDA at which each cell still holds both states, by bisection over VDDA."""
        count = cell_count(offsets)
        high_bound = np.full(count, float(vret))
        low_bound = np.zeros(count)

        holds_high, holds_low = self.states(high_bound, offsets)
        if not np.all(holds_high & holds_low):
            lost = np.nonzero(~(holds_high & holds_low))[0]
            raise ModelError(f"cells {lost.tolist()} hold only one state at {vret} V in the model")

        for _ in range(SUPPLY_ITERATIONS):
            middle = 0.5 * (low_bound + high_bound)
            holds_high, holds_low = self.states(middle, offsets)
            both = holds_high & holds_low
            high_bound = np.where(both, middle, high_bound)
            low_bound = np.where(both, low_bound, middle)
        return high_bound


def half_offsets(offsets, half):
    return {kind: np.asarray(offsets[half][kind], dtype=float).reshape(-1, 1) for kind in KINDS}


def cell_count(offsets):
    sizes = {np.size(offsets[half][kind]) for half in HALVES for kind in KINDS}
    if len(sizes) != 1:
        raise ModelError(f"offset arrays of unequal length: {sorted(sizes)}")
    return sizes.pop()


def matched(count=1):
    return {half: {kind: np.zeros(count) for kind in KINDS} for half in HALVES}


def drawn(rng, count, means, sigmas):
    """Threshold offsets of count cells drawn from each kind's mean and spread."""
    return {half: {kind: rng.normal(means[kind], sigmas[kind], count) for kind in KINDS}
            for half in HALVES}
