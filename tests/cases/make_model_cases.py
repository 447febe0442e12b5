import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from coqladder import model  # noqa: E402

USAGE = "usage: python3 tests/cases/make_model_cases.py RUN_FOLDER (a model bench run at tt in a sample)"


def rows(volts):
    return [f"{code} {volts[code]:.12g}" for code in range(model.CODES)]


def write(name, header, lines):
    (HERE / name).write_text("\n".join([header] + lines) + "\n")


def main(argv):
    """Copies one recorded run of the model bench and generates the cases made from it."""
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    run = Path(argv[0])
    record = json.loads((run / "elements.json").read_text())
    origin = f"corner {record['corner']}, sample seed {record['seed']}"

    # RECORDED
    recorded = (run / "sweep_gain1.txt").read_text().splitlines()
    write("model_recorded_gain1.txt", f"* recorded by benches/model.py, gain 1, {origin}", recorded)
    (HERE / "model_elements.json").write_text(json.dumps(
        {"origin": f"recorded by benches/model.py, {origin}", "converter": record["converter"]}, indent=1) + "\n")

    # MADE HERE
    converter = model.from_json(record["converter"])
    header = "* made by tests/cases/make_model_cases.py"
    equal = model.output_volts(model.with_equal_units(converter), 1)
    write("model_equal_units_gain1.txt", f"{header}: the recorded elements with every unit at their mean, gain 1",
          rows(equal))
    garbled = [line for line in recorded if line.strip()]
    garbled[200] = garbled[200].split()[0] + " 0.93x"
    write("model_garbled_gain1.txt", f"{header}: the recorded curve with code 200 unreadable", garbled)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
