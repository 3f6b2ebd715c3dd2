"""Writes the synthetic broken-loop curves loop_*.txt used by tests/test_crossings.py."""


def write(name, curve, start=0.0, stop=1.2, step=0.0005):
    count = int(round((stop - start) / step)) + 1
    with open(name, "w") as handle:
        for index in range(count):
            vin = start + index * step
            handle.write(f"{vin:.6f} {curve(vin):.6f}\n")


if __name__ == "__main__":
    write("loop_one_crossing.txt", lambda vin: 0.5 + 0.2 * vin)
    write("loop_three_crossings.txt", lambda vin: vin - 8.0 * (vin - 0.1) * (vin - 0.3) * (vin - 0.7))
    write("loop_slope_0p6.txt", lambda vin: 0.6 + 0.6 * (vin - 0.6))
    write("loop_unstable_only.txt", lambda vin: 0.3 + 1.5 * (vin - 0.3))
