"""Sizing of the inverter TIA from the second-order transimpedance equations.

The equations are those of the RUNE paper, section 3.1, equations (2) to (4).
The amplifier is modelled by its gain A and output resistance Ro, so gm = A / Ro.
Cx is the input node capacitance, Cy the output node capacitance and Cm the
capacitance across Rf, which is the inverter's own Cgd plus any added MIM Cf.
"""

import argparse
import math
from dataclasses import dataclass, replace

import numpy as np

Q_BUTTERWORTH = 1 / math.sqrt(2)

# cap_mim_m3_1 at the typical corner, and its smallest width (rule capm.1)
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15
MIM_MIN_SIDE = 1.0


class SizingError(ValueError):
    pass


def _require_positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name} must be a positive number, not {value!r}")


def bandwidth_ratio(q):
    """-3 dB frequency over f0 for the all-pole second-order response."""
    _require_positive(q=q)
    d = 2 - 1 / q**2
    return math.sqrt((d + math.sqrt(d * d + 4)) / 2)


def peaking_db(q):
    _require_positive(q=q)
    if q <= Q_BUTTERWORTH:
        return 0.0
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


@dataclass(frozen=True)
class Tia:
    rf: float
    ro: float
    gain: float
    cx: float
    cy: float
    cm: float

    def __post_init__(self):
        _require_positive(rf=self.rf, ro=self.ro, gain=self.gain, cx=self.cx, cy=self.cy)
        if not (isinstance(self.cm, (int, float)) and math.isfinite(self.cm) and self.cm >= 0):
            raise SizingError(f"cm must be zero or positive, not {self.cm!r}")

    # multiplying factors and time constant
    @property
    def tau(self):
        return self.ro * self.cy

    @property
    def mf(self):
        return self.rf / self.ro

    @property
    def mx(self):
        return self.cx / self.cy

    @property
    def mm(self):
        return self.cm / self.cy

    @property
    def gm(self):
        return self.gain / self.ro

    @property
    def transimpedance(self):
        """RUNE paper, section 3.1, equation (2). Negative, as the inverter inverts."""
        a = self.gain
        return (self.ro - self.rf * a) / (1 + a)

    @property
    def omega0(self):
        """RUNE paper, section 3.1, equation (3), normalised form."""
        a, mf, mx, mm = self.gain, self.mf, self.mx, self.mm
        return math.sqrt((1 + a) / (mf * (mx + mm + mx * mm))) / self.tau

    @property
    def q(self):
        """RUNE paper, section 3.1, equation (4), normalised form."""
        a, mf, mx, mm = self.gain, self.mf, self.mx, self.mm
        return math.sqrt(mf * (mx + mm * (1 + mx)) * (1 + a)) / (1 + mx * (1 + mf) + mm * mf * (1 + a))

    @property
    def f0(self):
        return self.omega0 / (2 * math.pi)

    @property
    def bandwidth(self):
        return self.f0 * bandwidth_ratio(self.q)

    @property
    def peaking_db(self):
        return peaking_db(self.q)

    @property
    def transimpedance_dbohm(self):
        return 20 * math.log10(abs(self.transimpedance))


@dataclass(frozen=True)
class Sizing:
    """Ro and Cm that give the target f0 and Q, or the reason that none do."""

    rf: float
    gain: float
    cx: float
    cy: float
    cgd: float
    ro: float | None
    cm: float | None
    message: str

    @property
    def reachable(self):
        return self.ro is not None

    @property
    def gm(self):
        return self.gain / self.ro if self.reachable else None

    @property
    def cf(self):
        """The MIM needed on top of Cgd. Negative means that Cgd alone already damps too much."""
        return self.cm - self.cgd if self.reachable else None

    @property
    def cf_negative(self):
        return self.reachable and self.cf < 0

    @property
    def target(self):
        """The TIA as solved, with Cm exactly as required (needs Cm >= 0)."""
        return Tia(self.rf, self.ro, self.gain, self.cx, self.cy, self.cm)

    @property
    def built(self):
        """The TIA that can be built: Cf is never below zero, so Cm is at least Cgd."""
        return Tia(self.rf, self.ro, self.gain, self.cx, self.cy, max(self.cm, self.cgd))


def ro_for_transimpedance(rf, gain, transimpedance):
    """Largest Ro that still gives |Zt| from equation (2)."""
    _require_positive(rf=rf, gain=gain, transimpedance=abs(transimpedance))
    ro = rf * gain - abs(transimpedance) * (1 + gain)
    if ro <= 0:
        raise SizingError(f"|Zt| of {abs(transimpedance):.4g} Ohm needs more than Rf A / (1 + A) = "
                          f"{rf * gain / (1 + gain):.4g} Ohm: raise Rf or A")
    return ro


def rf_for_transimpedance(ro, gain, transimpedance):
    """Rf that gives |Zt| from equation (2) for a given amplifier."""
    _require_positive(ro=ro, gain=gain, transimpedance=abs(transimpedance))
    return (abs(transimpedance) * (1 + gain) + ro) / gain


def _solve_ro_cm(cx, cy, omega0, q, gain, rf):
    # Equations (3) and (4) with Ro and Cm unknown. Writing K = Cx Cy + Cm (Cx + Cy):
    #   (3)  Ro K = (1 + A) / (Rf w0^2)
    #   (4)  Ro (Cx + Cy) + Cx Rf + Cm Rf (1 + A) = (1 + A) / (w0 Q)
    # Cm from (4) put into (3) leaves a quadratic in Ro.
    n = 1 + gain
    s, p = cx + cy, cx * cy
    b = n / (omega0 * q) - cx * rf
    coefficients = (s * s, -(p * rf * n + s * b), n * n / omega0**2)
    discriminant = coefficients[1] ** 2 - 4 * coefficients[0] * coefficients[2]
    if discriminant < 0:
        return []
    roots = [(-coefficients[1] + sign * math.sqrt(discriminant)) / (2 * coefficients[0]) for sign in (1, -1)]
    return [(ro, (b - ro * s) / (rf * n)) for ro in roots if ro > 0]


def size_for_q(cx, cy, cgd, bandwidth, gain, rf=None, transimpedance=None, q=Q_BUTTERWORTH):
    """Ro (so gm) and Cm, so Cf, for Q and the -3 dB bandwidth, from equations (3) and (4).

    Give Rf, or the midband |Zt| from which equation (2) sets Rf.
    Of two solutions the one with Cf >= 0 and the larger Ro (less current) is kept.
    """
    _require_positive(cx=cx, cy=cy, bandwidth=bandwidth, gain=gain, q=q)
    if not (isinstance(cgd, (int, float)) and math.isfinite(cgd) and cgd >= 0):
        raise SizingError(f"cgd must be zero or positive, not {cgd!r}")
    if (rf is None) == (transimpedance is None):
        raise SizingError("give exactly one of rf and transimpedance")
    omega0 = 2 * math.pi * bandwidth / bandwidth_ratio(q)

    if rf is not None:
        _require_positive(rf=rf)
        solutions = _solve_ro_cm(cx, cy, omega0, q, gain, rf)
    else:
        # equation (2) with Ro = 0 as the first guess
        rf = abs(transimpedance) * (1 + gain) / gain
        for _ in range(200):
            solutions = _solve_ro_cm(cx, cy, omega0, q, gain, rf)
            if not solutions:
                break
            ro, _ = _pick(solutions, cgd)
            updated = rf_for_transimpedance(ro, gain, transimpedance)
            if math.isclose(updated, rf, rel_tol=1e-12):
                break
            rf = updated
        else:
            raise SizingError("Rf from equation (2) did not settle")

    if not solutions:
        best = most_peaked(cx, cy, cgd, gain, rf)
        return Sizing(rf, gain, cx, cy, cgd, None, None,
                      f"no Ro and Cm solve equations (3) and (4) for Q = {q:.3f} at {bandwidth / 1e6:.0f} MHz: "
                      f"with Cm = Cgd the highest Q is {best.q:.3f}, at Ro = {best.ro:.0f} Ohm and "
                      f"{best.bandwidth / 1e6:.0f} MHz, so the loop is over-damped at this bandwidth and no Cf is used")
    ro, cm = _pick(solutions, cgd)
    if cm < cgd:
        message = (f"Cf would be {(cm - cgd) * 1e15:.2f} fF, negative: the inverter's own Cgd of "
                   f"{cgd * 1e15:.2f} fF already damps more than Q = {q:.3f} needs, so no Cf is used")
    else:
        message = f"Cf = {(cm - cgd) * 1e15:.2f} fF on top of Cgd = {cgd * 1e15:.2f} fF"
    return Sizing(rf, gain, cx, cy, cgd, ro, cm, message)


def _pick(solutions, cgd):
    buildable = [solution for solution in solutions if solution[1] >= cgd]
    if buildable:
        return max(buildable, key=lambda solution: solution[0])
    return max(solutions, key=lambda solution: solution[1])


def cm_for_q(rf, ro, gain, cx, cy, q=Q_BUTTERWORTH):
    """Cm that gives Q with everything else fixed, from equation (4).

    With D0 = Cx (Ro + Rf) + Cy Ro and g = Rf (1 + A), equation (4) squared is
    Q^2 (D0 + g Cm)^2 = (1 + A) Rf Ro (Cx Cy + Cm (Cx + Cy)), a quadratic in Cm.
    Of two roots the larger is kept, as Q falls with Cm there.
    """
    _require_positive(rf=rf, ro=ro, gain=gain, cx=cx, cy=cy, q=q)
    n = 1 + gain
    d0 = cx * (ro + rf) + cy * ro
    g = rf * n
    a = q * q * g * g
    b = 2 * q * q * d0 * g - n * rf * ro * (cx + cy)
    c = q * q * d0 * d0 - n * rf * ro * cx * cy
    discriminant = b * b - 4 * a * c
    cm = (-b + math.sqrt(discriminant)) / (2 * a) if discriminant >= 0 else -1.0
    if cm < 0:
        best = Tia(rf, ro, gain, cx, cy, 0.0).q
        raise SizingError(f"no Cm gives Q = {q:.3f}: the loop reaches only Q = {best:.3f} with Cm = 0, so it is "
                          f"over-damped without any Cf; raise Cy or the inverter's gain")
    return cm


def cy_for_q(rf, ro, gain, cx, cm, q=Q_BUTTERWORTH):
    """Smallest Cy that gives Q with everything else fixed, from equation (4).

    With E = Cx (Ro + Rf) + Cm Rf (1 + A), equation (4) squared is
    Q^2 (E + Ro Cy)^2 = (1 + A) Rf Ro (Cm Cx + Cy (Cx + Cm)), a quadratic in Cy.
    Q rises with Cy through the smaller root, which is kept.
    """
    _require_positive(rf=rf, ro=ro, gain=gain, cx=cx, q=q)
    if not (isinstance(cm, (int, float)) and math.isfinite(cm) and cm >= 0):
        raise SizingError(f"cm must be zero or positive, not {cm!r}")
    n = 1 + gain
    e = cx * (ro + rf) + cm * rf * n
    a = q * q * ro * ro
    b = 2 * q * q * e * ro - n * rf * ro * (cx + cm)
    c = q * q * e * e - n * rf * ro * cm * cx
    discriminant = b * b - 4 * a * c
    roots = [(-b + sign * math.sqrt(discriminant)) / (2 * a) for sign in (-1, 1)] if discriminant >= 0 else []
    roots = [root for root in roots if root > 0]
    if not roots:
        raise SizingError(f"no Cy gives Q = {q:.3f} with Cm = {cm * 1e15:.2f} fF: raise the inverter's gain or "
                          f"lower Cm")
    return roots[0]


def most_peaked(cx, cy, cm, gain, rf):
    """The TIA of highest Q over Ro, equation (4), for fixed capacitances."""
    resistances = rf * np.geomspace(1e-3, 1e3, 4001)
    return max((Tia(rf, ro, gain, cx, cy, cm) for ro in resistances), key=lambda tia: tia.q)


@dataclass(frozen=True)
class Inverter:
    """One finger pair at its trip point, from an operating point of the kit's models."""

    gm: float
    gds: float
    cgg: float
    cgd: float
    cdd: float
    current: float

    @property
    def gain(self):
        return self.gm / self.gds


@dataclass(frozen=True)
class Corner:
    """mim is the MIM capacitance over its typical value."""

    name: str
    finger: Inverter
    rf: float
    mim: float = 1.0


@dataclass(frozen=True)
class Loads:
    photodiode: float = 94.1e-15
    sink: float = 5e-15
    next_stage: float = 10e-15
    rf_end: float = 3.1e-15
    wire_in: float = 0.0
    wire_out: float = 0.0
    output: float = 0.0


def tia_at(corner, fingers, loads, cf=0.0):
    """The TIA of the cell at one corner, with n finger pairs per inverter.

    cf and the output MIM in loads are typical values, scaled by the corner's MIM factor.
    """
    finger = corner.finger
    cgd = fingers * finger.cgd
    cx = loads.photodiode + loads.sink + loads.wire_in + loads.rf_end + fingers * finger.cgg - cgd
    cy = loads.next_stage + loads.wire_out + loads.rf_end + loads.output * corner.mim + fingers * finger.cdd - cgd
    return Tia(corner.rf, 1 / (fingers * finger.gds), finger.gain, cx, cy, cgd + cf * corner.mim)


def cf_for_q(corner, fingers, loads, q=Q_BUTTERWORTH):
    """Typical MIM Cf across Rf for Q at this corner. Negative means that Cgd alone already damps too much."""
    tia = tia_at(corner, fingers, loads)
    return (cm_for_q(tia.rf, tia.ro, tia.gain, tia.cx, tia.cy, q) - tia.cm) / corner.mim


def output_for_cf(corner, fingers, loads, cf, q=Q_BUTTERWORTH):
    """Smallest typical output MIM that leaves Cf (typical) as the one for Q at this corner."""
    bare = tia_at(corner, fingers, replace(loads, output=0.0))
    cy = cy_for_q(bare.rf, bare.ro, bare.gain, bare.cx, bare.cm + cf * corner.mim, q)
    return max(cy - bare.cy, 0.0) / corner.mim


def mim_side(capacitance, area=MIM_AREA, perimeter=MIM_PERIMETER):
    """Side of the square cap_mim_m3_1 of this capacitance."""
    _require_positive(capacitance=capacitance)
    side = (-4 * perimeter + math.sqrt(16 * perimeter**2 + 4 * area * capacitance)) / (2 * area)
    if side < MIM_MIN_SIDE:
        raise SizingError(f"{capacitance * 1e15:.2f} fF needs a MIM of {side:.2f} um, under the kit's "
                          f"{MIM_MIN_SIDE:.1f} um minimum width")
    return side


def mim_capacitance(side, area=MIM_AREA, perimeter=MIM_PERIMETER):
    _require_positive(side=side)
    return area * side * side + 4 * perimeter * side


def fingers_for_transimpedance(corner, transimpedance):
    """Finger pairs whose gm meets |Zt| through equation (2) at this corner."""
    ro = ro_for_transimpedance(corner.rf, corner.finger.gain, transimpedance)
    return (1 / ro) / corner.finger.gds


def fingers_for_bandwidth(corner, bandwidth, loads, cf=0.0):
    """Fewest finger pairs for the -3 dB bandwidth at this corner, by bisection as in the paper.

    Bandwidth peaks and then falls as the gate capacitance takes over Cx, so the search stays below the peak.
    """
    counts = np.geomspace(1e-3, 1e3, 601)
    widest = max(counts, key=lambda count: tia_at(corner, count, loads, cf).bandwidth)
    if tia_at(corner, widest, loads, cf).bandwidth < bandwidth:
        raise SizingError(f"{bandwidth / 1e6:.0f} MHz is out of reach at {corner.name}")
    low, high = 1e-3, widest
    for _ in range(200):
        middle = math.sqrt(low * high)
        if tia_at(corner, middle, loads, cf).bandwidth < bandwidth:
            low = middle
        else:
            high = middle
    return high


# kit operating points of one finger pair: nfet_01v8_lvt 3/0.35 under pfet_01v8_lvt 3.3/0.35,
# input and output held at the trip point; Rf is the cell's 2 x 2 res_high_po network, w 1.41 l 8.33;
# mim is a 10 x 10 um cap_mim_m3_1 over its typical value
CORNERS = {
    "tt": Corner("tt", Inverter(0.9252e-3, 45.25e-6, 14.543e-15, 0.8545e-15, 3.349e-15, 107.63e-6), 2196.3, 1.000),
    "ss_hot": Corner("ss_hot", Inverter(0.6244e-3, 29.02e-6, 14.049e-15, 0.8202e-15, 3.705e-15, 62.16e-6), 2575.5, 1.136),
    "ss_cold": Corner("ss_cold", Inverter(0.6547e-3, 25.30e-6, 13.836e-15, 0.8142e-15, 3.617e-15, 46.67e-6), 2449.7, 1.136),
    "ff_cold": Corner("ff_cold", Inverter(1.2558e-3, 69.17e-6, 14.819e-15, 0.8955e-15, 3.028e-15, 185.16e-6), 1869.9, 0.873),
    "ff_hot": Corner("ff_hot", Inverter(0.7949e-3, 51.21e-6, 14.554e-15, 0.8976e-15, 3.215e-15, 101.26e-6), 1965.5, 0.873),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shoal.sizing", description="Size the TIA pair for Q = 0.707.")
    parser.add_argument("--bandwidth-mhz", type=float, default=900.0, help="-3 dB bandwidth at the slow corner")
    parser.add_argument("--transimpedance-dbohm", type=float, default=62.0, help="midband |Zt| at the lowest corner")
    parser.add_argument("--fingers", type=int, default=4, help="finger pairs per inverter in the cell")
    parser.add_argument("--output-ff", type=float, default=30.0, help="MIM from the output to vss, typical")
    parser.add_argument("--wire-ff", type=float, default=0.0, help="wire estimate at in and at out")
    args = parser.parse_args(argv)

    bandwidth = args.bandwidth_mhz * 1e6
    transimpedance = 10 ** (args.transimpedance_dbohm / 20)
    loads = Loads(wire_in=args.wire_ff * 1e-15, wire_out=args.wire_ff * 1e-15, output=args.output_ff * 1e-15)
    typical, slow = CORNERS["tt"], CORNERS["ss_hot"]
    print("TIA sizing, RUNE paper, section 3.1, equations (2) to (4)")
    print(f"cell: {args.fingers} finger pairs per inverter, Rf = {typical.rf:.0f} Ohm at tt, "
          f"output MIM {args.output_ff:.1f} fF")

    # feedback resistor
    needs = {}
    for name, corner in CORNERS.items():
        tia = tia_at(corner, args.fingers, loads)
        needs[name] = rf_for_transimpedance(tia.ro, tia.gain, transimpedance) / corner.rf * typical.rf
    setter = max(needs, key=needs.get)
    verdict = "meets it" if typical.rf >= needs[setter] else "is SHORT"
    print(f"Rf for {args.transimpedance_dbohm:.1f} dBOhm at every corner, equation (2): {needs[setter]:.0f} Ohm at tt "
          f"({setter} sets it), so the cell's {typical.rf:.0f} Ohm {verdict}")

    # inverter gain
    gains = {name: corner.finger.gain for name, corner in CORNERS.items()}
    low, high = min(gains, key=gains.get), max(gains, key=gains.get)
    print(f"inverter gain: A = {gains[low]:.1f} at {low} to {gains[high]:.1f} at {high}")

    # feedback capacitor
    bare = tia_at(slow, args.fingers, loads)
    print(f"ss_hot with Cgd = {bare.cm * 1e15:.2f} fF alone: Q = {bare.q:.3f}, "
          f"{'under' if bare.q > Q_BUTTERWORTH else 'over'}-damped")
    side, built = None, 0.0
    try:
        cf = cf_for_q(slow, args.fingers, loads)
        if cf <= 0:
            print(f"Cf for Q = 0.707 would be {cf * 1e15:.2f} fF, negative, so no Cf is used")
        else:
            side = round(mim_side(cf), 2)
            built = mim_capacitance(side)
            print(f"Cf for Q = 0.707 at ss_hot, equation (4): {cf * 1e15:.2f} fF on top of Cgd, "
                  f"a MIM of {side:.2f} x {side:.2f} um ({built * 1e15:.2f} fF)")
    except SizingError as error:
        print(f"Cf for Q = 0.707 at ss_hot: {error}, so no Cf is used")
    smallest = mim_capacitance(MIM_MIN_SIDE)
    try:
        output = output_for_cf(slow, args.fingers, loads, smallest)
        print(f"output MIM that leaves Cf at the kit's smallest MIM ({smallest * 1e15:.2f} fF): {output * 1e15:.1f} fF")
    except SizingError as error:
        print(f"output MIM for the kit's smallest Cf: {error}")

    # finger count
    need_zt, lowest = max((fingers_for_transimpedance(corner, transimpedance), corner.name) for corner in CORNERS.values())
    need_bw = fingers_for_bandwidth(slow, bandwidth, loads, built)
    print(f"finger pairs for {args.transimpedance_dbohm:.1f} dBOhm at every corner, equation (2): {need_zt:.2f} ({lowest})")
    print(f"finger pairs for {args.bandwidth_mhz:.0f} MHz at ss_hot with this Cf: {need_bw:.2f}")
    verdict = "meets both" if args.fingers >= max(need_zt, need_bw) else "SHORT of the larger"
    print(f"cell: {args.fingers} finger pairs per inverter ({verdict}), "
          f"Cf = {'none' if side is None else f'{built * 1e15:.2f} fF, {side:.2f} x {side:.2f} um'}")

    print(f"{'corner':8s} {'Rf':>6s} {'A':>6s} {'gm mS':>6s} {'Ro':>6s} {'Cx fF':>6s} {'Cy fF':>6s} {'Cm fF':>6s} "
          f"{'f0 MHz':>7s} {'Q':>6s} {'BW MHz':>7s} {'peak dB':>7s} {'Zt dBOhm':>8s} {'pair mA':>7s}")
    for corner in CORNERS.values():
        tia = tia_at(corner, args.fingers, loads, built)
        current = 2 * args.fingers * corner.finger.current
        print(f"{corner.name:8s} {tia.rf:6.0f} {tia.gain:6.2f} {tia.gm * 1e3:6.2f} {tia.ro:6.0f} {tia.cx * 1e15:6.1f} "
              f"{tia.cy * 1e15:6.1f} {tia.cm * 1e15:6.2f} {tia.f0 / 1e6:7.0f} {tia.q:6.3f} {tia.bandwidth / 1e6:7.0f} "
              f"{tia.peaking_db:7.3f} {tia.transimpedance_dbohm:8.2f} {current * 1e3:7.3f}")


if __name__ == "__main__":
    main()
