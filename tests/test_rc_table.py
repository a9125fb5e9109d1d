# ----------------------------------------------------------------
# test_rc_table.py: figures of the wire-resistance study's runs
# ----------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("rc_table", ROOT / "blocks" / "csa_channel" / "rc_table.py")
rc_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rc_table)

RESET = ("reset ss cdet=10p qin=120f temp=85.0 vdd=1.62: supply_ua=500.55, baseline=0.75588, "
         "highest={high}, lowest={low}, recovery_mv=4.7421")


@pytest.mark.parametrize("high, low, signed", [(0.75141, 0.75114, -4.74), (0.76062, 0.75588, 4.74),
                                               (0.75114, 0.75141, -4.74)])
def test_the_recovery_keeps_the_sign_of_the_farther_reading(tmp_path, high, low, signed):
    path = tmp_path / "reset.txt"
    path.write_text(RESET.format(high=high, low=low) + "\nrow reset_recovery, met: 4.7421 mV\n")
    (values,) = rc_table.read(path).values()
    assert values["recovery_mv"] == pytest.approx(4.7421)
    assert values["signed_mv"] == pytest.approx(signed, abs=0.005)


def test_a_figure_printed_twice_reads_the_greater(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("noise ff cdet=10p temp=85.0 vdd=1.8: supply_ua=516.29, enc_e=927.01..927.06\n")
    (values,) = rc_table.read(path).values()
    assert values["enc_e"] == pytest.approx(927.06)


def test_a_garbled_figure_stops_the_table(tmp_path):
    path = tmp_path / "pulse.txt"
    path.write_text("pulse tt cdet=10p qin=20f temp=27.0 vdd=1.8: gain_mv_fc=five\n")
    with pytest.raises(SystemExit, match="cannot read 'gain_mv_fc=five'"):
        rc_table.read(path)


def test_a_run_without_figures_is_listed_as_missing(tmp_path, monkeypatch):
    runs = tmp_path / "build" / "rc" / "x" / "runs" / "full"
    runs.mkdir(parents=True)
    (runs / "reset_ss_85_1.62.txt").write_text("ngspice stopped\n")
    (runs / "pulse_tt_27_1.8.txt").write_text("pulse tt cdet=10p qin=20f temp=27.0 vdd=1.8: rise_ns=6.1\n")
    monkeypatch.chdir(tmp_path)
    rows = rc_table.table("x")
    assert ("full", "reset", "ss 85 1.62", "missing: no figure line") in rows
    assert ("full", "pulse", "tt 27 1.8 20f", "gain_mv_fc missing, rise_ns 6.1") in rows


def test_a_stage_without_runs_stops_the_table(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="no runs in"):
        rc_table.table("none")


def write_point(root, group, corner, temp, vdd, rise, enc, signed):
    folder = root / "build" / "rc" / "s" / "runs" / group
    folder.mkdir(parents=True, exist_ok=True)
    settings = f"cdet=10p temp={temp}.0 vdd={vdd}"
    (folder / f"pulse_{corner}_{temp}_{vdd}.txt").write_text(
        f"pulse {corner} cdet=10p qin=20f temp={temp}.0 vdd={vdd}: gain_mv_fc=5.06, rise_ns={rise[0]}\n"
        f"pulse {corner} cdet=10p qin=120f temp={temp}.0 vdd={vdd}: gain_mv_fc=5.04, rise_ns={rise[1]}\n")
    (folder / f"noise_{corner}_{temp}_{vdd}.txt").write_text(f"noise {corner} {settings}: enc_e={enc}\n")
    baseline = 0.75
    (folder / f"reset_{corner}_{temp}_{vdd}.txt").write_text(
        f"reset {corner} cdet=10p qin=120f temp={temp}.0 vdd={vdd}: baseline={baseline}, "
        f"highest={baseline + signed / 1e3}, lowest={baseline + signed / 1e3}, recovery_mv={abs(signed)}\n")


def all_points(root, group, rise, enc, signed):
    for corner, temp, vdd in rc_table.POINTS:
        write_point(root, group, corner, temp, vdd, rise, enc, signed)


@pytest.mark.parametrize("full_rise, expected", [((10.3, 10.0), 3.0), ((10.0, 10.3), 3.0)])
def test_the_rise_share_is_the_worse_of_the_two_charges_in_either_order(tmp_path, monkeypatch, full_rise, expected):
    all_points(tmp_path, "nosupply", (10.0, 10.0), 900.0, -1.0)
    all_points(tmp_path, "full", full_rise, 909.0, 1.0)
    monkeypatch.chdir(tmp_path)
    rows = rc_table.shares("s")
    assert len(rows) == 10
    for row in rows:
        assert row[3] == pytest.approx(expected)
        assert row[5] == pytest.approx(1.0)
        # the recovery share keeps the signs: +1 against -1 mV is 2 mV
        assert row[7] == pytest.approx(2.0)


def test_a_point_missing_from_either_netlist_stops_the_shares(tmp_path, monkeypatch):
    all_points(tmp_path, "nosupply", (10.0, 10.0), 900.0, -1.0)
    all_points(tmp_path, "full", (10.0, 10.0), 900.0, -1.0)
    (tmp_path / "build/rc/s/runs/full/noise_ss_85_1.62.txt").unlink()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="no enc_e at ss 85 1.62"):
        rc_table.shares("s")
