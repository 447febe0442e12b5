import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECKS = ["hierarchy.sp", "order.sp", "continuation.sp", "stdcell.sp"]
LIMIT = 50_000  # bytes for any one case file

# cut copies keep the header, so their title still names this script
TRUNCATED = {
    "hierarchy.raw": "hierarchy_truncated.raw",
    "hierarchy_ascii.raw": "hierarchy_ascii_truncated.raw",
}


def simulate(deck):
    result = subprocess.run(["ngspice", "-b", deck], cwd=HERE, capture_output=True, text=True)
    if result.returncode != 0 or "error" in result.stdout.lower():
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit(f"ngspice failed on {deck}")


def truncate(source, target):
    blob = (HERE / source).read_bytes()
    start = blob.index(b"Binary:\n") + 8 if b"Binary:\n" in blob else blob.index(b"Values:\n") + 8
    (HERE / target).write_bytes(blob[:start + (len(blob) - start) // 2])


def main():
    for deck in DECKS:
        simulate(deck)
    for source, target in TRUNCATED.items():
        truncate(source, target)

    for path in sorted(HERE.glob("*.raw")):
        size = path.stat().st_size
        print(f"{path.name}: {size} bytes")
        if size > LIMIT:
            raise SystemExit(f"{path.name} is larger than {LIMIT} bytes")


if __name__ == "__main__":
    main()
