# ------------------------------------------------------------------------------
# test_crossings.py: corner headers and result parsing of the crossing runs
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402
from crossings import ResultError  # noqa: E402

FIXTURES = pathlib.Path(__file__).resolve().parent / "fixtures"


def includes(text):
    return [line.split()[1].rsplit("/", 2)[-2:] for line in text.splitlines()
            if line.startswith(".include")]


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------

# The fixtures are the headers that signoff sim wrote at tt and ss_hot.
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_header_matches_signoff(corner):
    fixture = FIXTURES / f"signoff_header_{corner}.spice"
    expected = fixture.read_text().replace("/opt/pdk", str(crossings.PDK_ROOT))
    assert crossings.header(crossings.CONDITIONS[corner]) == expected


def test_signoff_corners_come_from_the_limits(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.62\ntemp = 125\n'
                      'res = "high"\ncap = "high"\nparams = {fref = 1e8, coil_q = 9}\n')
    conditions, params = crossings.signoff_corners(limits)
    assert conditions["slow"] == crossings.Condition("slow", "ss", 1.62, 125, "high", "high")
    assert params["slow"] == {"fref": 1e8, "coil_q": 9}


def test_slow_cold_header():
    text = crossings.header(crossings.CONDITIONS["ss_cold"])
    assert text.splitlines()[0] == "* run at ss, 1.71 V, -40 C"
    files = includes(text)
    assert ["continuous", "parameters_fet_ss.spice"] in files
    assert ["continuous", "parameters_res_nom.spice"] in files
    assert ["continuous", "parameters_cap_nom.spice"] in files
    assert ["corners", "ss.spice"] in files
    assert ["rescap", "res_typical__cap_typical.spice"] in files
    assert ".temp -40" in text.splitlines()
    assert ".param vdd=1.71" in text.splitlines()


def test_passive_headers():
    low = crossings.header(crossings.CONDITIONS["ss_rc_low"])
    high = crossings.header(crossings.CONDITIONS["ff_rc_high"])
    assert low.splitlines()[0] == "* run at ss, 1.8 V, 25 C, res low, cap low"
    assert ["rescap", "res_low__cap_low__lin.spice"] in includes(low)
    assert ["continuous", "parameters_res_low.spice"] in includes(low)
    assert ["continuous", "parameters_fet_ff.spice"] in includes(high)
    assert ["rescap", "res_high__cap_high.spice"] in includes(high)
    assert ["continuous", "parameters_cap_high.spice"] in includes(high)
    assert ".temp 25" in low.splitlines()


def test_every_included_file_exists():
    for condition in crossings.CONDITIONS.values():
        for line in crossings.header(condition).splitlines():
            if line.startswith(".include"):
                assert pathlib.Path(line.split()[1]).is_file(), line


@pytest.mark.parametrize("name, corner", [
    ("ss_cold", "ss_hot"),       # process and supply
    ("ff_hot_low", "ss_hot"),    # temperature and supply
    ("ss_rc_low", "ss_hot"),     # a tie, broken by process
    ("ff_rc_high", "ff_cold"),   # a tie, broken by process
    ("tt", "tt"),
])
def test_nearest_corner_sets_reference_and_coil(name, corner):
    condition = crossings.CONDITIONS[name]
    assert crossings.nearest_corner(condition) == corner
    assert crossings.params(condition) == crossings.CORNER_PARAMS[corner]


def test_deck_text_drops_title_and_repeats_parameters(tmp_path, monkeypatch):
    deck = tmp_path / "benches" / "probe.sp"
    deck.parent.mkdir()
    deck.write_text("probe title\nv1 a 0 {vdd}\n.include $ROOT/x.spice\n.end\n\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    bench = crossings.Bench("probe", "sq_bias", figures=("x",), deck="benches/probe.sp")
    lines = crossings.deck_text(crossings.CONDITIONS["ff_hot_low"], bench).splitlines()
    assert "probe title" not in lines
    assert f".include {tmp_path}/x.spice" in lines
    body = lines.index(".include cells.spice")
    assert lines[body + 1] == "v1 a 0 {vdd}"
    assert lines[-4:] == [".param vdd=1.71", ".param fref=105000000.0", ".param coil_q=10", ".end"]


# ------------------------------------------------------------------------------
# Result parsing
# ------------------------------------------------------------------------------

LOG = """Circuit: * run at tt, 1.8 v, 25 c
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
delay_ps_1v71 = 233.43
delay_fs_per_mv = -72.5
sense_ok = 1.000000e+00
start 2 first 0
"""


def test_figures_are_read():
    figures = crossings.parse_figures(LOG, ("delay_ps_1v71", "delay_fs_per_mv", "sense_ok"))
    assert figures == {"delay_ps_1v71": 233.43, "delay_fs_per_mv": -72.5, "sense_ok": 1.0}


def test_missing_measure_fails():
    with pytest.raises(ResultError, match="missing: supply_ma"):
        crossings.parse_figures(LOG, ("delay_ps_1v71", "supply_ma"))


@pytest.mark.parametrize("line", [
    "delay_fs_per_mv = -72.5.3",
    "delay_fs_per_mv = ",
    "delay_fs_per_mv = nan",
    "delay_fs_per_mv = -inf",
    "delay_fs_per_mv = 12 fs",
])
def test_garbled_line_fails(line):
    with pytest.raises(ResultError):
        crossings.parse_figures(line + "\n", ("delay_fs_per_mv",))


def test_figure_printed_twice_fails():
    with pytest.raises(ResultError, match="twice"):
        crossings.parse_figures(LOG + "sense_ok = 0\n", ("sense_ok",))


@pytest.mark.parametrize("line", [
    "Error: measure  tout  when(WHEN) : out of interval",
    "meas tran tout when v(refclk)=0.9 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "simulation interrupted",
])
def test_failed_run_text_fails(line):
    with pytest.raises(ResultError):
        crossings.check_log(LOG + line + "\n", "run.log")


def test_failed_run_names_its_line():
    text = "No. of Data Rows : 3061\n\nError: measure  s2  when(WHEN) : out of interval\n"
    with pytest.raises(ResultError, match="line 3: Error: measure  s2"):
        crossings.check_log(text, "run.log")


def test_clean_log_passes():
    crossings.check_log(LOG, "run.log")


def test_bench_figure_lists_are_unique():
    for bench in crossings.BENCHES.values():
        assert len(set(bench.figures)) == len(bench.figures), bench.name


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

def test_refbuf_target():
    assert crossings.judge("refbuf", {"delay_fs_per_mv": -72.5})[0][2] is False
    assert crossings.judge("refbuf", {"delay_fs_per_mv": 49.9})[0][2] is True


def test_pulser_balance():
    figures = {"pulse_ps": 60, "charge_pc": 0.200, "charge_tq_pc": 0.207, "sink_source_skew_ps": 1.0}
    rows = crossings.judge("pulser", figures)
    assert rows[0][2] is True
    assert rows[1][0].startswith("3.44 %")
    assert rows[1][2] is False


def test_quadflop_counts_each_sense():
    figures = {f"sense_{case}": float(case.startswith("lead")) for case in crossings.QUADFLOP_CASES}
    figures["sense_ok"] = 1
    assert crossings.judge("quadflop", figures)[0][:3:2] == ("8 of 8 correct", True)
    figures["sense_lag_1g90"] = 1
    assert crossings.judge("quadflop", figures)[0][:3:2] == ("7 of 8 correct", False)


def test_table_marks_pre_merge_designs():
    record = {"bench": "outbuf", "cell": "sq_outbuf", "condition": "ss_cold", "commit": "abc1234",
              "pre_merge": True, "figures": {"swing_mvppd_4g0": 420, "swing_mvppd_4g2": 390}}
    rows = crossings.table([record])
    assert rows[2] == ("| sq_outbuf (pre-merge) | ss_cold | 420 and 390 mVppd at 4.0 and 4.2 GHz | "
                       "400 mVppd | unmet | outbuf, abc1234 |")


def test_table_reports_a_failed_run():
    record = {"bench": "div10", "cell": "sq_div10", "condition": "ss_cold", "commit": "abc1234",
              "pre_merge": False, "failed": "ss_cold/div10/run.log, line 161: Error: measure t1"}
    rows = crossings.table([record])
    assert rows[2] == ("| sq_div10 | ss_cold | run failed: ss_cold/div10/run.log, line 161: Error: measure t1 "
                       "| | unmet | div10, abc1234 |")
