# Rail clamp bench scripts

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import bench_figures  # noqa: E402
import edge_post  # noqa: E402
import leak_post  # noqa: E402
import ramp_post  # noqa: E402
from bench_figures import BenchError  # noqa: E402

CONFIG = ROOT / "signoff" / "buslessclamp.toml"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
TT = {"SIGNOFF_RES": "typ", "SIGNOFF_CAP": "typ", "SIGNOFF_TEMP": "25"}


def leak_figures():
    return {"vdd_ua": "2.1", "rail_vdd_ua": "1.8", "padp_vdd_ua": "0.15", "padn_vdd_ua": "0.15",
            "replica_ua": "1.75"}


def ramp_figures():
    figures = {"slope_v_per_us": "0.132", "trig_peak_v": "0.091"}
    for prefix, stop in (("", "12"), ("fast_", "3")):
        figures |= {f"{prefix}stop_us": stop, f"{prefix}end_us": stop, f"{prefix}clamp_ua": "0.4",
                    f"{prefix}rail_vdd_ua": "0.9", f"{prefix}trig_peak_v": "0.091"}
    return figures


def edge_figures():
    return {"stop_ns": "100", "end_ns": "100", "source_peak_a": "0.319", "edge_s": "1.15e-09"}


def lines_to_dict(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def rows():
    found = {}
    for path in (CONFIG, leak_post.LIMITS):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def within(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def run_post(script, tmp_path, log_text, **changes):
    (tmp_path / "run.log").write_text(log_text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_PROCESS="tt", **TT)
    env |= changes
    result = subprocess.run([sys.executable, str(ROOT / "bench" / script)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def as_log(figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


# read the deck's output

def test_figures_are_read_from_the_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: leak bench\nvdd_ua = 2.0965e+00\nedge_s = 1.1496E-09\n")
    figures = bench_figures.read_figures(log)
    assert bench_figures.figure(figures, "vdd_ua") == pytest.approx(2.0965)
    assert bench_figures.figure(figures, "edge_s") == pytest.approx(1.1496e-9)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bench_figures.read_figures(tmp_path / "run.log")


@pytest.mark.parametrize("text, message", [
    ("", "printed no vdd_ua"),
    ("vdd_ua = \n", "printed no vdd_ua"),
    ("vdd_ua = $&vdd_ua\n", "not a number"),
    ("vdd_ua = nan\n", "nan"),
    ("vdd_ua = inf\n", "inf"),
])
def test_garbled_measure_fails(tmp_path, text, message):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(BenchError, match=message):
        bench_figures.figure(bench_figures.read_figures(log), "vdd_ua")


@pytest.mark.parametrize("padp, padn, pad", [(0.1, 0.3, "padn"), (0.3, 0.1, "padp")])
def test_worse_value_is_taken(padp, padn, pad):
    assert bench_figures.worst({"padp": padp, "padn": padn}) == (pad, 0.3)


def test_run_stopped_short_fails():
    figures = {"stop_us": "12", "end_us": "11.999"}
    with pytest.raises(BenchError, match="point limit"):
        bench_figures.finished(figures, "us")


def test_run_at_its_stop_passes():
    assert bench_figures.finished({"stop_us": "12", "end_us": "12"}, "us") == 12


# leak figures

def test_leak_figures():
    figures = lines_to_dict(leak_post.results(leak_figures(), 10.0))
    print(figures)
    assert figures["rail_share"] == pytest.approx(0.18)
    assert figures["rail_ratio"] == pytest.approx(1.8 / 1.75, rel=1e-5)
    assert figures["pad_vdd_ua"] == pytest.approx(0.15)


@pytest.mark.parametrize("padp, padn", [("0.1", "0.2"), ("0.2", "0.1")])
def test_worse_pad_is_taken(padp, padn):
    figures = leak_figures() | {"padp_vdd_ua": padp, "padn_vdd_ua": padn, "vdd_ua": "2.1"}
    assert lines_to_dict(leak_post.results(figures, 10.0))["pad_vdd_ua"] == pytest.approx(0.2)


def test_unmetered_branch_fails():
    figures = leak_figures() | {"vdd_ua": f"{2.1 * (1 + 1.01 * leak_post.SUM_TOLERANCE):.9g}"}
    with pytest.raises(BenchError, match="no meter"):
        leak_post.results(figures, 10.0)


def test_metered_branches_within_tolerance_pass():
    figures = leak_figures() | {"vdd_ua": f"{2.1 * (1 + 0.99 * leak_post.SUM_TOLERANCE):.9g}"}
    leak_post.results(figures, 10.0)


def test_negative_rail_current_fails():
    figures = leak_figures() | {"rail_vdd_ua": "-1.8", "vdd_ua": "-1.5"}
    with pytest.raises(BenchError, match="wrong way"):
        leak_post.results(figures, 10.0)


def test_zero_replica_fails():
    with pytest.raises(BenchError, match="positive"):
        leak_post.results(leak_figures() | {"replica_ua": "0"}, 10.0)


def test_missing_pad_fails():
    figures = leak_figures()
    del figures["padn_vdd_ua"]
    with pytest.raises(BenchError, match="padn_vdd_ua"):
        leak_post.results(figures, 10.0)


def test_limit_is_read_from_the_lock():
    assert leak_post.vdd_limit_ua() == 10.0


@pytest.mark.parametrize("text", [
    "[[spec]]\nname = \"other\"\nfigure = \"leak.pad_na\"\nmax = 1000\n",
    "[[spec]]\nname = \"a\"\nfigure = \"leak.vdd_ua\"\nmax = 10\n[[spec]]\nname = \"b\"\nfigure = \"leak.vdd_ua\"\nmax = 5\n",
    "[[spec\n",
])
def test_unusable_limit_fails(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(BenchError):
        leak_post.vdd_limit_ua(limits)


def test_rail_just_past_the_row_has_share_over_one():
    figures = leak_figures() | {"rail_vdd_ua": "10.01", "vdd_ua": "10.31", "replica_ua": "9.9"}
    assert lines_to_dict(leak_post.results(figures, 10.0))["rail_share"] > 1


def test_leak_post_runs(tmp_path):
    result = run_post("leak_post.py", tmp_path, as_log(leak_figures()))
    assert result.returncode == 0
    assert "rail_ratio = " in result.stdout


def test_leak_post_fails_loudly(tmp_path):
    result = run_post("leak_post.py", tmp_path, as_log(leak_figures() | {"replica_ua": "garbled"}))
    assert result.returncode == 1
    assert "replica_ua" in result.stderr


# ramp figures

def test_trigger_ratio():
    figures = lines_to_dict(ramp_post.results(ramp_figures(), 160e3, 4e-12))
    hand = 0.132e6 * 160e3 * 4e-12
    assert figures["trig_hand_v"] == pytest.approx(hand)
    assert figures["trig_ratio"] == pytest.approx(0.091 / hand, rel=1e-5)


def test_fast_run_stopped_short_fails():
    figures = ramp_figures() | {"fast_end_us": "2.5"}
    with pytest.raises(BenchError, match="fast run stopped"):
        ramp_post.results(figures, 160e3, 4e-12)


def test_missing_fast_peak_fails():
    figures = ramp_figures()
    del figures["fast_clamp_ua"]
    with pytest.raises(BenchError, match="fast_clamp_ua"):
        ramp_post.results(figures, 160e3, 4e-12)


def test_negative_clamp_current_fails():
    with pytest.raises(BenchError, match="wrong way"):
        ramp_post.results(ramp_figures() | {"clamp_ua": "-0.4"}, 160e3, 4e-12)


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the kit is not installed")
def test_trigger_of_the_schematic_at_tt():
    resistance, capacitance = ramp_post.trigger_rc(TT, KIT_MODELS)
    print(f"trigger at tt: {resistance / 1e3:.2f} kOhm, {capacitance * 1e12:.4f} pF")

    # compare with the sizing study's single bar and plate, plus the heads of nine more bars
    assert resistance == pytest.approx(162.43e3 + 9 * 140, rel=2e-3)
    assert capacitance == pytest.approx(4.002e-12 + 40e-18 * (2 * 4 * 36.5 - 4 * 51.6), rel=2e-3)


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the kit is not installed")
def test_trigger_follows_the_corner():
    typical = ramp_post.trigger_rc(TT, KIT_MODELS)
    hot = ramp_post.trigger_rc(TT | {"SIGNOFF_RES": "wcs", "SIGNOFF_TEMP": "125"}, KIT_MODELS)
    assert hot[0] > typical[0]


def test_trigger_without_kit_fails(tmp_path):
    with pytest.raises(BenchError, match="trigger hand calculation"):
        ramp_post.trigger_rc(TT, tmp_path)


@pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the kit is not installed")
def test_ramp_post_runs(tmp_path):
    result = run_post("ramp_post.py", tmp_path, as_log(ramp_figures()))
    assert result.returncode == 0
    assert "trig_ratio = " in result.stdout


def test_ramp_post_fails_loudly(tmp_path):
    figures = ramp_figures()
    del figures["slope_v_per_us"]
    result = run_post("ramp_post.py", tmp_path, as_log(figures))
    assert result.returncode == 1
    assert "slope_v_per_us" in result.stderr


# edge figures

def test_edge_in_ns():
    assert lines_to_dict(edge_post.results(edge_figures())) == {"on_ns": pytest.approx(1.15)}


def test_edge_just_past_the_row_misses_it():
    bound = rows()["edge"]["max"]
    figures = edge_figures() | {"edge_s": f"{(bound + 0.001) * 1e-9:.9g}"}
    on_ns = lines_to_dict(edge_post.results(figures))["on_ns"]
    assert not within(rows()["edge"], on_ns)


def test_edge_without_crossing_gives_the_run_end():
    figures = edge_figures() | {"edge_s": "1"}
    assert lines_to_dict(edge_post.results(figures))["on_ns"] == pytest.approx(100)


def test_stalled_run_without_crossing_fails():
    figures = edge_figures() | {"edge_s": "1", "end_ns": "1.5"}
    with pytest.raises(BenchError, match="short of"):
        edge_post.results(figures)


def test_stalled_run_after_crossing_passes():
    figures = edge_figures() | {"end_ns": "1.5"}
    assert lines_to_dict(edge_post.results(figures))["on_ns"] == pytest.approx(1.15)


def test_edge_before_the_zap_fails():
    with pytest.raises(BenchError, match="before the zap"):
        edge_post.results(edge_figures() | {"edge_s": "-1e-12"})


def test_edge_post_fails_loudly(tmp_path):
    result = run_post("edge_post.py", tmp_path, as_log(edge_figures() | {"edge_s": ""}))
    assert result.returncode == 1
    assert "edge_s" in result.stderr


def test_post_without_environment_fails(tmp_path):
    result = run_post("edge_post.py", tmp_path, as_log(edge_figures()), SIGNOFF_RES="")
    assert result.returncode == 1
    assert "SIGNOFF_RES" in result.stderr


# bounds of the rows

@pytest.mark.parametrize("name, typical", [("leak_rail_device", 1.03), ("ramp_trig_hand", 1.05)])
def test_cross_check_band_catches_a_factor_of_two(name, typical):
    row = rows()[name]
    print(f"{name}: {row.get('min')} to {row.get('max')}")
    assert within(row, typical)
    assert not within(row, 2 * typical)
    assert not within(row, typical / 2)


@pytest.mark.parametrize("name", ["leak_rail_device", "ramp_trig_hand", "leak_vdd", "ramp", "edge"])
def test_value_just_past_each_bound_fails(name):
    row = rows()[name]
    for bound, step in ((row.get("min"), -1e-6), (row.get("max"), 1e-6)):
        if bound is not None:
            assert within(row, bound)
            assert not within(row, bound + step * max(1.0, abs(bound)))
