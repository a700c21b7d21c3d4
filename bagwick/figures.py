"""Prints a bench's figures as 'name = value' lines from the files its deck wrote.

    python3 -m bagwick.figures sparam FILE.s2p
    python3 -m bagwick.figures noise FILE
    python3 -m bagwick.figures tone FILE
    python3 -m bagwick.figures two_tone FILE
"""

import sys

from . import measure, model_fit

READERS = {
    "sparam": lambda path: measure.sparam_figures(*measure.read_touchstone(path)),
    "noise": lambda path: measure.noise_figures(measure.read_columns(path, 2)),
    "tone": lambda path: measure.tone_figures(measure.read_columns(path, 2)),
    "two_tone": lambda path: model_fit.two_tone_figures(measure.read_columns(path, 4)),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in READERS:
        print(f"usage: python3 -m bagwick.figures {{{','.join(READERS)}}} FILE", file=sys.stderr)
        return 2
    try:
        figures = READERS[arguments[0]](arguments[1])
    except measure.InputError as error:
        print(f"bagwick.figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
