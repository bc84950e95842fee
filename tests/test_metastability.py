import math

import numpy as np
import pytest

from flashadc import metastability
from flashadc.metastability import (
    OVERDRIVES,
    MetastabilityError,
    fit_tau,
    read_figures,
    report,
    undecided_rate,
    window,
)

LEVELS = np.array(list(OVERDRIVES.values()))


def line(intercept_ns, tau_ns, overdrives=LEVELS):
    return intercept_ns + tau_ns * np.log(1 / overdrives)


def run_log(rise_tau_ns=0.037, fall_tau_ns=0.030, rise_intercept_ns=0.3, fall_intercept_ns=0.3):
    """A run log whose resolve and master times lie on known lines."""
    rows = ["Circuit: slice metastability", "tap                 =  1.400434e+00 from=  1.8e-08 to=  2e-08"]
    for direction, tau, intercept in (("rise", rise_tau_ns, rise_intercept_ns),
                                      ("fall", fall_tau_ns, fall_intercept_ns)):
        rows.append(f"balance_{direction}_mv = 0.1")
        rows.append(f"balance_{direction}_reltol_mv = 0.1")
        rows.append(f"balance_{direction}_2ps_mv = 0.1")
        rows.append("master_at           =  2.358591e-08")
        for label, resolve, master in zip(OVERDRIVES, line(intercept, tau), line(intercept - 0.4, tau)):
            rows.append(f"resolve_{direction}_{label}_ns = {resolve:.9g}")
            rows.append(f"master_{direction}_{label}_ns = {master:.9g}")
    return "\n".join(rows) + "\n"


def figures_of(lines):
    return dict((name, float(value)) for name, value in (row.split(" = ") for row in lines if not row.startswith("#")))


# KNOWN ANSWERS
def test_fit_recovers_a_straight_line():
    tau, intercept, residual = fit_tau(LEVELS, line(0.3, 0.037))
    assert tau == pytest.approx(0.037, rel=1e-9)
    assert intercept == pytest.approx(0.3, rel=1e-9)
    assert residual < 1e-12


def test_fit_reports_the_bend():
    times = line(0.3, 0.037)
    times[-1] += 0.01
    tau, _, residual = fit_tau(LEVELS, times)
    assert tau > 0.037
    assert 0.004 < residual < 0.01


def test_window_inside_the_sweep_on_a_line():
    overdrives = LEVELS
    times = line(0.3, 0.037)
    capture = 0.3 + 0.037 * math.log(1 / 20e-6)
    assert window(overdrives, times, capture, 0.037) == pytest.approx(20e-6, rel=1e-9)


def test_window_past_the_sweep_follows_tau():
    times = line(0.3, 0.037)
    capture = times[-1] + 0.074
    assert window(LEVELS, times, capture, 0.037) == pytest.approx(300e-9 * math.exp(-2), rel=1e-9)
    assert window(LEVELS, times, capture, 0.0185) == pytest.approx(300e-9 * math.exp(-4), rel=1e-9)


def test_window_does_not_depend_on_the_order_of_points():
    times = line(0.3, 0.037)
    capture = 0.7
    forward = window(LEVELS, times, capture, 0.037)
    backward = window(LEVELS[::-1], times[::-1], capture, 0.037)
    assert forward == pytest.approx(backward, rel=1e-12)


def test_rate_is_twice_the_window_over_the_lsb():
    assert undecided_rate(1e-6) == pytest.approx(2e-6 / 12.5e-3 * 1e9)
    assert undecided_rate(1e-6, lsb_v=25e-3) == pytest.approx(0.5 * undecided_rate(1e-6))


@pytest.mark.parametrize("slower", ["rise", "fall"])
def test_report_takes_the_slower_direction(slower):
    taus = {"rise": 0.030, "fall": 0.030}
    taus[slower] = 0.045
    figures = read_figures(run_log(rise_tau_ns=taus["rise"], fall_tau_ns=taus["fall"]))
    result = figures_of(report(figures, 0.31, [0.7], 30e-6))

    assert result[f"tau_{slower}_ps"] == pytest.approx(45, rel=1e-6)
    assert result[f"tau_master_{slower}_ps"] == pytest.approx(45, rel=1e-6)
    faster = "fall" if slower == "rise" else "rise"
    assert result[f"tau_{faster}_ps"] == pytest.approx(30, rel=1e-6)

    expected_window = math.exp(-(0.7 - 0.3) / 0.045)
    assert result[f"window_{slower}_700ps_uv"] == pytest.approx(expected_window * 1e6, rel=1e-3)
    assert result["undecided_700ps_per_s"] == pytest.approx(undecided_rate(expected_window), rel=1e-3)
    assert result["between_undecided_700ps_us"] == pytest.approx(1e6 / undecided_rate(expected_window), rel=1e-3)

    slower_3mv = 0.3 + 0.045 * math.log(1 / 3e-3)
    assert result["capture_port_ns"] == pytest.approx(slower_3mv + 0.31, abs=1e-4)


@pytest.mark.parametrize("later", ["rise", "fall"])
def test_port_capture_follows_the_later_3mv_decision(later):
    intercepts = {"rise": 0.3, "fall": 0.3}
    intercepts[later] = 0.35
    log = run_log(rise_tau_ns=0.037, fall_tau_ns=0.037,
                  rise_intercept_ns=intercepts["rise"], fall_intercept_ns=intercepts["fall"])
    result = figures_of(report(read_figures(log), 0.31, [], 30e-6))
    assert result["capture_port_ns"] == pytest.approx(0.35 + 0.037 * math.log(1 / 3e-3) + 0.31, abs=1e-4)


# REFUSED INPUTS
def test_a_capture_before_the_largest_overdrive_is_refused():
    times = line(0.3, 0.037)
    with pytest.raises(MetastabilityError, match="before"):
        window(LEVELS, times, times[0] - 0.01, 0.037)


def test_a_time_that_falls_with_the_overdrive_is_refused():
    times = line(0.3, 0.037)
    times[4], times[5] = times[5], times[4]
    with pytest.raises(MetastabilityError, match="does not grow"):
        window(LEVELS, times, 0.6, 0.037)
    with pytest.raises(MetastabilityError, match="falls"):
        fit_tau(LEVELS, line(0.9, -0.037))


@pytest.mark.parametrize("bad", [
    ([1e-3], [0.5]),
    ([1e-3, 1e-4], [0.5]),
    ([1e-3, 0.0], [0.5, 0.6]),
    ([1e-3, 1e-3], [0.5, 0.6]),
])
def test_a_fit_without_two_good_points_is_refused(bad):
    with pytest.raises(MetastabilityError):
        fit_tau(*bad)


def test_a_failed_measure_is_refused():
    with pytest.raises(MetastabilityError, match="not understood"):
        read_figures("resolve_rise_300nv_ns =\n")
    with pytest.raises(MetastabilityError, match="not a number"):
        read_figures("resolve_rise_300nv_ns = &resolve_ns\n")
    with pytest.raises(MetastabilityError, match="not finite"):
        read_figures("resolve_rise_300nv_ns = nan\n")


def test_a_missing_point_is_refused():
    log = run_log().replace("resolve_fall_10uv_ns", "resolve_fall_10uv_lost")
    with pytest.raises(MetastabilityError, match="lacks resolve_fall_10uv_ns"):
        report(read_figures(log), 0.31, [0.7], 30e-6)


def drop(log, names):
    return "\n".join(row for row in log.splitlines() if row.split(" = ")[0] not in names) + "\n"


def test_master_fit_stops_where_the_master_has_not_decided():
    log = drop(run_log(), ["master_rise_1uv_ns", "master_rise_300nv_ns"])
    lines = report(read_figures(log), 0.31, [0.7], 30e-6)
    result = figures_of(lines)
    assert result["tau_master_rise_ps"] == pytest.approx(37, rel=1e-6)
    assert "# rise: the master has not decided when the clock falls below 3 uV, so its fit stops there" in lines
    assert not any(row.startswith("# fall: the master") for row in lines)


@pytest.mark.parametrize("names", [
    ["master_fall_10uv_ns"],
    ["master_rise_30uv_ns", "master_rise_3uv_ns", "master_rise_1uv_ns", "master_rise_300nv_ns"],
    ["master_rise_3uv_ns", "master_rise_1uv_ns", "master_rise_300nv_ns"],
])
def test_a_master_gap_or_a_short_master_tail_is_refused(names):
    with pytest.raises(MetastabilityError):
        report(read_figures(drop(run_log(), names)), 0.31, [0.7], 30e-6)


def test_a_resolve_time_may_not_lack_its_tail():
    with pytest.raises(MetastabilityError, match="lacks resolve_rise_300nv_ns"):
        report(read_figures(drop(run_log(), ["resolve_rise_300nv_ns"])), 0.31, [0.7], 30e-6)


@pytest.mark.parametrize("name", ["balance_rise_mv", "balance_fall_2ps_mv"])
def test_a_missing_balance_is_refused(name):
    log = run_log().replace(f"{name} =", f"{name}_lost =")
    with pytest.raises(MetastabilityError, match=f"lacks {name}"):
        report(read_figures(log), 0.31, [0.7], 30e-6)


def test_measures_on_the_way_are_not_figures():
    figures = read_figures(run_log())
    assert "master_at" not in figures
    assert figures["balance_rise_mv"] == 0.1


def test_main_fails_without_a_log(tmp_path, capsys):
    assert metastability.main(["--dir", str(tmp_path)]) == 1
    assert "missing run log" in capsys.readouterr().err
    assert metastability.main(["--dir", ""]) == 1


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log())
    assert metastability.main(["--dir", str(tmp_path), "--captures-ns", "0.6,0.9"]) == 0
    output = capsys.readouterr().out.splitlines()
    result = figures_of(output)
    # the falling line ends at 0.3 + 0.03 ln(1 / 300 nV) = 0.750 ns, the rising one at 0.856 ns
    assert "# window_fall_900ps_uv carried past 300 nV with tau" in output
    assert "# window_rise_600ps_uv carried past 300 nV with tau" not in output
    assert result["tau_rise_ps"] == pytest.approx(37, rel=1e-6)
    assert result["tau_fall_ps"] == pytest.approx(30, rel=1e-6)
    assert "undecided_600ps_per_s" in result
