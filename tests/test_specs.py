import json
import tomllib
from pathlib import Path

import pytest

from lipwend import corners, outputbench, spec, specs, stagesize

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specs"
BENCH_CASES = ROOT / "tests" / "cases" / "benchdecks"
LOCKED = ROOT / "signoff" / "pa35.limits.toml"
SIZING = ROOT / "design" / "pa35" / "sizing.toml"


# SIGNOFF CONFIGURATION AND REPORT

def test_configuration_names_the_case_folders(tmp_path):
    folder = ROOT / "build" / "specs" / "band35_p6"
    text = specs.config_text("band35_p6", folder, folder / "band35_p6.limits.toml", "band35_p6_switch",
                             "band35_p6_output")
    config = tomllib.loads(text)
    assert config["include"] == "build/specs/band35_p6/band35_p6.limits.toml"
    assert config["library"]["layout"] == "build/specs/band35_p6/gds/{cell}.gds"
    assert [cell["name"] for cell in config["cell"]] == ["band35_p6_switch", "band35_p6_output"]
    assert config["cell"][1]["extracted"] == "build/specs/band35_p6/own/band35_p6_output.spice"


def report(tmp_path, drc=None, lvs=None, checks=("drc", "lvs")):
    items = {"drc": drc or [{"name": "a_switch", "status": "pass"}, {"name": "a_output", "status": "pass"}],
             "lvs": lvs or [{"name": "a_switch", "status": "pass"}, {"name": "a_switch/port_order", "status": "pass"},
                            {"name": "a_output", "status": "pass"}]}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": {check: {"status": "pass", "items": items[check]}
                                                                 for check in checks}}))
    return path


def test_report_passes_when_every_item_passes(tmp_path):
    assert specs.read_report(report(tmp_path), ("a_switch", "a_output")) == {"drc": "pass", "lvs": "pass"}


@pytest.mark.parametrize("order", [0, 1])
def test_report_fails_on_one_failing_cell_in_either_order(tmp_path, order):
    items = [{"name": "a_switch", "status": "pass"}, {"name": "a_output", "status": "fail", "text": "M1.b 2"}]
    items = items if order == 0 else items[::-1]
    verdicts = specs.read_report(report(tmp_path, drc=items), ("a_switch", "a_output"))
    assert verdicts == {"drc": "fail: a_output: M1.b 2", "lvs": "pass"}


def test_report_fails_on_a_sub_item(tmp_path):
    lvs = [{"name": "a_switch", "status": "pass"}, {"name": "a_switch/port_order", "status": "fail", "text": "G D"},
           {"name": "a_output", "status": "pass"}]
    assert specs.read_report(report(tmp_path, lvs=lvs), ("a_switch", "a_output"))["lvs"].startswith("fail")


# signoff lists a failing drc cell only by its rules (cell/M2.b in the run of band35_p2 at commit e47488a)
def test_report_fails_on_rule_items_alone(tmp_path):
    drc = [{"name": "a_output/M2.b", "status": "fail", "text": "1 of M2.b"},
           {"name": "a_switch/M2.b", "status": "fail", "text": "1 of M2.b"}]
    verdicts = specs.read_report(report(tmp_path, drc=drc), ("a_switch", "a_output"))
    assert verdicts["drc"] == "fail: a_switch/M2.b: 1 of M2.b" and verdicts["lvs"] == "pass"


def test_report_of_other_cells_is_no_pass(tmp_path):
    with pytest.raises(specs.RunError, match="no drc item for b_output"):
        specs.read_report(report(tmp_path), ("a_switch", "b_output"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(specs.RunError, match="cannot read"):
        specs.read_report(tmp_path / "report.json", ("a_switch",))


def test_report_without_drc_fails(tmp_path):
    with pytest.raises(specs.RunError, match="no drc check"):
        specs.read_report(report(tmp_path, checks=("lvs",)), ("a_switch", "a_output"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"checks": ')
    with pytest.raises(specs.RunError, match="not valid JSON"):
        specs.read_report(path, ("a_switch",))


# EXPECTED OUTCOMES

MET = {"name": "met_case", "f0_hz": 3.5e9, "pout_dbm": 6.0, "vdd_v": 0.7, "refused": None, "failed": None,
       "sized": True, "match_form": "down", "r_e_ohm": 33.9, "switch_w_um": 680.0,
       "coils": {"feed": [3.08, 387.8], "series": [4.15, 269.5], "match": [None, None]}, "area_um2": 380068.0,
       "drc": "pass", "lvs": "pass", "pout_tt_dbm": 8.9, "eff_tt_pct": 55.8, "pout_ss_hot_dbm": 7.0,
       "eff_ss_hot_pct": 48.8, "vds_ff_cold_v": 2.1, "margin_met": True, "times": {}}
MISS = MET | {"name": "miss_case", "match_form": "up", "coils": {"feed": [3.0, 300.0], "series": [2.0, 200.0],
                                                                  "match": [1.5, 150.0]},
              "pout_ss_hot_dbm": 6.99, "margin_met": False, "lvs": "fail: miss_case_output: 3 devices differ"}
REFUSED = {"name": "refused_case", "f0_hz": 3.5e9, "pout_dbm": 5.0, "vdd_v": 0.85, "sized": False,
           "refused": "peak drain voltage 3.285 V at supply 0.892 V exceeds the rating 3.000 V less its 0.15 V margin",
           "failed": None, "margin_met": None, "times": {}}
FAILED = MET | {"name": "failed_case", "failed": {"step": "extract", "text": "exit 2: coil check failed"},
                "margin_met": None, "drc": None, "lvs": None}


def test_margin_just_past_the_limit():
    assert specs.margin_met(7.0, 6.0)
    assert not specs.margin_met(6.99, 6.0)
    with pytest.raises(specs.RunError):
        specs.margin_met(float("nan"), 6.0)


def test_records_against_expected():
    assert specs.misses(MET, True) == []
    assert specs.ran_to_end(MET, True)
    assert specs.misses(REFUSED, "rating") == []
    assert specs.ran_to_end(REFUSED, "rating")

    assert [miss.split(":")[1].strip() for miss in specs.misses(MISS, True)] == [
        "lvs fail", "Pout 6.99 dBm at ss_hot is under 6 + 1 dB"]
    assert specs.ran_to_end(MISS, True)


@pytest.mark.parametrize("record, expected, words, ended", [
    (REFUSED, True, "refused, expected sized", False),
    (REFUSED, "Ron x Cd", "refused without the word 'Ron x Cd'", False),
    (MET, "rating", "sized, expected a refusal for 'rating'", True),
    (FAILED, True, "extract failed: exit 2: coil check failed", False),
])
def test_outcome_not_expected_is_a_miss(record, expected, words, ended):
    assert any(words in miss for miss in specs.misses(record, expected))
    assert specs.ran_to_end(record, expected) == ended


def test_committed_expectations_cover_the_cases():
    names = [path.stem for path in specs.cases_in(CASES)]
    expected = specs.read_expected(CASES / specs.EXPECTED, names)
    assert len(names) >= 8
    assert sum(value is not True for value in expected.values()) >= 2
    for path in specs.cases_in(CASES):
        assert spec.load(path).name == path.stem


@pytest.mark.parametrize("text, message", [
    ("[a]\nsized = true\n", "no expected outcome for b"),
    ("[a]\nsized = true\n[b]\nsized = true\n[c]\nsized = true\n", "c has no specification"),
    ("[a]\nsized = false\n[b]\nsized = true\n", "a: must hold exactly one"),
    ('[a]\nsized = true\nrefused = "rating"\n[b]\nsized = true\n', "a: must hold exactly one"),
    ('[a]\nrefused = ""\n[b]\nsized = true\n', "a: must hold exactly one"),
    ("[a\n", "not valid TOML"),
])
def test_garbled_expectations_fail(tmp_path, text, message):
    path = tmp_path / "expected.toml"
    path.write_text(text)
    with pytest.raises(specs.RunError, match=message):
        specs.read_expected(path, ["a", "b"])


def test_runner_without_expectations_fails(tmp_path, capsys):
    (tmp_path / "a.toml").write_text((CASES / "band35_p6.toml").read_text())
    assert specs.main(["--cases", str(tmp_path), "--root", str(tmp_path / "runs"), "--doc",
                       str(tmp_path / "specs.rst")]) == 2
    assert "expected.toml: cannot read" in capsys.readouterr().err
    assert not (tmp_path / "specs.rst").exists()


# DOCUMENT

def test_document_rows_refusals_and_misses():
    from docutils.core import publish_string
    expected = {"met_case": True, "miss_case": True, "refused_case": "rating"}
    text = specs.document([MET, MISS, REFUSED], expected, "abc1234+changes", "python3 -m lipwend.specs")
    assert text.splitlines()[0] == ".. generated by lipwend.specs (make specs), do not edit"
    assert "commit abc1234+changes" in text
    rows = {line.split()[0]: line.split() for line in text.splitlines()
            if line.split() and line.split()[0] in expected}
    assert rows["met_case"][-3:] == ["pass", "pass", "met"]
    assert rows["miss_case"][-3:] == ["pass", "fail", "miss"]
    assert rows["miss_case"][4] == "up" and "1.50/150" in rows["miss_case"]
    assert rows["refused_case"][-1] == "refused"
    assert "- refused_case: peak drain voltage 3.285 V" in text
    assert "- miss_case: Pout 6.99 dBm at ss_hot is under 6 + 1 dB" in text
    assert "met_case:" not in text.split("Misses")[1]
    publish_string(text, writer_name="null", settings_overrides={"halt_level": 2, "report_level": 5})


# STAGE AREA

def test_stage_area_from_the_drawn_box(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("a_output")
    cell.shapes(layout.layer(126, 0)).insert(db.DBox(-10, 0, 290, 200.5))
    layout.write(str(tmp_path / "a_output.gds"))
    assert specs.stage_area_um2(tmp_path / "a_output.gds", "a_output") == pytest.approx(300 * 200.5)
    with pytest.raises(specs.RunError, match="holds no cell b_output"):
        specs.stage_area_um2(tmp_path / "a_output.gds", "b_output")
    with pytest.raises(specs.RunError, match="cannot read"):
        specs.stage_area_um2(tmp_path / "none.gds", "a_output")


# OUTPUT BENCH: CELL NAME AND CORNERS

def corner(name):
    return next(item for item in corners.load_corners(LOCKED) if item.name == name)


def test_bench_instantiates_the_sizing_output_cell():
    sizing = stagesize.read_sizing(SIZING)
    assert outputbench.output_cell_name(sizing) == "pa35_output"
    sizing = sizing | {"output": {key: value for key, value in sizing["output"].items() if key != "name"}}
    assert outputbench.output_cell_name(sizing) == "pa35_output"
    named = sizing | {"switch": sizing["switch"] | {"name": "band35_p6_switch"}}
    assert outputbench.output_cell_name(named) == "band35_p6_output"
    own = named | {"output": sizing["output"] | {"name": "other_output"}}
    assert outputbench.output_cell_name(own) == "other_output"
    deck = outputbench.deck(corner("tt"), BENCH_CASES / "stub_output.spice", 3.5e9, "", cell="band35_p6_output")
    assert "XDUT g vdd_cold out 0 band35_p6_output" in deck.splitlines()
    assert "pa35_output" not in "\n".join(line for line in deck.splitlines() if line.startswith("XDUT"))
    plain = outputbench.deck(corner("tt"), BENCH_CASES / "stub_output.spice", 3.5e9, "")
    assert "XDUT g vdd_cold out 0 pa35_output" in plain.splitlines()


def test_bench_refuses_a_switch_name_without_its_suffix():
    sizing = stagesize.read_sizing(SIZING)
    sizing = sizing | {"output": {key: value for key, value in sizing["output"].items() if key != "name"}}
    with pytest.raises(outputbench.OutputBenchError, match="no _switch"):
        outputbench.output_cell_name(sizing | {"switch": sizing["switch"] | {"name": "pa35"}})


def test_bench_runs_only_the_corners_asked(tmp_path):
    chosen = [corner("tt"), corner("ss_hot"), corner("ff_cold")]
    results = outputbench.run(stagesize.read_sizing(SIZING), BENCH_CASES / "stub_output.spice",
                              BENCH_CASES / "no_pairs.coupling", chosen, tmp_path, workers=2, only=("ss_hot",))
    assert [(result.corner, result.coupled) for result in results] == [("ss_hot", False), ("ss_hot", True)]


@pytest.mark.parametrize("only", [("tt", "sf_hot"), ()])
def test_bench_refuses_corners_it_does_not_have(tmp_path, only):
    with pytest.raises(outputbench.OutputBenchError, match="asked, the limits file has tt"):
        outputbench.run(stagesize.read_sizing(SIZING), BENCH_CASES / "stub_output.spice",
                        BENCH_CASES / "no_pairs.coupling", [corner("tt")], tmp_path / "runs", only=only)
    assert not (tmp_path / "runs").exists()
