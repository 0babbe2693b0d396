# ------------------------------------------------------------------------------
# test_crossed_corners.py    parsing and judging of the crossed-corner runs
# ------------------------------------------------------------------------------
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import crossed_corners as crossed  # noqa: E402
import kit_header  # noqa: E402
from crossed_corners import RunError  # noqa: E402

STRONGARM = {"decision_1": [1.0], "decision_2": [0.0], "decision_3": [1.0], "decision_4": [0.0],
             "decision_5": [1.0], "delay_ps": [821.581], "noise_uv": [197.088]}


def detector(ref0, ref6, ref15):
    return {"ref0_mv": [ref0], "ref6_mv": [ref6], "ref15_mv": [ref15]}


def cal_ref(zq, lq):
    return {"zq_code": [zq], "lq_code": [lq]}


# ------------------------------------------------------------------------------
# Bench logs
# ------------------------------------------------------------------------------

def test_block_log_figures():
    figures = crossed.parse_figures((CASES / "crossed_strongarm.log").read_text())
    assert figures == STRONGARM
    assert crossed.missing_figures("strongarm", figures) == []
    assert crossed.fatal_message((CASES / "crossed_strongarm.log").read_text()) is None


def test_repeated_figures_keep_order():
    figures = crossed.parse_figures("time_us = 0.155\nbgood_us = 0.05\ntime_us = -1.84\n")
    assert figures == {"time_us": [0.155, -1.84], "bgood_us": [0.05]}
    assert crossed.missing_figures("startup", figures) == ["bgood_us printed 1 times, expected 2"]


@pytest.mark.parametrize("line", ["delay_ps = fast", "delay_ps = nan", "delay_ps = inf", "delay_ps = 1.2.3"])
def test_garbled_figure_fails(line):
    with pytest.raises(RunError, match="delay_ps"):
        crossed.parse_figures(f"decision_1 = 1\n{line}\n")


def test_missing_and_fatal():
    figures = crossed.parse_figures("step_ps = 16\n" * 6)
    assert "step_ps printed 6 times, expected 7" in crossed.missing_figures("chain", figures)
    assert crossed.fatal_message("Error: foo\nSimulation interrupted due to error!\n") is not None
    assert crossed.fatal_message("doAnalyses: TRAN:  Timestep too small; time = 1e-9") is not None


# ------------------------------------------------------------------------------
# Working conditions
# ------------------------------------------------------------------------------

def test_strongarm_decisions():
    assert crossed.judge_block("strongarm", STRONGARM)[1] == "met"
    flipped = dict(STRONGARM, decision_3=[0.0])
    condition, result, note = crossed.judge_block("strongarm", flipped)
    assert (result, note) == ("missed", "wrong decision in decision_3")
    inverted = dict(STRONGARM, decision_2=[1.0], decision_4=[1.0])
    assert crossed.judge_block("strongarm", inverted)[1] == "missed"
    with pytest.raises(RunError, match="decision_5"):
        crossed.judge_block("strongarm", {key: value for key, value in STRONGARM.items() if key != "decision_5"})


def test_detector_sign_and_order():
    assert crossed.judge_block("detector", detector(29.9, 62.8, 92.1))[1] == "met"
    assert crossed.judge_block("detector", detector(-29.9, -62.8, -92.1))[1] == "missed"
    assert crossed.judge_block("detector", detector(92.1, 62.8, 29.9))[1] == "missed"
    assert crossed.judge_block("detector", detector(29.9, 92.1, 62.8))[1] == "missed"
    assert crossed.judge_block("detector", detector(62.8, 29.9, 92.1))[1] == "missed"


def test_cal_ref_end_codes():
    assert crossed.judge_block("cal_ref", cal_ref(1, 30))[1] == "met"
    assert crossed.judge_block("cal_ref", cal_ref(0, 16))[1:] == ("missed", "zq_code at end code 0")
    assert crossed.judge_block("cal_ref", cal_ref(16, 31))[1:] == ("missed", "lq_code at end code 31")
    with pytest.raises(RunError, match="5-bit"):
        crossed.judge_block("cal_ref", cal_ref(15.5, 16))
    with pytest.raises(RunError, match="5-bit"):
        crossed.judge_block("cal_ref", cal_ref(16, 32))


# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

SIGNOFF_LOG = ("chain slow_cold_fast_rc: the command of bench chain exited with 1: chain_bench: the search of "
               "tap 0 ended at code 15; see build/x/command.log\n"
               "row delay_step, not measured: 1 of 1 runs gave no value\n")


def test_command_exit_status():
    assert crossed.command_exit(SIGNOFF_LOG, "chain") == 1
    assert crossed.command_exit(SIGNOFF_LOG, "loop") == 0
    assert crossed.command_exit(SIGNOFF_LOG.replace("with 1", "with 3"), "chain") == 3
    with pytest.raises(RunError, match="exit statuses"):
        crossed.command_exit(SIGNOFF_LOG + SIGNOFF_LOG.replace("with 1", "with 2"), "chain")


def test_command_end_code_is_a_miss():
    text = (CASES / "crossed_chain_end_code.log").read_text()
    assert crossed.command_miss("chain", text, 1) == "the search of tap 0 ended at code 15"
    assert crossed.command_miss("chain", text, 0) == ""
    figures = crossed.parse_figures(text)
    assert (figures["cal_zq"], figures["cal_lq"], figures["code_tap7"]) == ([1.0], [12.0], [7.0])
    with pytest.raises(RunError, match="code_tap0"):
        crossed.command_miss("chain", text.replace("code_tap0 = 15", "code_tap0 = 14"), 1)


def test_command_fault_is_a_miss():
    text = (CASES / "crossed_chain_fault.log").read_text()
    reason = crossed.command_miss("chain", text, 1)
    assert reason == "the controller raised fault after the calibration searches (zq 1, lq 0)"
    statuses = crossed.missed_rows({"delay_step": "not measured", "isolation": "met on the schematic"}, reason)
    assert statuses == {"delay_step": "missed: " + reason, "isolation": "met on the schematic"}
    assert crossed.verdict(statuses["delay_step"]) == "missed"
    assert crossed.missed_rows({"delay_step": "not measured"}, "") == {"delay_step": "not measured"}


def test_command_crash_is_not_a_miss():
    text = (CASES / "crossed_chain_fault.log").read_text()
    with pytest.raises(RunError, match="cal_lqr"):
        crossed.command_miss("chain", text.replace("cal_lqr = 0\n", ""), 1)
    crashed = text.replace("the controller raised fault after the calibration searches (zq 1, lq 0)",
                           "chain: ngspice exit status 1, see chain.log")
    with pytest.raises(RunError, match="ngspice exit status"):
        crossed.command_miss("chain", crashed, 1)
    with pytest.raises(RunError, match="before printing"):
        crossed.command_miss("chain", "chain_bench: SIGNOFF_HEADER is not set\n", 1)
    with pytest.raises(RunError, match="loop"):
        crossed.command_miss("loop", text, 1)


def test_summary_keeps_runs_not_redone(tmp_path):
    def result(bench, corner, records):
        return {"bench": bench, "corner": corner, "kind": "crossed", "seconds": 60.0, "error": "",
                "records": records}

    def record(figure, values, status, note=""):
        return {"figure": figure, "values": values, "limit": "", "status": status, "note": note}

    crossed.write_summary(tmp_path, [result("chain", "tt", [record("step_ps", "", "failed")]),
                                     result("loop", "tt", [record("margin_db", "5.56", "met")])])
    reason = "the search of tap 0 ended at code 15"
    crossed.write_summary(tmp_path, [result("chain", "tt", [record("step_ps", "", "missed", "missed: " + reason),
                                                            record("cal_zq", "1", "printed")])])
    lines = (tmp_path / "summary.md").read_text().splitlines()[2:]
    assert [line.split(" | ")[:3] for line in lines] == [["| chain", "tt", "step_ps"], ["| chain", "tt", "cal_zq"],
                                                         ["| loop", "tt", "margin_db"]]
    assert reason in lines[0] and "| missed |" in lines[0]
    (tmp_path / "summary.csv").write_text("bench,corner,status\nchain,tt,met\n")
    with pytest.raises(RunError, match="columns"):
        crossed.write_summary(tmp_path, [])


# ------------------------------------------------------------------------------
# signoff tables
# ------------------------------------------------------------------------------

def test_status_table():
    names = {"delay_step": "delay_step", "delay_ripple": "delay_ripple", "isolation": "isolation"}
    statuses = crossed.read_status_table(CASES / "crossed_table.md", names)
    assert [crossed.verdict(statuses[name]) for name in names] == ["missed", "met", "failed"]


def test_status_table_bad_input(tmp_path):
    names = {"delay_step": "delay_step"}
    with pytest.raises(RunError, match="missing"):
        crossed.read_status_table(tmp_path / "table.md", names)
    with pytest.raises(RunError, match="unknown row"):
        crossed.read_status_table(CASES / "crossed_table.md", names)
    cut = tmp_path / "cut.md"
    cut.write_text("| Row | Limit | Status |\n|---|---|---|\n| delay_step | at least 15 |\n")
    with pytest.raises(RunError, match="cells"):
        crossed.read_status_table(cut, names)
    plain = tmp_path / "plain.md"
    plain.write_text("delay_step missed\n")
    with pytest.raises(RunError, match="no table"):
        crossed.read_status_table(plain, names)


def test_spread_in_both_orders():
    assert crossed.spread([10.96, 19.31, 15.3]) == "10.96 to 19.31"
    assert crossed.spread([19.31, 15.3, 10.96]) == "10.96 to 19.31"
    assert crossed.spread([5.1]) == "5.1"


# ------------------------------------------------------------------------------
# Scratch configuration
# ------------------------------------------------------------------------------

def test_scratch_configuration():
    table = tomllib.loads(crossed.scratch_config(["chain", "loop", "startup", "power"]))
    assert table["kind"] == "models" and table["kit"] == "sky130"
    assert [corner["name"] for corner in table["corner"]] == [entry["name"] for entry in crossed.CROSSINGS]
    slow = table["corner"][0]
    assert (slow["process"], slow["vdd"], slow["temp"], slow["res"], slow["cap"]) == ("ss", 1.7, -20, "low", "low")
    assert sorted(bench["name"] for bench in table["bench"]) == ["chain", "loop", "power", "startup"]
    rows = {row["name"]: row for row in table["spec"]}
    assert set(rows) == {"delay_step", "delay_ripple", "isolation", "power", "startup", "stability"}
    assert (rows["delay_step"]["min"], rows["delay_step"]["max"]) == (15, 19)
    assert rows["power"]["corners"] == ["res_high_cap_low", "res_low_cap_high"]
    assert "corners" not in rows["stability"]
    with pytest.raises(RunError, match="nokit_bench"):
        crossed.scratch_config(["chain", "nokit_bench"])


def test_rows_limited_to_other_conditions_are_dropped():
    limits = {"corner": [{"name": "tt", "vdd": 1.8, "temp": 27}, {"name": "hot", "vdd": 1.9, "temp": 85}],
              "spec": [{"name": "power", "figure": "power.total_mw", "max": 60, "corners": ["hot"],
                        "reason": "stated hot"},
                       {"name": "cool", "figure": "power.total_mw", "max": 50, "corners": ["tt"],
                        "reason": "stated at tt"}]}
    rows = crossed.crossed_rows(limits, ["power"])
    assert [row["name"] for row in rows] == ["cool"]
    assert rows[0]["corners"] == ["res_high_cap_low", "res_low_cap_high"]


# ------------------------------------------------------------------------------
# Block decks and headers
# ------------------------------------------------------------------------------

def test_block_deck_rewrite():
    deck = "title\n.include build/dev/header_tt.spice\n.include cells/strongarm.spice\n.end\n"
    lines = crossed.block_deck(deck, "/run/headers/res_high_cap_low.spice").splitlines()
    assert lines[1] == ".include /run/headers/res_high_cap_low.spice"
    assert lines[2] == f".include {crossed.ROOT / 'cells' / 'strongarm.spice'}"
    with pytest.raises(RunError, match="0 lines"):
        crossed.block_deck("title\n.include cells/strongarm.spice\n", "/h.spice")
    with pytest.raises(RunError, match="2 lines"):
        crossed.block_deck(deck + ".include build/dev/header_tt.spice\n", "/h.spice")


# kit_header_slow_cold.spice was printed by kit_header.py before it took explicit
# corners, with the kit root replaced by PDK
def test_kit_header_locked_output_unchanged(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    expected = (CASES / "kit_header_slow_cold.spice").read_text().replace("PDK", str(tmp_path))
    assert kit_header.header("slow_cold", tmp_path) == expected
    entry = kit_header.explicit("slow_cold", "ss", "1.7", "-20", "high", "high")
    assert kit_header.build(entry, tmp_path) == expected


def test_kit_header_explicit_corner(tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    text = kit_header.build(kit_header.explicit("res_high_cap_low", "tt", "1.8", "27", "high", "low"), tmp_path)
    assert "rescap/res_high__cap_low.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_low.spice" in text
    assert text.endswith(".temp 27\n.param vdd=1.8\n")
    for arguments in (("x", "nokit", "1.8", "27", "high", "low"), ("x", "tt", "1.8", "hot", "high", "low"),
                      ("x", "tt", "1.8", "27", "high", "typical")):
        with pytest.raises(SystemExit):
            kit_header.explicit(*arguments)


def test_crossed_header_file(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = crossed.write_header(tmp_path / "headers", "res_low_cap_high").read_text()
    assert text.startswith("* res_low_cap_high: tt, 1.8 V, 27 C\n")
    assert "rescap/res_low__cap_high__lin.spice" in text
    assert crossed.write_header(tmp_path / "headers", "slow_cold").read_text() == \
        (CASES / "kit_header_slow_cold.spice").read_text().replace("PDK", str(tmp_path))
    with pytest.raises(RunError, match="no corner named"):
        crossed.write_header(tmp_path / "headers", "nokit_corner")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RunError, match="PDK_ROOT"):
        crossed.write_header(tmp_path / "headers", "tt")


def test_typical_crossing_keeps_nominal_passives(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = crossed.write_header(tmp_path / "headers", "typical_hot_low_supply").read_text()
    assert text.startswith("* typical_hot_low_supply: tt, 1.7 V, 85 C\n")
    assert "rescap/res_typical__cap_typical.spice" in text
    assert text.endswith(".temp 85\n.param vdd=1.7\n")
    table = tomllib.loads(crossed.scratch_config(["trim", "model"]))
    typical = table["corner"][-1]
    assert typical["name"] == "typical_hot_low_supply" and "res" not in typical and "cap" not in typical
