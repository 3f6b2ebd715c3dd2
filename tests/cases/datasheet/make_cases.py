"""Writes the synthetic model sweeps, start-up waveform and loop sweeps used by tests/test_datasheet.py."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
UNITS = 56
# untrimmed current of each corner against tt
SPREAD = {"tt": 1.0, "slow_cold": 0.93, "fast_hot": 1.06}


def output_na(corner, temp, vdd, code):
    return 100.0 * SPREAD[corner] * (1 - 0.001 * (temp - 27)) * (1 + 0.004 * (vdd - 3.3)) * (UNITS + code) / UNITS


def write_sweeps(folder):
    folder.mkdir(parents=True, exist_ok=True)
    temps = range(0, 71, 5)
    supplies = [round(2.2 + 0.1 * step, 1) for step in range(15)]
    for corner, spread in SPREAD.items():
        trimmed = round(UNITS / spread - UNITS)
        lines = ["part,temp_c,vdd_v,code,iout_na"]
        lines += [f"grid,{temp},{vdd},{trimmed},{output_na(corner, temp, vdd, trimmed):.4f}" for temp in temps for vdd in supplies]
        lines += [f"transfer,{temp},3.3,{code},{output_na(corner, temp, 3.3, code):.4f}" for temp in temps for code in range(-16, 16)]
        (folder / f"{corner}.csv").write_text("\n".join(lines) + "\n")


def write_ramp(path, ramp=10e-6, ready=40e-6, end=200e-6, step=1e-6):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" time i(vmeter0) i(vmeter1) i(vmeter2) i(vmeter3) v(rdy) v(vdd)"]
    for index in range(int(round(end / step)) + 1):
        moment = index * step
        vdd = 3.3 * min(moment / ramp, 1.0)
        currents = [100e-9 * (1 + 0.01 * output) * (1 - math.exp(-max(moment - ramp, 0) / 8e-6)) for output in range(4)]
        rdy = vdd if moment >= ready else 0.0
        lines.append(" ".join(f"{value:.9e}" for value in [moment, *currents, rdy, vdd]))
    path.write_text("\n".join(lines) + "\n")


def write_loops(folder):
    for corner, spread in SPREAD.items():
        if corner == "fast_hot":
            continue
        for temp in (0, 70):
            for vdd in (2.2, 3.6):
                for sample in (1, 2, 3):
                    sweep = folder / f"{corner}_temp_{temp}_vdd_{vdd}_sample_{sample}" / "loop.txt"
                    sweep.parent.mkdir(parents=True, exist_ok=True)
                    offset = 0.5 * spread - 0.0005 * temp + 0.01 * (sample - 2)
                    points = [vdd * index / 60 for index in range(61)]
                    sweep.write_text("".join(f"{vin:.6f} {offset + 0.12 * vin:.6f}\n" for vin in points))


if __name__ == "__main__":
    write_sweeps(HERE / "sweeps")
    write_ramp(HERE / "signoff" / "pietrim" / "spec" / "ramp" / "tt" / "ramp_0.txt")
    write_loops(HERE / "signoff" / "pietrim" / "spec" / "loop")
