import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "tools")]

import channel  # noqa: E402
import fit  # noqa: E402

VD = np.arange(-0.8, 0.8001, 0.01)


def degenerated(vd, gm=160e-9, span=1.5, tail=200e-9):
    """A body-degenerated pair: linear with a soft cubic bend, then the tail runs out."""
    linear = gm * (vd - vd**3 / (3 * span**2))
    return tail * np.tanh(linear / tail)


# fit: known answers

def test_known_shape_is_recovered():
    known = (230e-9, 4.0, 160e-9, 18e-9, 3e-9)
    parameters = fit.fit_curve(VD, fit.shape(VD, *known))
    assert parameters[fit.A1] == pytest.approx(known[fit.A1], rel=1e-4)
    assert np.max(np.abs(fit.shape(VD, *parameters) - fit.shape(VD, *known))) < 1e-4 * 230e-9


def test_degenerated_curve_fits_within_bounds():
    parameters, (residual, gm_error) = fit.fit_checked(VD, degenerated(VD), 160e-9, "test")
    assert parameters[fit.A1] == pytest.approx(160e-9, rel=1e-3)
    assert residual < fit.CURRENT_RESIDUAL
    assert gm_error < fit.GM_RESIDUAL


def test_narrow_curve_of_a_missing_degeneration_fits():
    # four times the gm into the same tail: saturated beyond 0.4 V
    current = 230e-9 * np.tanh(650e-9 * VD / 230e-9)
    parameters, _ = fit.fit_checked(VD, current, 650e-9, "test")
    assert parameters[fit.A1] == pytest.approx(650e-9, rel=1e-2)


def test_factor_of_two_is_rejected_by_the_check():
    parameters = fit.fit_curve(VD, degenerated(VD))
    residual, gm_error = fit.check_fit(VD, 2 * degenerated(VD), parameters, 320e-9)
    assert residual > 0.4
    assert gm_error == pytest.approx(0.5, rel=1e-2)


@pytest.mark.parametrize("factor", [1.02, 0.98])
def test_small_signal_gm_two_percent_off_is_rejected(factor):
    with pytest.raises(fit.FitError, match="gm error"):
        fit.fit_checked(VD, degenerated(VD), factor * 160e-9, "test")


def test_small_signal_gm_not_positive_is_rejected():
    parameters = fit.fit_curve(VD, degenerated(VD))
    with pytest.raises(fit.FitError, match="small-signal"):
        fit.check_fit(VD, degenerated(VD), parameters, -160e-9)


def test_fit_that_does_not_converge_fails(monkeypatch):
    class Stalled:
        success = False
    monkeypatch.setattr(fit.optimize, "least_squares", lambda *arguments, **options: Stalled())
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.fit_curve(VD, degenerated(VD))


def test_output_conductance_known_answer():
    vod = np.arange(-0.8, 0.8001, 0.04)
    gout, residual = fit.output_conductance(vod, -0.16e-9 * vod + 1e-12, 200e-9)
    assert gout == pytest.approx(0.16e-9, rel=1e-6) and residual < 1e-9


def test_output_conductance_bent_beyond_the_bound_fails():
    # a side leaving saturation: 2 nA more at the top of the swing
    vod = np.arange(-0.8, 0.8001, 0.04)
    with pytest.raises(fit.FitError, match="straight line"):
        fit.output_conductance(vod, -0.16e-9 * vod - 2e-9 * np.clip(vod - 0.6, 0, None) / 0.2, 200e-9)


def test_output_conductance_of_swapped_sign_fails():
    vod = np.arange(-0.8, 0.8001, 0.04)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.output_conductance(vod, 0.16e-9 * vod, 200e-9)


def test_output_level_that_changes_the_shape_fails():
    fitted = fit.fit_curve(VD, degenerated(VD))
    held = [degenerated(VD, tail=150e-9), degenerated(VD), degenerated(VD)]
    with pytest.raises(fit.FitError, match="1.25 V"):
        fit.scaled(VD, held, fitted, [1.25, 1.5, 1.75], "held at")


def test_swapped_sign_is_rejected():
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_curve(VD, -degenerated(VD))


def test_curve_of_one_sign_is_rejected():
    with pytest.raises(fit.FitError, match="sign"):
        fit.fit_curve(VD, degenerated(VD) + 1e-6)


def test_shape_beyond_the_model_fails_the_bound():
    # a step in gm halfway out cannot be followed by the odd polynomial
    current = degenerated(VD) + 40e-9 * np.clip(np.abs(VD) - 0.3, 0, None) * np.sign(VD) * 20
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_checked(VD, current, 160e-9, "test")


def test_describing_gm_of_a_cubic():
    # i = a1 v + a3 v^3 gives a1 + 3/4 a3 A^2 at amplitude A
    parameters = (1.0, 2.0, 160e-9, -20e-9, 0.0)
    assert fit.describing_gm(parameters, 0.5) == pytest.approx(160e-9 - 0.75 * 20e-9 * 0.25, rel=1e-3)


def test_card_parameters_read_back():
    text = fit.cards({"ota": card_values(), "ota_in": card_values()}, 1.5)
    assert list(fit.card_parameters(text, "ota_in")) == [1.0, 2.0, 3.0, 4.0, 5.0]
    with pytest.raises(fit.FitError, match="no card"):
        fit.card_parameters(text, "other")
    with pytest.raises(fit.FitError, match="lacks"):
        fit.card_parameters(text.replace(" a3=", " a3x="), "ota_in")


def test_balance_point_known_answer():
    vcmfb = np.arange(0.3, 1.5, 0.005)
    level, slope = fit.balance_point(vcmfb, -110e-9 * (vcmfb - 0.92))
    assert level == pytest.approx(0.92, abs=1e-6)
    assert slope == pytest.approx(110e-9, rel=1e-6)


def test_balance_point_rising_is_rejected():
    vcmfb = np.arange(0.3, 1.5, 0.005)
    with pytest.raises(fit.FitError, match="sign"):
        fit.balance_point(vcmfb, 110e-9 * (vcmfb - 0.92))


def test_balance_point_without_a_crossing_is_rejected():
    vcmfb = np.arange(0.3, 1.5, 0.005)
    with pytest.raises(fit.FitError, match="0 times"):
        fit.balance_point(vcmfb, -110e-9 * (vcmfb - 2.0))


def test_quadratic_through_three_points():
    c0, c1, c2 = fit.quadratic([1.3, 1.5, 1.7], [1.0 - 0.2 * 2 + 0.04 * 3, 1.0, 1.0 + 0.2 * 2 + 0.04 * 3])
    assert (c0, c1, c2) == pytest.approx((1.0, 2.0, 3.0))


def card_values():
    values = {name: float(k + 1) for k, name in enumerate(fit.CARD_NAMES)}
    return values | {"cm1": 0.01, "cm2": -0.02, "co1": 0.03, "co2": -0.04, "gout": 1e-10, "gcm": 1e-7, "vq": 0.9, "cin": 1e-13, "cout": 5e-14}


def test_cards_name_every_parameter():
    text = fit.cards({"ota": card_values(), "ota_in": card_values()}, 1.5)
    for cell in fit.CELLS:
        card = next(line for line in text.splitlines() if line.startswith(f".model {cell}_va "))
        for name in (*fit.CARD_NAMES, *fit.OTHER_NAMES):
            assert f" {name}=" in card
        assert f".subckt {cell}_model inp inn outp outn vbp vbn vcmfb vdd vss" in text


def test_common_mode_scale_known_answer():
    fitted = (230e-9, 4.0, 160e-9, 0.0, 0.0)
    base = fit.shape(VD, *fitted)
    scales = fit.common_mode_scale(VD, [0.97 * base, base, 1.02 * base], fitted)
    assert [factor for factor, _ in scales] == pytest.approx([0.97, 1.0, 1.02], rel=1e-9)
    assert max(residual for _, residual in scales) < 1e-12


def test_falling_fit_is_rejected():
    assert fit.lowest_slope((230e-9, 4.0, 160e-9, -200e-9, 0.0)) < -fit.FALLING
    assert fit.lowest_slope((230e-9, 4.0, 160e-9, -20e-9, 0.0)) > 0


# fit: records

def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.9, 1e-7)})


def test_garbled_record_fails(tmp_path):
    write_records(tmp_path)
    for number in range(3):
        shutil.copy(CASES / "garbled.dat", tmp_path / f"curve_{number}.dat")
    with pytest.raises(ValueError):
        fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.9, 1e-7)})


def test_record_without_the_cell_fails(tmp_path):
    write_records(tmp_path)
    for number in range(3):
        (tmp_path / f"curve_{number}.dat").write_text(
            "v(v-sweep) i(vcp_ota_in) i(vcn_ota_in)\n" + "".join(f"{v:.3f} 0 0\n" for v in VD))
    with pytest.raises(ValueError, match="no column"):
        fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.9, 1e-7)})


def write_records(folder, gout=0.16e-9, cin=107e-15, cout=47e-15, gm=160e-9, top=1.0):
    """Records of the fit's runs for ota: curves at three input common
    modes and three held output levels (the highest scaled by top), the
    output sweep and the admittances at 1 kHz, with the currents split
    between the held outputs as the bench sees them."""
    current = degenerated(VD)
    for name, scales in (("curve", (1.0, 1.0, 1.0)), ("level", (1.0, 1.0, top))):
        for number, scale in enumerate(scales):
            rows = "".join(f"{v:.4f} {scale * i / 2:.9e} {-scale * i / 2:.9e}\n" for v, i in zip(VD, current))
            (folder / f"{name}_{number}.dat").write_text("v(v-sweep) i(vcp_ota) i(vcn_ota)\n" + rows)
    vod = np.arange(-0.8, 0.8001, 0.04)
    rows = "".join(f"{v:.4f} {-gout * v / 2:.9e} {gout * v / 2:.9e}\n" for v in vod)
    (folder / "output.dat").write_text("v(v-sweep) i(vcp_ota) i(vcn_ota)\n" + rows)
    omega = 2 * np.pi * fit.FREQUENCY
    (folder / "input_ac.dat").write_text("frequency frequency iin_ota iin_ota gm_ota gm_ota\n"
                                         f"1000 0 0 {omega * cin * 0.5:.9e} {gm:.9e} 1e-12\n")
    delivered = -omega * cout * 0.5
    (folder / "output_ac.dat").write_text(
        f"frequency frequency i(vcp_ota) i(vcp_ota) i(vcn_ota) i(vcn_ota)\n1000 0 0 {delivered:.9e} 0 {-delivered:.9e}\n")


def test_fit_cell_known_answers(tmp_path):
    write_records(tmp_path, top=1.03)
    values, (residual, gm_error, gm, _) = fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.92, 110e-9)})
    assert values["a1"] == pytest.approx(160e-9, rel=1e-3) and gm == pytest.approx(160e-9)
    assert values["gout"] == pytest.approx(0.16e-9, rel=1e-3)
    assert values["cin"] == pytest.approx(107e-15, rel=1e-3)
    assert values["cout"] == pytest.approx(47e-15, rel=1e-3)
    assert (values["vq"], values["gcm"]) == (0.92, 110e-9)
    assert abs(values["cm1"]) < 1e-6 and residual < fit.CURRENT_RESIDUAL and gm_error < fit.GM_RESIDUAL
    # 3% more at 1.75 V and none at 1.25 V: c1 0.25 + c2 0.0625 = 0.03, c2 0.0625 = c1 0.25
    assert values["co1"] == pytest.approx(0.06, rel=1e-3) and values["co2"] == pytest.approx(0.24, rel=1e-3)


def test_fit_cell_with_a_small_signal_gm_off_fails(tmp_path):
    write_records(tmp_path, gm=1.02 * 160e-9)
    with pytest.raises(fit.FitError, match="gm error"):
        fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.92, 110e-9)})


def test_fit_cell_with_a_negative_capacitance_fails(tmp_path):
    write_records(tmp_path, cout=-47e-15)
    with pytest.raises(fit.FitError, match="capacitance"):
        fit.fit_cell(tmp_path, "ota", 1.5, {"ota": (0.92, 110e-9)})


# channel

CHANNEL_TEXT = """\
.subckt channel inp inn vcm en outp outn vdd vadc vss
xota1 inp inn v1p v1n vbp vbn vcmfb1 vdd vss ota_in
xotaq v1n v1p v1p v1n vbp vbn vcmfb1 vdd vss ota
xota3 outn outp v1p v1n vbp vbn vcmfb1 vdd vss ota
xota2 v1p v1n outp outn vbp vbn vcmfb2 vdd vss ota
xc1 v1p v1n vss cap_array1
.ends channel
"""


def test_modelled_channel_swaps_every_ota():
    text = channel.modelled_channel(CHANNEL_TEXT)
    assert text.count(" ota_model") == 3 and text.count(" ota_in_model") == 1
    assert ".subckt channel_model " in text and ".ends channel_model" in text
    assert "cap_array1" in text


def test_modelled_channel_with_an_ota_missing_fails():
    with pytest.raises(channel.RunError, match="3 OTA"):
        channel.modelled_channel(CHANNEL_TEXT.replace("xotaq v1n v1p v1p v1n vbp vbn vcmfb1 vdd vss ota\n", ""))


BENCH = """\
title
.include $ROOT/cells/channel.spice
vip sp 0 dc {vcm} ac 0.5
vin sn 0 dc {vcm} ac 0.5 180
xdut inp inn vcm en outp outn vdd vdd 0 channel
.control
ac dec 10 1 1k
.endc
.end
"""


def test_bench_circuit_and_tone():
    circuit = channel.bench_circuit(BENCH, ["/a/h.spice", "/a/c.spice"], "channel_model")
    assert ".control" not in circuit
    assert '.include "/a/h.spice"' in circuit and "$ROOT" not in circuit
    assert "xdut inp inn vcm en outp outn vdd vdd 0 channel_model" in circuit
    toned = channel.with_tone(circuit, 1.0, 0.1)
    assert "vip sp 0 sin({vicm+0.1} 0.25 50 0 0 0)" in toned
    assert "vin sn 0 sin({vicm+0.1} -0.25 50 0 0 0)" in toned


def test_swap_channel_keeps_the_analyses():
    deck = channel.swap_channel(BENCH, ["/a/h.spice"], "channel_model")
    assert "ac dec 10 1 1k" in deck and ".endc" in deck
    assert "xdut inp inn vcm en outp outn vdd vdd 0 channel_model" in deck and "$ROOT" not in deck


def test_swap_channel_writes_out_the_root():
    bench = BENCH.replace("vip sp", ".include $ROOT/benches/code.inc\nvip sp")
    deck = channel.swap_channel(bench, ["/a/h.spice"], "channel_model")
    assert f".include {ROOT}/benches/code.inc" in deck and "$ROOT" not in deck


def test_bench_without_control_fails():
    with pytest.raises(channel.RunError, match="control"):
        channel.bench_circuit(BENCH.split(".control")[0], [], "channel_model")


def test_bench_without_the_channel_fails():
    with pytest.raises(channel.RunError, match="0 channel"):
        channel.bench_circuit(BENCH.replace(" channel\n", " other\n"), [], "channel_model")


def test_numbers_reject_a_word():
    assert channel.numbers("0.1,0.5, 1.4") == [0.1, 0.5, 1.4]
    with pytest.raises(Exception):
        channel.numbers("0.1,x")

