import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
RULES = os.path.join(HERE, "..", "layout", "rules.py")

ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


# CASES
# Each case is a list of (layer, x1, y1, x2, y2) in um on a 1 nm database unit.
def nplus_and_tie(dx, dy):
    tie = [(ACTIV, dx, dy, dx + 1, dy + 1), (PSD, dx - 0.2, dy - 0.2, dx + 1.2, dy + 1.2),
           (CONT, dx + 0.42, dy + 0.42, dx + 0.58, dy + 0.58)]
    return [(ACTIV, -1, -1, 0, 0)] + tie


def lines(layer, width, gap, length, vertical):
    shapes = [(layer, 0, 0, width, length), (layer, width + gap, 0, width + gap + 0.2, length)]
    if vertical:
        return shapes
    return [(layer, y1, x1, y2, x2) for layer, x1, y1, x2, y2 in shapes]


CASES = [
    # name, shapes, expected exit code, figure, value
    ("latchup_at_limit", nplus_and_tie(19.0, -1), 0, "lu_b_worst_um", 20.0),
    ("latchup_over_in_x", nplus_and_tie(19.005, -1), 1, "lu_b_worst_um", 20.005),
    ("latchup_over_in_y", nplus_and_tie(-1, 19.005), 1, "lu_b_worst_um", 20.005),
    ("metal1_at_limit", lines(METAL1, 0.305, 0.22, 5, True), 0, "metal1_wider_0p3_run_1_space_um", 0.22),
    ("metal1_under_in_x", lines(METAL1, 0.305, 0.215, 5, True), 1, "metal1_wider_0p3_run_1_space_um", 0.215),
    ("metal1_under_in_y", lines(METAL1, 0.305, 0.215, 5, False), 1, "metal1_wider_0p3_run_1_space_um", 0.215),
    ("metal1_narrow_line", lines(METAL1, 0.3, 0.18, 5, True), 0, None, None),
    ("metal1_short_run", lines(METAL1, 0.305, 0.18, 1.0, True), 0, None, None),
    ("metal2_at_limit", lines(METAL2, 0.395, 0.24, 5, False), 0, "metal2_wider_0p39_run_1_space_um", 0.24),
    ("metal2_under", lines(METAL2, 0.395, 0.235, 5, False), 1, "metal2_wider_0p39_run_1_space_um", 0.235),
    ("metal2_wide_at_limit", lines(METAL2, 10.005, 0.6, 10.005, True), 0, "metal2_wider_10_run_10_space_um", 0.6),
    ("metal2_wide_under", lines(METAL2, 10.005, 0.595, 10.005, True), 1, "metal2_wider_10_run_10_space_um", 0.595),
    ("topmetal2_at_limit", lines(TOPMETAL2, 5.005, 5.0, 50.005, True), 0, "topmetal2_wider_5_run_50_space_um", 5.0),
    ("topmetal2_under", lines(TOPMETAL2, 5.005, 4.995, 50.005, True), 1, "topmetal2_wider_5_run_50_space_um", 4.995),
]


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def run(path):
    result = subprocess.run([sys.executable, RULES, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


# RUNS
passed = failed = 0
with tempfile.TemporaryDirectory() as folder:
    checks = []
    for name, shapes, code, figure, value in CASES:
        path = os.path.join(folder, name + ".gds")
        write(path, shapes)
        checks.append((name, path, code, figure, value))

    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "w") as handle:
        handle.write("this is no GDS stream\n")
    checks.append(("garbled_file", garbled, 2, None, None))
    checks.append(("missing_file", os.path.join(folder, "missing.gds"), 2, None, None))

    for name, path, code, figure, value in checks:
        got_code, output = run(path)
        ok = got_code == code
        said = f"exit {got_code}, expected {code}"
        if figure is not None:
            match = re.search(rf"^{figure} = (\S+)$", output, re.M)
            got = float(match.group(1)) if match else None
            ok = ok and got is not None and abs(got - value) <= 0.0005
            said += f"; {figure} = {got}, expected {value}"
        passed += ok
        failed += not ok
        print(f"{'ok' if ok else 'FAIL':4} {name:22} {said}")

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
