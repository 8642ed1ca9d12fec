import os
import sys

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))

from measure import banks  # noqa: E402


def main():
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "run.log")) as handle:
        text = handle.read()
    try:
        values = banks.figures(text)
    except ValueError as error:
        print(f"cap_banks: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
