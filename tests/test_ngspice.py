from pathlib import Path
from types import SimpleNamespace

import pytest

from zapincap.sim import deck, ngspice
from zapincap.sim.ngspice import SessionError

CASES = Path(__file__).parent / "cases"
KIRCHHOFF = CASES / "kirchhoff.sp"
KIRCHHOFF_NAMES = ("drive", "i_1", "i_2", "i_3")
NAMES = ("q_edge", "delay")

GOOD_LOG = """\

Note: No compatibility mode selected!

Circuit: * zapincap session zc_inv_1 a rise no side inputs tt

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
q_edge              =  3.78795e-15 from=  1.00000e-10 to=  2.66667e-10
zc: point = 0
zc: q_edge = 3.78795E-15
zc: delay = 5.40014E-11
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
zc: point = 1
zc: q_edge = 3.49121E-15
zc: delay = 3.84904E-10
ngspice-45 done
"""


def kirchhoff_deck(drives):
    return deck.render(KIRCHHOFF.read_text(), {"drives": deck.vector(drives),
                                               "indices": " ".join(str(k) for k in range(len(drives)))})


def edited(old, new):
    assert old in GOOD_LOG
    return GOOD_LOG.replace(old, new)


# log parser

def test_good_two_point_log():
    points = ngspice.parse_log(GOOD_LOG, NAMES)
    assert points == [{"q_edge": 3.78795e-15, "delay": 5.40014e-11},
                      {"q_edge": 3.49121e-15, "delay": 3.84904e-10}]


@pytest.mark.parametrize("line", ["zc: delay = 5.40014E-11\n", "zc: delay = 3.84904E-10\n"])
def test_missing_name_fails(line):
    with pytest.raises(SessionError, match="point misses delay"):
        ngspice.parse_log(edited(line, ""), NAMES)


def test_name_printed_twice_fails():
    log = edited("zc: delay = 3.84904E-10\n", "zc: delay = 3.84904E-10\nzc: delay = 3.84904E-10\n")
    with pytest.raises(SessionError, match="delay printed twice for point 1"):
        ngspice.parse_log(log, NAMES)


@pytest.mark.parametrize("line", ["zc: q_edge 3.49121E-15", "zc: q_edge = 3.49121E-15 C", "zc: = 3.49121E-15",
                                  "zc: 1q = 3.49121E-15", "zc: q_edge ="])
def test_garbled_line_fails(line):
    with pytest.raises(SessionError, match="garbled measurement line"):
        ngspice.parse_log(edited("zc: q_edge = 3.49121E-15", line), NAMES)


@pytest.mark.parametrize("raw", ["3.49121E-15fF", "$&q_edge", "3,49121E-15"])
def test_value_not_a_number_fails(raw):
    with pytest.raises(SessionError, match="q_edge is not a number"):
        ngspice.parse_log(edited("zc: q_edge = 3.49121E-15", f"zc: q_edge = {raw}"), NAMES)


@pytest.mark.parametrize("raw", ["nan", "NaN", "inf", "-inf"])
def test_value_not_finite_fails(raw):
    with pytest.raises(SessionError, match="delay is not finite"):
        ngspice.parse_log(edited("zc: delay = 5.40014E-11", f"zc: delay = {raw}"), NAMES)


@pytest.mark.parametrize("line", [
    "Error: no such vector delay",
    "Warning : voltage source vin has non-increasing PWL time points.",
    "Warning: vin: no DC value, transient time 0 value used",
    "Warning from checkvalid: vector ramp is not available or has zero length.",
])
def test_error_and_warning_lines_fail(line):
    with pytest.raises(SessionError, match="ngspice reported"):
        ngspice.parse_log(edited("ngspice-45 done", line), NAMES)


def test_listed_warning_passes_and_another_fails():
    allowed = [(r"^Warning: Eta0 = -0\.0328129 is negative\.$", "kit model bin")]
    points = ngspice.parse_log(edited("ngspice-45 done", "Warning: Eta0 = -0.0328129 is negative."), NAMES, allowed)
    assert len(points) == 2
    with pytest.raises(SessionError, match="Eta0 = -0.04"):
        ngspice.parse_log(edited("ngspice-45 done", "Warning: Eta0 = -0.04 is negative."), NAMES, allowed)


@pytest.mark.parametrize("first, second", [("0", "2"), ("1", "2"), ("0", "0"), ("1", "0")])
def test_points_out_of_order_fail(first, second):
    log = edited("zc: point = 0", f"zc: point = {first}").replace("zc: point = 1", f"zc: point = {second}")
    with pytest.raises(SessionError, match="out of order"):
        ngspice.parse_log(log, NAMES)


@pytest.mark.parametrize("log", ["", "Note: No compatibility mode selected!\nngspice-45 done\n"])
def test_no_point_fails(log):
    with pytest.raises(SessionError, match="no point was printed"):
        ngspice.parse_log(log, NAMES)


def test_value_before_first_point_fails():
    with pytest.raises(SessionError, match="before the first point"):
        ngspice.parse_log("zc: q_edge = 1e-15\n" + GOOD_LOG, NAMES)


def test_unexpected_name_fails():
    with pytest.raises(SessionError, match="unexpected measurement q_full"):
        ngspice.parse_log(edited("zc: delay = 3.84904E-10", "zc: delay = 3.84904E-10\nzc: q_full = 1e-15"), NAMES)


ABORTED = ['doAnalyses: TRAN:  Timestep too small; time = 5e-10, timestep = 1.25e-24: trouble with node "b"',
           "tran simulation(s) aborted"]


@pytest.mark.parametrize("line", ABORTED)
def test_aborted_analysis_lines_fail(line):
    with pytest.raises(SessionError, match="ngspice reported"):
        ngspice.parse_log(edited("ngspice-45 done", line), NAMES)


def test_check_trouble_names_the_line():
    with pytest.raises(SessionError, match=r"session.log:3: ngspice reported: Error: singular matrix"):
        ngspice.check_trouble("a\nb\nError: singular matrix\n", source="session.log")


# sessions

def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(SessionError, match="ngspice is not on PATH"):
        ngspice.run_session(tmp_path / "run", kirchhoff_deck([1.0]), KIRCHHOFF_NAMES)
    assert not (tmp_path / "run" / "session.done").exists()


def fake_usage(monkeypatch, cpu_over_wall):
    # wall time 10 s, CPU time split between user and system so that both are counted
    clock = iter([100.0, 110.0])
    usage = iter([SimpleNamespace(ru_utime=3.0, ru_stime=1.0),
                  SimpleNamespace(ru_utime=3.0 + 8.0 * cpu_over_wall, ru_stime=1.0 + 2.0 * cpu_over_wall)])
    monkeypatch.setattr(ngspice, "time", SimpleNamespace(monotonic=lambda: next(clock)))
    monkeypatch.setattr(ngspice.resource, "getrusage", lambda who: next(usage))


@pytest.mark.spice
@pytest.mark.parametrize("cpu_over_wall", [1.2, 1.101])
def test_cpu_over_wall_fails(tmp_path, monkeypatch, cpu_over_wall):
    fake_usage(monkeypatch, cpu_over_wall)
    with pytest.raises(SessionError, match="exceeds wall time 10.0 s"):
        ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert not (tmp_path / "session.done").exists()


@pytest.mark.spice
@pytest.mark.parametrize("cpu_over_wall", [1.05, 1.099])
def test_cpu_within_wall_passes(tmp_path, monkeypatch, cpu_over_wall):
    fake_usage(monkeypatch, cpu_over_wall)
    session = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert session.cpu_seconds == pytest.approx(10.0 * cpu_over_wall)
    assert session.wall_seconds == pytest.approx(10.0)


class Started(Exception):
    pass


def refuse_to_start(*args, **kwargs):
    raise Started("ngspice was started")


@pytest.mark.spice
def test_finished_folder_is_reused_and_changed_deck_runs(tmp_path, monkeypatch):
    first = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert not first.reused
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"

    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse_to_start)
    again = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert again.reused
    assert again.points == first.points
    with pytest.raises(Started):
        ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -3.0]), KIRCHHOFF_NAMES)


@pytest.mark.spice
def test_failed_run_is_not_reused(tmp_path, monkeypatch):
    text = kirchhoff_deck([1.0, -2.0])
    with pytest.raises(SessionError, match="unexpected measurement"):
        ngspice.run_session(tmp_path, text, ("drive", "i_1", "i_2"))
    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse_to_start)
    with pytest.raises(Started):
        ngspice.run_session(tmp_path, text, KIRCHHOFF_NAMES)


@pytest.mark.spice
def test_hung_run_is_ended_and_fails(tmp_path):
    text = "* endless\nv1 a 0 sin(0 1 1g)\nr1 a 0 1k\n.control\ntran 1e-15 1e-6\nquit\n.endc\n.end\n"
    with pytest.raises(SessionError, match="hung and was ended after 0.5 s"):
        ngspice.run_session(tmp_path, text, (), watchdog=0.5)


@pytest.mark.spice
def test_non_increasing_pwl_fails(tmp_path):
    # ngspice only warns, and runs the source with a wrong waveform
    text = ("* pwl\nv1 a 0 pwl(0 0 1n 1 1n 0 3n 0)\nr1 a 0 1k\n.control\ntran 10p 3n\n"
            "let top = maximum(v(a))\necho \"zc: point = 0\"\necho \"zc: top = $&top\"\nquit\n.endc\n.end\n")
    with pytest.raises(SessionError, match="non-increasing PWL"):
        ngspice.run_session(tmp_path, text, ("top",))


@pytest.mark.spice
def test_sensed_currents_follow_kirchhoff(tmp_path):
    # 1 k in series with 2 k parallel to 3 k, a 0 V sense source in each leg
    session = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert [point["drive"] for point in session.points] == [1.0, -2.0]
    for point in session.points:
        total = point["drive"] / 2200.0
        assert point["i_1"] == pytest.approx(total, rel=0.01)
        assert point["i_2"] == pytest.approx(total * 3 / 5, rel=0.01)
        assert point["i_3"] == pytest.approx(total * 2 / 5, rel=0.01)
        assert point["i_1"] - point["i_2"] == pytest.approx(point["i_3"], rel=0.01)


@pytest.mark.spice
def test_aborted_transient_fails(tmp_path):
    try:
        session = ngspice.run_session(tmp_path, (CASES / "aborted_tran.sp").read_text(), ("charge",))
    except SessionError:
        return
    assert "tran simulation(s) aborted" in (tmp_path / "session.log").read_text()
    pytest.fail(f"run_session returned charge {session.points[0]['charge']:.4g} from an aborted transient")


# end line

def test_end_line_gives_the_count_and_the_body():
    body = ngspice.finished_body(GOOD_LOG + "zc: end = 2\n")
    assert body.count == 2 and body.text == GOOD_LOG
    ngspice.checked_count(body, ngspice.parse_log(body.text, NAMES))


@pytest.mark.parametrize("tail, message", [
    ("", "does not end with its point count"),
    ("zc: end = 2\nngspice-45 done\n", "does not end with its point count"),
    ("zc: end =\n", "no whole point count"),
    ("zc: end = 2.0\n", "no whole point count"),
    ("zc: end = -2\n", "no whole point count"),
])
def test_log_without_a_whole_end_line_is_no_finished_run(tail, message):
    with pytest.raises(SessionError, match=message):
        ngspice.finished_body(GOOD_LOG + tail)


@pytest.mark.parametrize("count", [1, 3])
def test_end_count_other_than_the_points_fails(count):
    body = ngspice.finished_body(GOOD_LOG + f"zc: end = {count}\n")
    with pytest.raises(SessionError, match=f"counts {count} points, the log holds 2"):
        ngspice.checked_count(body, ngspice.parse_log(body.text, NAMES))


@pytest.mark.spice
def test_finished_log_ends_with_its_count(tmp_path):
    ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert (tmp_path / "session.log").read_text().endswith("zc: end = 2\n")


@pytest.mark.spice
@pytest.mark.parametrize("cut", ["zc: i_3 = -0.0003", "zc: end = "])
def test_log_cut_inside_its_last_number_runs_again(tmp_path, monkeypatch, cut):
    first = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    log = tmp_path / "session.log"
    text = log.read_text()
    log.write_text(text[:text.rindex(cut) + len(cut)])
    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse_to_start)
    with pytest.raises(Started):
        ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    monkeypatch.undo()
    again = ngspice.run_session(tmp_path, kirchhoff_deck([1.0, -2.0]), KIRCHHOFF_NAMES)
    assert not again.reused and again.points == first.points


# live sessions

LIVE = (CASES / "kirchhoff_live.sp").read_text()


def live_script(drives, batch):
    return deck.render((CASES / "kirchhoff_points.sp").read_text(),
                       {"drives": deck.vector(drives), "indices": " ".join(str(k) for k in range(len(drives))),
                        "batch": batch})


def live_run(folder, batches, reuse=True):
    with ngspice.LiveSession(folder, LIVE, KIRCHHOFF_NAMES, reuse=reuse) as session:
        points = [session.run(live_script(drives, number)) for number, drives in enumerate(batches)]
        session.close()
    return session, points


@pytest.mark.spice
def test_live_session_runs_batches_in_one_process(tmp_path):
    session, points = live_run(tmp_path, [[1.0], [-2.0, 0.5]])
    assert [[point["drive"] for point in batch] for batch in points] == [[1.0], [-2.0, 0.5]]
    for point in session.points:
        assert point["i_1"] == pytest.approx(point["drive"] / 2200.0, rel=0.01)
    assert (tmp_path / "session.cmd").read_text() == "source points_0.sp\nsource points_1.sp\nquit\n"
    log = (tmp_path / "session.log").read_text()
    assert log.count("Circuit: * resistor network") == 1
    assert log.endswith("zc: end = 3\n")
    assert not session.reused and session.cpu_seconds > 0


@pytest.mark.spice
def test_live_session_matches_one_session_a_batch(tmp_path):
    _, kept = live_run(tmp_path / "kept", [[1.0], [-2.0], [0.5]])
    apart = [live_run(tmp_path / f"apart_{number}", [[drive]])[1][0] for number, drive in enumerate((1.0, -2.0, 0.5))]
    assert kept == apart


@pytest.mark.spice
def test_finished_live_session_is_replayed(tmp_path, monkeypatch):
    _, first = live_run(tmp_path, [[1.0], [-2.0]])
    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse_to_start)
    session, again = live_run(tmp_path, [[1.0], [-2.0]])
    assert session.reused and again == first


@pytest.mark.spice
@pytest.mark.parametrize("batches", [[[1.0], [-3.0]], [[1.0]], [[1.0], [-2.0], [0.5]]])
def test_changed_or_other_batches_run_again_in_one_process(tmp_path, batches):
    live_run(tmp_path, [[1.0], [-2.0]])
    session, points = live_run(tmp_path, batches)
    assert not session.reused
    assert [[point["drive"] for point in batch] for batch in points] == batches
    log = (tmp_path / "session.log").read_text()
    assert log.count("Circuit: * resistor network") == 1
    assert log.endswith(f"zc: end = {sum(len(batch) for batch in batches)}\n")
    assert ngspice.split_batches(ngspice.finished_body(log).text, KIRCHHOFF_NAMES) == points


@pytest.mark.spice
@pytest.mark.parametrize("cut", ["zc: i_3 = -0.0003", "zc: end = "])
def test_live_log_cut_inside_its_last_number_runs_again(tmp_path, monkeypatch, cut):
    live_run(tmp_path, [[1.0], [-2.0]])
    log = tmp_path / "session.log"
    text = log.read_text()
    log.write_text(text[:text.rindex(cut) + len(cut)])
    monkeypatch.setattr(ngspice.subprocess, "Popen", refuse_to_start)
    with pytest.raises(Started):
        live_run(tmp_path, [[1.0], [-2.0]])


@pytest.mark.spice
def test_live_batch_line_out_of_order_fails(tmp_path):
    with ngspice.LiveSession(tmp_path, LIVE, KIRCHHOFF_NAMES) as session:
        with pytest.raises(SessionError, match="batch 1 ended where batch 0 ran"):
            session.run(live_script([1.0], 1))
    assert not (tmp_path / "session.done").exists()


@pytest.mark.spice
def test_live_error_line_fails_and_ends_the_process(tmp_path):
    script = live_script([1.0], 0).replace("alter vsupply", "alter vnowhere")
    session = ngspice.LiveSession(tmp_path, LIVE, KIRCHHOFF_NAMES)
    with pytest.raises(SessionError, match="ngspice reported"):
        session.run(script)
    assert session.process is None and not (tmp_path / "session.done").exists()


@pytest.mark.spice
def test_live_hung_batch_is_ended_and_fails(tmp_path):
    script = "*ng_script\n.control\ntran 1e-15 1e-3\n.endc\n"
    session = ngspice.LiveSession(tmp_path, LIVE.replace("vsupply top 0 1", "vsupply top 0 sin(0 1 1g)"), (),
                                  watchdog=0.5)
    with pytest.raises(SessionError, match="hung and was ended after 0.5 s"):
        session.run(script)
    assert session.process is None


@pytest.mark.spice
def test_live_deck_that_fails_to_load_names_its_cause(tmp_path):
    session = ngspice.LiveSession(tmp_path, LIVE.replace("r3 c 0 3k", ".include missing_file.spice"),
                                  KIRCHHOFF_NAMES)
    with pytest.raises(SessionError, match="missing_file.spice"):
        session.run(live_script([1.0], 0))


def test_closing_a_session_that_ran_nothing_fails(tmp_path):
    with pytest.raises(SessionError, match="ran no script"):
        ngspice.LiveSession(tmp_path, LIVE, KIRCHHOFF_NAMES).close()
