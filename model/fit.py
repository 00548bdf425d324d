#!/usr/bin/env python3
"""Fits model/ota.va to block simulations of ota and ota_in at one corner.

    python3 model/fit.py [--out DIR]

Runs inside a signoff command bench, which sets SIGNOFF_HEADER (models,
temperature, vdd and vcm of the corner), SIGNOFF_NETLIST (the cells) and
SIGNOFF_DIR. Writes DIR/ota_model.spice, the model cards and the wrappers
ota_model and ota_in_model with the pins of the cells, and prints the fitted
figures. A run that fails, a fit that does not converge or one whose
residual passes its bound exits non-zero.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from ngspice import SpiceError, run  # noqa: E402

CELLS = ("ota", "ota_in")
SWEEP = 0.8
STEP = 0.01
COMMON_MODE_SHIFT = 0.2
VCMFB_RANGE = (0.3, 1.5)
# the held output levels of ota_dc, and ota 2's swing of 0.4 V a side
OUTPUT_SHIFT = 0.25
OUTPUT_SWING = 0.8
FREQUENCY = 1e3

# bounds on what the fit may leave
CURRENT_RESIDUAL = 0.005
GM_RESIDUAL = 0.01
EVALUATIONS = 2000
SHARPNESS = (1.0, 30.0)
# slope of the fitted current, against a1, below which it counts as falling
FALLING = 1e-3


class FitError(Exception):
    pass


# ngspice runs

DECK_HEAD = """\
model_fit: block runs of ota and ota_in for the model
.include "{header}"
.include "{netlist}"

* supply, enable and bias as in the channel
vdd vdd 0 {{vdd}}
ven ensrc 0 {{vdd}}
ren ensrc en 10k
xenable en enb enbuf vdd 0 enable
xbias enbuf enb vbp vbn vdd 0 bias

* inputs about vic through 10 kohm a side
vid vid 0 dc 0 ac 0
vic vic 0 {{vcm}}
bip sp 0 v=v(vic)+v(vid)/2
bin sn 0 v=v(vic)-v(vid)/2

* outputs held at vcm plus and minus vod/2
vod vod 0 dc 0 ac 0
"""

DECK_CELL = """\
rsp_{cell} sp inp_{cell} 10k
rsn_{cell} sn inn_{cell} 10k
vcp_{cell} cp_{cell} 0 {{vcm}}
ehp_{cell} hp_{cell} cp_{cell} vod 0 0.5
vcn_{cell} cn_{cell} 0 {{vcm}}
ehn_{cell} hn_{cell} cn_{cell} vod 0 -0.5
vcf_{cell} cf_{cell} 0 {vcmfb}
x_{cell} inp_{cell} inn_{cell} hp_{cell} hn_{cell} vbp vbn cf_{cell} vdd 0 {cell}
"""

# the gigaohm stack nodes need a path to ground to solve at the slow corner,
# as in ota_dc (1 Tohm, 3 pA at most against 100 nA a side); the bias core
# with its start-up has a second dc solution, so each operating point starts
# from the working state
DECK_OPTIONS = """\
.option rshunt=1e12
.option reltol=1e-4
.nodeset v(vbp)={vdd-1.08} v(vbn)=0.95 v(xbias.pg)={vdd-0.69} v(xbias.sr)={vdd-0.08}
.nodeset v(xbias.y)={vdd} v(xbias.dm)=1.4
"""


def currents(cell):
    return f"i(vcp_{cell}) i(vcn_{cell})"


def deck_balance(header, netlist):
    """vcmfb of each cell swept with the inputs and outputs at vcm."""
    text = DECK_HEAD.format(header=header, netlist=netlist)
    text += "".join(DECK_CELL.format(cell=cell, vcmfb=0.9) for cell in CELLS)
    text += DECK_OPTIONS
    text += "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    for cell in CELLS:
        text += f"dc vcf_{cell} {VCMFB_RANGE[0]} {VCMFB_RANGE[1]} 5m\n"
        text += f"wrdata balance_{cell}.dat {currents(cell)}\n"
    text += ".endc\n.end\n"
    return text


def deck_curves(header, netlist, vcm, balance):
    """Output current against differential input at three input common
    modes, output conductance, and input and output admittance."""
    text = DECK_HEAD.format(header=header, netlist=netlist)
    text += "".join(DECK_CELL.format(cell=cell, vcmfb=f"{balance[cell]:.6f}") for cell in CELLS)
    text += DECK_OPTIONS
    both = " ".join(currents(cell) for cell in CELLS)
    levels = [vcm - COMMON_MODE_SHIFT, vcm, vcm + COMMON_MODE_SHIFT]
    text += "\n.control\nset wr_singlescale\nset wr_vecnames\n"
    for number, level in enumerate(levels):
        text += f"alter vic dc = {level:.4f}\n"
        text += f"dc vid {-SWEEP} {SWEEP} {STEP}\n"
        text += f"wrdata curve_{number}.dat {both}\n"
    text += f"alter vic dc = {vcm:.4f}\n"
    held = [f"vc{side}_{cell}" for cell in CELLS for side in "pn"]
    for number, level in enumerate(vcm + shift for shift in (-OUTPUT_SHIFT, 0.0, OUTPUT_SHIFT)):
        text += "".join(f"alter {source} dc = {level:.4f}\n" for source in held)
        text += f"dc vid {-SWEEP} {SWEEP} {STEP}\n"
        text += f"wrdata level_{number}.dat {both}\n"
    text += "".join(f"alter {source} dc = {vcm:.4f}\n" for source in held)
    text += f"dc vod {-OUTPUT_SWING} {OUTPUT_SWING} {OUTPUT_SWING / 20}\n"
    text += f"wrdata output.dat {both}\n"
    text += "alter @vid[acmag] = 1\n"
    text += f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
    names = []
    for cell in CELLS:
        text += f"let iin_{cell} = (v(sp)-v(inp_{cell}))/10k\n"
        text += f"let gm_{cell} = (i(vcp_{cell})-i(vcn_{cell}))/(v(inp_{cell})-v(inn_{cell}))\n"
        names += [f"iin_{cell}", f"gm_{cell}"]
    text += f"wrdata input_ac.dat {' '.join(names)}\n"
    text += "alter @vid[acmag] = 0\n"
    text += "alter @vod[acmag] = 1\n"
    text += f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
    text += f"wrdata output_ac.dat {both}\n"
    text += ".endc\n.end\n"
    return text


# fitting

def knee(u, sharpness):
    """u / (1 + |u|^m)^(1/m): linear at small u, bent into the limit 1 with a
    knee that sharpens as m grows."""
    return u / (1.0 + np.abs(u) ** sharpness) ** (1.0 / sharpness)


def shape(vd, isat, sharpness, a1, a3, a5):
    return isat * knee((a1 * vd + a3 * vd**3 + a5 * vd**5) / isat, sharpness)


def _jacobian(parameters, vd):
    isat, sharpness, a1, a3, a5 = parameters
    u = (a1 * vd + a3 * vd**3 + a5 * vd**5) / isat
    magnitude = np.abs(u)
    power = magnitude**sharpness
    base = 1.0 + power
    value = knee(u, sharpness)
    slope = base ** (-(1.0 + sharpness) / sharpness)
    logs = np.where(magnitude > 0, np.log(np.where(magnitude > 0, magnitude, 1.0)), 0.0)
    d_sharpness = isat * value * (np.log(base) / sharpness**2 - power * logs / (sharpness * base))
    return np.column_stack([value - u * slope, d_sharpness, slope * vd, slope * vd**3, slope * vd**5])


def polynomial_slope(a1, a3, a5, vd):
    """d/dvd of a1 vd + a3 vd^3 + a5 vd^5, whose sign the fitted current's slope follows."""
    return a1 + 3.0 * a3 * vd**2 + 5.0 * a5 * vd**4


def slope_at_zero(vd, current):
    return float(np.interp(0.0, vd, np.gradient(current, vd)))


def _least_squares(parameters, x, y):
    """SciPy's trust-region least squares from one start; the cost and the
    parameters, or None where it did not converge."""
    # rows on the polynomial's slope keep the current rising everywhere
    weight = 10.0 * math.sqrt(x.size)
    grid = np.linspace(0.0, 1.0, 41)
    zero = np.zeros_like(grid)
    rising_rows = weight * np.column_stack([zero, zero, np.ones_like(grid), 3 * grid**2, 5 * grid**4])

    def residuals(trial):
        return np.concatenate([shape(x, *trial) - y, weight * np.minimum(polynomial_slope(*trial[2:], grid), 0.0)])

    def jacobian(trial):
        falling = polynomial_slope(*trial[2:], grid) < 0.0
        return np.vstack([_jacobian(trial, x), rising_rows * falling[:, None]])

    lower = [np.max(np.abs(y)) * (1.0 + 1e-9), SHARPNESS[0], 0.0, -np.inf, -np.inf]
    upper = [np.inf, SHARPNESS[1], np.inf, np.inf, np.inf]
    result = optimize.least_squares(residuals, parameters, jac=jacobian, bounds=(lower, upper), method="trf",
                                    x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=EVALUATIONS)
    if not result.success:
        return None
    return result.cost, result.x


def fit_curve(vd, current):
    """isat, m and a1 to a5 of i(vd) = isat knee((a1 vd + a3 vd^3 + a5 vd^5)
    / isat, m) by least squares from a few starts, in units scaled to the
    curve."""
    vd, current = measure._pair("vd", vd, "current", current, 8)
    if np.max(current) <= 0 or np.min(current) >= 0:
        raise FitError("the current does not change sign across the sweep")
    if current[-1] < current[0]:
        raise FitError("the current falls with the differential input: the sign is swapped")

    span = float(np.max(np.abs(vd)))
    scale = float(np.max(np.abs(current)))
    x = vd / span
    y = current / scale
    slope = slope_at_zero(x, y)
    if slope <= 0:
        raise FitError("the slope at zero is not positive")

    found = [_least_squares(np.array([limit, sharpness, slope, 0.0, 0.0]), x, y)
             for limit in (1.05, 1.3, 2.0) for sharpness in (2.0, 4.0, 8.0)]
    found = [result for result in found if result is not None]
    if not found:
        raise FitError(f"the fit did not converge in {EVALUATIONS} evaluations from any start")
    parameters = min(found, key=lambda result: result[0])[1]

    isat, sharpness, a1, a3, a5 = parameters
    return np.array([isat * scale, sharpness, a1 * scale / span, a3 * scale / span**3, a5 * scale / span**5])


def check_fit(vd, current, parameters, gm):
    """Largest current residual as a share of the peak current, and the
    error of the fitted gm at zero against gm, a figure measured apart from
    the curve (the small-signal run)."""
    vd, current = measure._pair("vd", vd, "current", current, 8)
    if not gm > 0:
        raise FitError(f"the small-signal gm is {gm:.3g} S, not positive")
    peak = float(np.max(np.abs(current)))
    residual = float(np.max(np.abs(shape(vd, *parameters) - current))) / peak
    return residual, abs(parameters[A1] - gm) / gm


def lowest_slope(parameters, span=SWEEP):
    """Lowest slope of the fitted polynomial over the range, against a1."""
    _, _, a1, a3, a5 = parameters
    return float(np.min(polynomial_slope(a1, a3, a5, np.linspace(0.0, span, 161)))) / a1


def fit_checked(vd, current, gm, label):
    """fit_curve, failed where the residual or the gm at zero against the
    small-signal gm passes its bound."""
    parameters = fit_curve(vd, current)
    residual, gm_error = check_fit(vd, current, parameters, gm)
    if residual > CURRENT_RESIDUAL or gm_error > GM_RESIDUAL:
        raise FitError(f"{label}: residual {residual:.2%} of the peak current and gm error {gm_error:.2%} "
                       f"at zero, against {CURRENT_RESIDUAL:.1%} and {GM_RESIDUAL:.1%}")
    if lowest_slope(parameters) < -FALLING:
        raise FitError(f"{label}: the fitted current falls within the range")
    return parameters, (residual, gm_error)


def common_mode_scale(vd, currents, parameters):
    """Factor on the fitted curve that best matches each curve, and the
    largest residual of each as a share of its peak current."""
    fitted = shape(np.asarray(vd), *parameters)
    out = []
    for current in currents:
        current = np.asarray(current)
        if current.shape != fitted.shape:
            raise FitError("the curves at the input common modes differ in length")
        factor = float(np.dot(current, fitted) / np.dot(fitted, fitted))
        out.append((factor, float(np.max(np.abs(factor * fitted - current)) / np.max(np.abs(current)))))
    return out


def describing_gm(parameters, amplitude, points=720):
    """Fundamental of the output current over the amplitude, for a sine of
    that peak amplitude at the input, with the model's clamp at the range."""
    theta = 2.0 * math.pi * (np.arange(points) + 0.5) / points
    vd = np.clip(amplitude * np.sin(theta), -SWEEP, SWEEP)
    return float(2.0 / points * np.dot(shape(vd, *parameters), np.sin(theta)) / amplitude)


def card_parameters(text, cell):
    """isat, m and a1 to a5 at the fitted common mode, from the card of cell."""
    for line in text.splitlines():
        if line.startswith(f".model {cell}_va "):
            values = dict(word.split("=", 1) for word in line.split()[3:])
            try:
                return np.array([float(values[name]) for name in CARD_NAMES])
            except (KeyError, ValueError):
                raise FitError(f"the card of {cell} lacks a number for one of {', '.join(CARD_NAMES)}") from None
    raise FitError(f"no card of {cell}")


def balance_point(vcmfb, common):
    """vcmfb where the common-mode output current is zero, and -d(icm)/d(vcmfb) there."""
    vcmfb, common = measure._pair("vcmfb", vcmfb, "common", common, 3)
    sign = np.sign(common)
    changes = np.nonzero(sign[:-1] * sign[1:] < 0)[0]
    if changes.size != 1:
        raise FitError(f"the common-mode current crosses zero {changes.size} times over vcmfb")
    k = changes[0]
    level = measure._crossing(vcmfb[k], vcmfb[k + 1], common[k], common[k + 1])
    slope = (common[k + 1] - common[k]) / (vcmfb[k + 1] - vcmfb[k])
    if slope >= 0:
        raise FitError("the common-mode current rises with vcmfb: the sign is swapped")
    return level, -slope


def quadratic(levels, values):
    """c0, c1, c2 of a quadratic through three points about the middle one."""
    shift = np.asarray(levels) - levels[1]
    return np.polyfit(shift, values, 2)[::-1]


# the cards

CARD_NAMES = ("isat", "sharpness", "a1", "a3", "a5")
OTHER_NAMES = ("cm1", "cm2", "co1", "co2", "gout", "gcm", "vq", "cin", "cout")
A1 = CARD_NAMES.index("a1")


def cards(fitted, vcm):
    lines = ["* model cards and wrappers of ota and ota_in, written by model/fit.py"]
    for cell in CELLS:
        values = fitted[cell]
        parameters = [f"vic0={vcm:g}", f"vo0={vcm:g}", f"vfit={SWEEP:g}"]
        parameters += [f"{name}={values[name]:.6e}" for name in (*CARD_NAMES, *OTHER_NAMES)]
        lines.append(f".model {cell}_va ota_gm " + " ".join(parameters))
        lines.append(f".subckt {cell}_model inp inn outp outn vbp vbn vcmfb vdd vss")
        lines.append(f"n1 inp inn outp outn vcmfb vss {cell}_va")
        lines.append(f".ends {cell}_model")
    return "\n".join(lines) + "\n"


def read(folder, name):
    return measure.read_wrdata(folder / name)[1]


def scaled(vd, curves, parameters, levels, label):
    """c1 and c2 of the scale 1 + c1 d + c2 d^2 on the fitted curve, d the
    level less the middle one, failed where a scaled curve leaves the bound."""
    scales = common_mode_scale(vd, curves, parameters)
    for level, (_, residual) in zip(levels, scales):
        if residual > CURRENT_RESIDUAL:
            raise FitError(f"{label} {level:.2f} V: residual {residual:.2%} of the peak current on the scaled "
                           f"curve, against {CURRENT_RESIDUAL:.1%}")
    _, c1, c2 = quadratic(levels, [factor / scales[1][0] for factor, _ in scales])
    return c1, c2


def output_conductance(vod, differential, peak):
    """gout of each side from a straight line through the differential
    current over the output sweep, failed where the line leaves the bound."""
    vod, differential = measure._pair("vod", vod, "differential", differential, 3)
    slope, offset = np.polyfit(vod, differential, 1)
    residual = float(np.max(np.abs(slope * vod + offset - differential))) / peak
    if -slope <= 0:
        raise FitError(f"the output conductance is {-slope:.3g} S, not positive")
    if residual > CURRENT_RESIDUAL:
        raise FitError(f"the output current leaves a straight line by {residual:.2%} of the peak current over "
                       f"{np.min(vod):g} to {np.max(vod):g} V, against {CURRENT_RESIDUAL:.1%}")
    return -float(slope), residual


def differential_current(columns, cell):
    return measure.column(columns, f"i(vcp_{cell})") - measure.column(columns, f"i(vcn_{cell})")


def fit_cell(folder, cell, vcm, balance):
    omega = 2 * math.pi * FREQUENCY
    columns = read(folder, "input_ac.dat")
    cin = float(measure.column(columns, f"iin_{cell}", complex_ok=True)[0].imag) / (omega * 0.5)
    gm = float(measure.column(columns, f"gm_{cell}", complex_ok=True)[0].real)

    levels = [vcm - COMMON_MODE_SHIFT, vcm, vcm + COMMON_MODE_SHIFT]
    curves = []
    for number in range(len(levels)):
        columns = read(folder, f"curve_{number}.dat")
        vd = next(iter(columns.values()))
        curves.append(differential_current(columns, cell))
    parameters, check = fit_checked(vd, curves[1], gm, f"{cell} at input common mode {vcm:.2f} V")
    cm1, cm2 = scaled(vd, curves, parameters, levels, f"{cell} at input common mode")

    outputs = [vcm - OUTPUT_SHIFT, vcm, vcm + OUTPUT_SHIFT]
    held = []
    for number in range(len(outputs)):
        columns = read(folder, f"level_{number}.dat")
        if not np.array_equal(next(iter(columns.values())), vd):
            raise FitError(f"{cell}: the sweeps at the held output levels differ from the others")
        held.append(differential_current(columns, cell))
    co1, co2 = scaled(vd, held, parameters, outputs, f"{cell} with its outputs held at")

    columns = read(folder, "output.dat")
    gout, gout_residual = output_conductance(next(iter(columns.values())), differential_current(columns, cell),
                                             float(np.max(np.abs(curves[1]))))

    columns = read(folder, "output_ac.dat")
    delivered = measure.column(columns, f"i(vcp_{cell})", complex_ok=True)[0]
    cout = -float(delivered.imag) / (omega * 0.5)
    if cin <= 0 or cout <= 0:
        raise FitError(f"{cell}: input or output capacitance not positive ({cin:.3g}, {cout:.3g} F)")

    values = dict(zip(CARD_NAMES, parameters)) | {"cm1": cm1, "cm2": cm2, "co1": co1, "co2": co2}
    values |= {"gout": gout, "gcm": balance[cell][1], "vq": balance[cell][0], "cin": cin, "cout": cout}
    return values, check + (gm, gout_residual)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist and arguments.out and os.environ.get("SIGNOFF_VCM")):
        print("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VCM and an output folder are needed", file=sys.stderr)
        return 2
    vcm = float(os.environ["SIGNOFF_VCM"])
    folder = Path(arguments.out) / "fit"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run(deck_balance(header, netlist), folder, "balance")
        balance = {}
        for cell in CELLS:
            columns = read(folder, f"balance_{cell}.dat")
            vcmfb = next(iter(columns.values()))
            common = (measure.column(columns, f"i(vcp_{cell})") + measure.column(columns, f"i(vcn_{cell})")) / 2
            balance[cell] = balance_point(vcmfb, common)
        run(deck_curves(header, netlist, vcm, {cell: balance[cell][0] for cell in CELLS}), folder, "curves")
        fitted = {}
        for cell in CELLS:
            fitted[cell], (residual, gm_error, gm, gout_residual) = fit_cell(folder, cell, vcm, balance)
            values = fitted[cell]
            print(f"{cell}_gm_ns = {values['a1'] * 1e9:.4f}")
            print(f"{cell}_gm_ac_ns = {gm * 1e9:.4f}")
            print(f"{cell}_sharpness = {values['sharpness']:.4f}")
            print(f"{cell}_isat_na = {values['isat'] * 1e9:.4f}")
            print(f"{cell}_cm1_per_v = {values['cm1']:.5f}")
            print(f"{cell}_residual_pct = {residual * 100:.4f}")
            print(f"{cell}_gm_error_pct = {gm_error * 100:.4f}")
            print(f"{cell}_co1_per_v = {values['co1']:.5f}")
            print(f"{cell}_gout_ns = {values['gout'] * 1e9:.5f}")
            print(f"{cell}_gout_residual_pct = {gout_residual * 100:.4f}")
            print(f"{cell}_vq_v = {values['vq']:.5f}")
            print(f"{cell}_gcm_ns = {values['gcm'] * 1e9:.4f}")
            print(f"{cell}_cin_ff = {values['cin'] * 1e15:.3f}")
            print(f"{cell}_cout_ff = {values['cout'] * 1e15:.3f}")
    except (FitError, SpiceError, ValueError) as error:
        print(f"model fit: {error}", file=sys.stderr)
        return 1

    (Path(arguments.out) / "ota_model.spice").write_text(cards(fitted, vcm))
    return 0


if __name__ == "__main__":
    sys.exit(main())
