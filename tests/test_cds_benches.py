# ----------------------------------------------------------------
# test_cds_benches.py: sampling cell benches on the schematic
# ----------------------------------------------------------------

from pathlib import Path

import pytest

from conftest import extracted as signoff_values
from conftest import run_channel_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "cds_cell.spice"
BENCHES = ROOT / "benches" / "cds_cell"
CAPACITOR_FF = 2.0 * (12.05 + 0.15) ** 2


def test_transfer_by_hand(tmp_path):
    # A holds the baseline and B 300 mV less, each less its pedestal; the read shares each
    # capacitor with a bus of a read switch's junction and overlap, a few tenths of a fF to a few fF
    figures, _ = run_channel_deck(tmp_path, BENCHES / "transfer.sp", NETLIST, {"vdd": 1.8})
    stored = figures["stored_mv"]
    assert stored == pytest.approx(300.0, abs=1.5)
    sharing = figures["gain"] * 300.0 / stored
    bus_ff = CAPACITOR_FF * (1 / sharing - 1)
    assert 0.2 < bus_ff < 5.0
    assert figures["gain"] > 0


def test_transfer_sees_a_halved_capacitor(tmp_path):
    # read capacitors half as large (8.48 um units, 148.8 fF) share twice as much with the same bus
    full, _ = run_channel_deck(tmp_path, BENCHES / "transfer.sp", NETLIST, {"vdd": 1.8})
    half = NETLIST.read_text()
    for name in ("XCA A", "XCB B"):
        old = f"{name} AVDD sky130_fd_pr__cap_mim_m3_1 W=12.05 L=12.05"
        assert old in half
        half = half.replace(old, f"{name} AVDD sky130_fd_pr__cap_mim_m3_1 W=8.48 L=8.48")
    (tmp_path / "half").mkdir()
    smaller, _ = run_channel_deck(tmp_path / "half", BENCHES / "transfer.sp", half, {"vdd": 1.8})
    loss_full = 1 - full["gain"] * 300.0 / full["stored_mv"]
    loss_half = 1 - smaller["gain"] * 300.0 / smaller["stored_mv"]
    assert loss_half == pytest.approx(2 * loss_full, rel=0.25)


def test_pattern_reads_each_cell_apart(tmp_path):
    figures, _ = run_channel_deck(tmp_path, BENCHES / "pattern.sp", NETLIST, {"vdd": 1.8})
    reads = [figures[f"read{cell}_mv"] for cell in range(1, 6)]
    levels = [figures[f"level{cell}_mv"] for cell in range(1, 6)]
    assert reads == sorted(reads)
    # five read switches on the bus: by Cs / (Cs + 5 x about 1.4 fF), some 98 % of each level is read
    for level, read in zip(levels[1:], reads[1:]):
        assert 0.95 * level < read < level


# ---------------------------------------------------------------- after extraction

def extracted(row):
    return signoff_values("cds_cell", row)


@pytest.mark.signoff
def test_pipeline_of_five_reads_at_the_transfer_minimum():
    assert min(extracted("pipeline_gain")) >= 0.90


@pytest.mark.signoff
def test_pipeline_reads_below_one_cell():
    # four idle read switches can only add load to the bus
    assert max(extracted("pipeline_gain")) < min(extracted("transfer_gain"))


# ---------------------------------------------------------------- the channel writing the cell

def signoff_netlist(config, bench):
    """The extracted netlist that signoff's last run of config gave the bench."""
    found = sorted((ROOT / "build" / "signoff" / config / "spec" / bench).glob("*/cells.spice"))
    if not found:
        pytest.fail(f"no extracted netlist of {config} under build/signoff: run `signoff run signoff/{config}.toml` "
                    f"first", pytrace=False)
    return found[0].read_text()


@pytest.mark.signoff
def test_cell_leaves_the_channel_step(tmp_path):
    # a settled capacitor draws no current, and the write settles in well under a ns ((0.3 + 1.9) kOhm
    # x 0.3 pF), so OUT steps as the bare channel does; the stored difference adds the pedestal's rise
    # at the lower level, at most half the extra channel charge, 2.5 fF x 0.59 V / 2 / 298 fF = 2.5 mV
    both = signoff_netlist("csa_channel", "pulse") + signoff_netlist("cds_cell", "transfer")
    figures, _ = run_channel_deck(tmp_path, BENCHES / "channel_load.sp", both,
                                  {"vdd": 1.8, "cdet": "10p", "qin": "120f"})
    assert figures["bare_step_mv"] > 550
    assert figures["load_step_mv"] == pytest.approx(figures["bare_step_mv"], rel=1e-3)
    assert abs(figures["load_shift_mv"]) < 0.5
    assert 0 < figures["stored_mv"] - figures["load_step_mv"] < 3.0
