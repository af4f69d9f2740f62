import os
from pathlib import Path

import pytest

from lipwend import ngspice
from lipwend.corners import Corner, header, load_corners
from lipwend.ngspice import Job, NgspiceError, parse, run, run_many

CASES = Path(__file__).parent / "cases" / "ngspice"
LIMITS = Path(__file__).parents[1] / "signoff" / "pa35.limits.toml"


def deck(name):
    return (CASES / f"{name}.sp").read_text()


def fake_ngspice(tmp_path, monkeypatch, body):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


# RUNNER

def test_values_match_hand_calculation(tmp_path):
    values = run(deck("divider"), tmp_path / "run", expect=("v_mid", "i_supply", "v_mid_half"))
    assert values["v_mid"] == pytest.approx(0.75, rel=1e-9)
    assert values["i_supply"] == pytest.approx(1 / 4000, rel=1e-9)
    assert values["v_mid_half"] == pytest.approx(0.375, rel=1e-5)


def test_run_folder_is_emptied_and_single_threaded(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.raw").write_text("old")

    run(deck("divider"), folder)

    assert not (folder / "stale.raw").exists()
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "deck.sp").read_text() == deck("divider")
    assert "v_mid" in (folder / "ngspice.log").read_text()


def test_error_line_raises(tmp_path):
    with pytest.raises(NgspiceError, match="argument out of range"):
        run(deck("error_line"), tmp_path / "run")


def test_failed_measurement_raises(tmp_path):
    with pytest.raises(NgspiceError, match="v_cross"):
        run(deck("meas_failed"), tmp_path / "run")


def test_garbled_value_raises(tmp_path):
    with pytest.raises(NgspiceError, match="v_top is not a number"):
        run(deck("garbled"), tmp_path / "run")


def test_missing_expected_name_raises(tmp_path):
    with pytest.raises(NgspiceError, match="expected values missing: v_out"):
        run(deck("divider"), tmp_path / "run", expect=("v_mid", "v_out"))


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'v_mid = 0.75'\nexit 3")
    with pytest.raises(NgspiceError, match="exited with code 3"):
        run(deck("divider"), tmp_path / "run")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NgspiceError, match="ngspice not found"):
        run(deck("divider"), tmp_path / "run")


def test_unknown_kit_raises(tmp_path):
    with pytest.raises(NgspiceError, match="nokit"):
        run(deck("divider"), tmp_path / "run", kit="nokit")


def test_hung_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 5")
    monkeypatch.setattr(ngspice, "TIMEOUT_S", 0.2)
    with pytest.raises(NgspiceError, match="still running"):
        run(deck("divider"), tmp_path / "run")


@pytest.mark.parametrize("line", ["x = ", "x = nan", "x = 1.0e-03,2.0e-04", "x = inf"])
def test_parse_refuses_garbled_values(line):
    with pytest.raises(NgspiceError, match="x is not"):
        parse(f"Note: run\n{line}\n")


def test_parse_refuses_conflicting_repeats():
    assert parse("x = 1\nx = 1.0\n") == {"x": 1.0}
    with pytest.raises(NgspiceError, match="twice"):
        parse("x = 1\nx = 2\n")


def test_parse_reads_measurement_lines():
    line = "q_gate              =  -4.69473e-15 from=  5.00000e-10 to=  2.50000e-09"
    assert parse(line) == {"q_gate": -4.69473e-15}


# BATCH

def test_run_many_keeps_the_given_order(tmp_path):
    low = Job("low", deck("job").replace("VALUE", "0.25"), ("v_top",))
    high = Job("high", deck("job").replace("VALUE", "0.5"), ("v_top",))

    forward = run_many([low, high], tmp_path, workers=2)
    backward = run_many([high, low], tmp_path, workers=2)

    assert [values["v_top"] for values in forward] == [0.25, 0.5]
    assert [values["v_top"] for values in backward] == [0.5, 0.25]
    assert (tmp_path / "low" / "deck.sp").is_file()


def test_run_many_raises_on_a_failed_job(tmp_path):
    jobs = [Job("good", deck("divider")), Job("bad", deck("error_line"))]
    with pytest.raises(NgspiceError, match="bad"):
        run_many(jobs, tmp_path, workers=2)


@pytest.mark.parametrize("names", [["same", "same"], ["up/down"], [".."], [""]])
def test_run_many_refuses_bad_job_names(tmp_path, names):
    with pytest.raises(ValueError):
        run_many([Job(name, deck("divider")) for name in names], tmp_path)


# CORNERS

def test_limits_corners_and_header():
    corners = load_corners(LIMITS)
    assert [corner.name for corner in corners] == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
    assert (corners[0].res, corners[0].cap) == ("typ", "typ")

    assert header(corners[1]) == (
        ".lib cornerMOShv.lib mos_ss\n"
        ".lib cornerMOSlv.lib mos_ss\n"
        ".lib cornerCAP.lib cap_wcs\n"
        ".lib cornerRES.lib res_wcs\n"
        ".temp 125\n"
        ".param vdd=0.665 rsh_tm1=0.021 rsh_tm2=0.0145\n"
    )
    assert header(corners[2], ("hv",)) == ".lib cornerMOShv.lib mos_ff\n.temp -40\n.param vdd=0.735 rsh_tm1=0.015 rsh_tm2=0.0075\n"


def test_header_loads_in_ngspice(tmp_path):
    corner = load_corners(LIMITS)[1]
    body = "V1 top 0 {vdd}\nR1 top 0 1k\n.control\nset numdgt=12\nop\nlet v_top = v(top)\nprint v_top\n.endc\n.end\n"
    values = run("* header check\n" + header(corner) + body, tmp_path / "run", expect=("v_top",))
    assert values["v_top"] == pytest.approx(0.665)


def test_header_refuses_unknown_device_group():
    corner = Corner("tt", "tt", 0.7, 27, params={"rsh_tm1": 0.018, "rsh_tm2": 0.011})
    with pytest.raises(ValueError, match="unknown device group 'hbt'"):
        header(corner, ("hv", "hbt"))


@pytest.mark.parametrize(
    "case, field",
    [
        ("corner_no_vdd", "vdd missing"),
        ("corner_no_rsh_tm2", "params.rsh_tm2 missing"),
        ("corner_bad_process", "process must be one of"),
        ("corner_text_temp", "temp must be a number"),
        ("corner_none", "corner tables missing"),
        ("corner_garbled", "not valid TOML"),
        ("corner_nowhere", "no such limits file"),
    ],
)
def test_bad_limits_refused(case, field):
    with pytest.raises(ValueError, match=field):
        load_corners(CASES / f"{case}.toml")
