import numpy as np
import pytest

from zapincap.fit import surrogate

from test_surrogate import BOX, SPANS, TRUE, measure, timing


def measure_held(inputs, parameters=TRUE, holding="p"):
    return measure(inputs, parameters, holding=holding)


def held_training(holding, count=10):
    return [measure_held(inputs, holding=holding)
            for inputs in surrogate.training_design(count, surrogate.TRAIN_SEED, BOX, timing)]


# holding device

def test_holding_share_against_hand_calculation():
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_1": 1.5, "p": 1.2, "C_out": 1.7}

    # u 1.25 and r 2.5 as in the form's hand calculation, load 0.5 fF: the output follows
    # 0.3 / (0.3 + 0.5 + 1.7) = 0.12 of the gate, times 1 - f 0.1965062 = 0.0235807
    # without a holding device: 1.8 + 0.025 + 0.03 + 0.3 * 0.8034938 - 0.036 * 0.3671660 * 0.1965062 = 2.0934507
    plain = surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS)
    assert plain == pytest.approx(2.0934507, abs=1e-6)

    # pfet holding: 0.0235807 of c_p dVp = 0.03 fF is taken back, 0.0007074 fF
    pfet = surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, "p")
    assert pfet == pytest.approx(2.0934507 - 0.0007074, abs=1e-7)

    # nfet holding: 0.0235807 of c_n dVn = 0.025 fF, 0.0005895 fF
    nfet = surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, "n")
    assert nfet == pytest.approx(2.0934507 - 0.0005895, abs=1e-7)


def test_holding_share_is_none_at_nominal_thresholds_and_without_coupling():
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_1": 1.5, "p": 1.2, "C_out": 1.7}
    for holding in ("n", "p"):
        assert (surrogate.physics_form(parameters, 0.3, 0.0005, 0.0, 0.0, 0.1, 0.12, SPANS, holding)
                == surrogate.physics_form(parameters, 0.3, 0.0005, 0.0, 0.0, 0.1, 0.12, SPANS))
    uncoupled = dict(parameters, C_m=0.0)
    assert (surrogate.physics_form(uncoupled, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, "p")
            == surrogate.physics_form(uncoupled, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS))


def test_holding_share_is_none_once_the_output_has_switched():
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_1": 1.0, "p": 1.2, "C_out": 1.7}
    # u 1.25 is past u_1, so f is one and nothing of the output floats
    assert (surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, "p")
            == pytest.approx(surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS),
                             abs=1e-12))


def test_holding_share_follows_the_gate_through_c_m_alone():
    parameters = {"C_0": 1.8, "c_n": 0.5, "c_p": -0.3, "C_m": 0.3, "u_1": 1.5, "p": 1.2, "C_out": 1.7, "C_ch": 0.9}
    # the channel share joins the divider's total but not its coupling:
    # 0.3 / (0.3 + 0.9 + 0.5 + 1.7) = 0.0882353, times 1 - f 0.1965062 = 0.0173388, of c_p dVp 0.03 fF = 0.0005202
    plain = surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS)
    pfet = surrogate.physics_form(parameters, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, "p")
    assert plain - pfet == pytest.approx(0.0005202, abs=1e-7)


@pytest.mark.parametrize("edge, device", [("fall", "p"), ("rise", "n")])
def test_holding_device_of_each_output_edge(edge, device):
    assert surrogate.holding_device(edge) == device


@pytest.mark.parametrize("edge", ["Fall", "", None, "up"])
def test_holding_device_refuses_other_edges(edge):
    with pytest.raises(surrogate.FitError, match="rise or fall"):
        surrogate.holding_device(edge)


@pytest.mark.parametrize("holding", ["q", "pfet", "N", 1])
def test_fit_and_form_refuse_other_holding_devices(holding):
    with pytest.raises(surrogate.FitError, match="n or p"):
        surrogate.physics_form(TRUE, 0.3, 0.0005, 0.05, -0.1, 0.1, 0.12, SPANS, holding)
    with pytest.raises(surrogate.FitError, match="n or p"):
        surrogate.PhysicsFit.fit(held_training("p"), timing, holding=holding)


@pytest.mark.parametrize("holding", ["n", "p"])
def test_fit_recovers_parameters_with_its_holding_device(holding):
    fit = surrogate.PhysicsFit.fit(held_training(holding), timing, holding=holding)
    assert fit.parameters == pytest.approx(TRUE, rel=1e-5)


def test_swapped_holding_device_does_not_fit_exactly():
    points = held_training("p")
    right = surrogate.PhysicsFit.fit(points, timing, holding="p")
    swapped = surrogate.PhysicsFit.fit(points, timing, holding="n")
    assert right.diagnostics["cost"] < 1e-12
    assert swapped.diagnostics["cost"] > 100 * max(right.diagnostics["cost"], 1e-16)


def test_holding_device_round_trips_and_old_fits_load_without_one():
    points = held_training("p")
    fit = surrogate.PhysicsFit.fit(points, timing, holding="p")
    data = fit.to_dict()
    assert data["holding"] == "p"
    again = surrogate.PhysicsFit.from_dict(data, timing)
    columns = [np.array([point[key] for point in points]) for key in surrogate.INPUT_KEYS]
    assert again.predict(*columns) == pytest.approx(fit.predict(*columns), rel=1e-12)
    del data["holding"]
    assert surrogate.PhysicsFit.from_dict(data, timing).holding is None


def test_leave_one_out_and_refinement_pass_the_holding_device():
    points = held_training("p")
    errors = surrogate.leave_one_out(points, timing, {"heldout_pct": 5.0, "heldout_ff": 0.05}, holding="p")
    assert max(abs(error.percent) for error in errors) < 1e-3
    candidates = surrogate.design(16, surrogate.CANDIDATE_SEED, BOX)
    assert surrogate.refine_step(points, timing, candidates, {"heldout_pct": 5.0, "heldout_ff": 0.05},
                                 holding="p") is None
