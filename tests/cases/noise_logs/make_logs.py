# ----------------------------------------------------------------
# make_logs.py: writes the noise logs of tests/test_contributors.py
# ----------------------------------------------------------------

"""Writes the logs in this folder, in the form of noise.sp's ngspice log.

    python3 tests/cases/noise_logs/make_logs.py

Each log says in its first line that this script wrote it and what it holds.
The peak is 0.25 uV per electron throughout, so 2.0e-4 V rms is 800 e rms.
"""

import math
from pathlib import Path

HERE   = Path(__file__).resolve().parent
MOS    = "onoise_total.m.xdut.{0}.msky130_fd_pr__{1}"
ORIGIN = "written by make_logs.py in the form of noise.sp's log, for tests/test_contributors.py"
HEAD   = ["Circuit: noise.sp: equivalent noise charge of the channel behind a CR-RC shaper", "",
          "m1_ua = 398.5", "pre_dc_v = 1.29"]


def mos(name, value, model="nfet_01v8"):
    base = MOS.format(name, model)
    return [f"{base} = {value:.6e}", f"{base}.1overf = {value * 0.6:.6e}", f"{base}.id = {value * 0.8:.6e}",
            f"{base}.igs = 0.000000e+00"]


def strip(name, value):
    lines = []
    for part in ("rbody", "rhead"):
        base = f"onoise_total_r.xdut.{name}.x0.{part}"
        lines += [f"{base} = {value:.6e}", f"{base}_1overf = 0.000000e+00", f"{base}_thermal = {value:.6e}"]
    return lines


def log(comment, peak=0.25, total=None, devices=(), extra=()):
    lines = [f"* {comment}; {ORIGIN}", *HEAD]
    if peak is not None:
        lines.append(f"peak_uv_per_e = {peak}")
    lines += list(extra)
    if total is not None:
        lines.append(f"onoise_total = {total:.7e}")
    for device in devices:
        lines += device
    return "\n".join(lines) + "\n"


def main():
    normal = [mos("xm1", 2.0e-4), mos("xmc", 6.0e-5)]
    normal += [strip(f"xrs{index}", math.sqrt(5e-5 ** 2 / 8)) for index in range(1, 5)]
    normal += [mos("xms", 4.0e-5, "pfet_01v8"), mos("xmf", 3.0e-5, "nfet_01v8_lvt"), mos("xmk", 2.0e-5),
               mos("xml", 1.0e-5, "pfet_01v8"), mos("xmnb", 0.0)]
    total = math.sqrt(sum(value ** 2 for value in (2e-4, 6e-5, 5e-5, 4e-5, 3e-5, 2e-5, 1e-5)))
    pair = math.sqrt(1e-7)
    logs = {
        "normal": log("normal.log: xm1 2.0e-4 V, xmc 6.0e-5, xrs 5.0e-5 over four strips, xms 4.0e-5, "
                      "xmf 3.0e-5, xmk 2.0e-5, xml 1.0e-5 and xmnb 0", total=total, devices=normal,
                      extra=[f"enc_e = {total / 0.25e-6:.4f}"]),
        "rank_first_larger": log("rank_first_larger.log: xma 3e-4 V listed before xmb 1e-4 V", total=pair,
                                 devices=[mos("xma", 3e-4), mos("xmb", 1e-4)]),
        "rank_second_larger": log("rank_second_larger.log: xma 1e-4 V listed before xmb 3e-4 V", total=pair,
                                  devices=[mos("xma", 1e-4), mos("xmb", 3e-4)]),
        "no_peak": log("no_peak.log: the normal log without the shaper's peak", peak=None, total=total,
                       devices=normal),
        "no_total": log("no_total.log: the normal log without onoise_total", devices=normal),
        "window": log("window.log: the window check held the figures back",
                      extra=["window: operating point outside 350 to 450 uA and 1.1 to 1.45 V, no figure"]),
        "no_devices": log("no_devices.log: the total and no device lines", total=total),
        "garbled_peak": log("garbled_peak.log: a peak of nan", peak="nan", total=total, devices=normal),
        "garbled_total": log("garbled_total.log: a total of two decimal points", total=total, devices=normal)
                         .replace(f"onoise_total = {total:.7e}", "onoise_total = 2.2158.5e-04"),
        "garbled_device": log("garbled_device.log: a device line cut off in its exponent", total=total,
                              devices=normal + [[MOS.format("xmz", "nfet_01v8") + " = 3.2e-"]]),
    }
    for name, share in (("sum_high", 1.011), ("sum_low", 0.989), ("sum_inside", 1.009)):
        logs[name] = log(f"{name}.log: the device totals add up to {share * 100:.2f} % of the total squared",
                         total=math.sqrt(1e-7 / share), devices=[mos("xma", 3e-4), mos("xmb", 1e-4)])
    for name, text in logs.items():
        (HERE / f"{name}.log").write_text(text)

    # an extracted run: M1 in two fingers, a strip whose nets match no schematic instance
    extracted = HERE / "extracted"
    extracted.mkdir(exist_ok=True)
    fingers = [mos("x0", 1.5e-4), mos("x1", 1.5e-4), mos("x2", 4e-5, "pfet_01v8"), strip("x3", 2e-5)]
    total = math.sqrt(2 * 1.5e-4 ** 2 + 4e-5 ** 2 + 2 * 2e-5 ** 2)
    (extracted / "run.log").write_text(log("run.log: an extracted run, M1 drawn as fingers x0 and x1", total=total,
                                           devices=fingers))
    (extracted / "cells.spice").write_text(
        f"* cells.spice: {ORIGIN}, a netlist as Magic extracts it\n"
        ".subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS\n"
        "X0 AVSS IN d1 AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n"
        "X1 d1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.5\n"
        "X2 d1 vbpf AVDD AVDD sky130_fd_pr__pfet_01v8 w=3.22 l=4\n"
        "X3 vbp net_2_555 AVSS sky130_fd_pr__res_high_po_0p35 l=40\n"
        ".ends\n")
    (HERE / "schematic.spice").write_text(
        f"* schematic.spice: {ORIGIN}, the schematic of the extracted run\n"
        ".subckt csa_channel IN OUT PRST PHDR IBIAS AVDD AVSS\n"
        "XM1 D1 IN AVSS AVSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2\n"
        "XMS D1 VBPF AVDD AVDD sky130_fd_pr__pfet_01v8 L=4 W=3.22 nf=1\n"
        "XRS1 VBP RS1 AVSS sky130_fd_pr__res_high_po_0p35 L=40\n"
        ".ends\n")


if __name__ == "__main__":
    main()
