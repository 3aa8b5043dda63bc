import math
import os
import sys

from mintrel.model_bench import bench


def main(environment=None):
    try:
        figures = bench(os.environ if environment is None else environment)
    except Exception as error:
        print(f"model: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
