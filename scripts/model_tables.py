"""Tables of the model's code sweeps, and the model's band curve for the datasheet's plot.

Run from the project root as `python3 scripts/model_tables.py build/model CORNER...` after
`make model-codes`. It prints a reStructuredText table and writes build/datasheet/model_band.csv
(corner, fout_hz, isrr_db at the table's code).
"""

import csv
import sys
from pathlib import Path

from catsy import model


def corner_rows(folder, corner):
    run = Path(folder) / f"codes-{corner}" / "spec" / "model_codes" / corner
    parameters = model.read_parameters(run / "parameters.json")
    try:
        with open(run / "sweep.csv") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"model_tables: {error}")
    if len(rows) != 8 * 9:
        raise SystemExit(f"model_tables: {run / 'sweep.csv'} holds {len(rows)} rows, not 72")
    return parameters, rows


def covered_range(rows):
    points = [float(row["fout_hz"]) for row in rows if row["covers"] == "1"]
    return f"{min(points) / 1e9:.2f} to {max(points) / 1e9:.2f}" if points else "none"


def main(argv):
    if len(argv) < 3:
        print("usage: model_tables.py FOLDER CORNER...", file=sys.stderr)
        return 2
    band = []
    lines = ["======= ==== ======== ====== ============ ============= ==================",
             "corner  code f0 (GHz) Q      worst isrr   least swing   covers (GHz)",
             "======= ==== ======== ====== ============ ============= =================="]
    for corner in argv[2:]:
        parameters, rows = corner_rows(argv[1], corner)
        for code in range(8):
            mine = [row for row in rows if int(row["code"]) == code]
            marker = "*" if code == parameters["code"] else " "
            lines.append(f"{corner:7s} {code}{marker}   {float(mine[0]['f0_hz']) / 1e9:8.3f} {parameters['tank_q']:6.2f} "
                         f"{min(float(row['isrr_db']) for row in mine):9.1f} dB "
                         f"{min(float(row['tank_mv']) for row in mine):10.0f} mV {covered_range(mine)}")
            if code == parameters["code"]:
                band += [(corner, row["fout_hz"], row["isrr_db"]) for row in mine]
    lines.append(lines[0])
    print("\n".join(lines))
    print("\n* the code of the datasheet's table at that corner; Q is the loaded Q at the table code's swing")
    out = Path("build/datasheet")
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "model_band.csv", "w") as handle:
        handle.write("corner,fout_hz,isrr_db\n")
        for row in band:
            handle.write(",".join(row) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
