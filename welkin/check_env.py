"""Fail in one line when the kit or a tool is missing."""
from welkin.kit import main_guard, model_lib, tool


@main_guard
def main():
    model_lib()
    for t in ("ngspice",):
        tool(t)


if __name__ == "__main__":
    main()
