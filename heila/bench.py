"""Run one bench deck outside signoff, for block work"""

import argparse
import sys
from pathlib import Path

from heila import sim

CELLS = ["heila_bias", "heila_gm", "heila_dac", "heila_buf"]


def compose(deck_text, corner, seed=1, mismatch=False, params=()):
    """Put the corner header and the project's cells after the title line."""
    title, _, body = deck_text.partition("\n")
    cells = [name for name in CELLS if (sim.ROOT / "spice" / f"{name}.spice").exists()]
    extra = "".join(f".param {name}={value}\n" for name, value in params)
    return (title + "\n" + sim.header(corner, mismatch=mismatch, seed=seed)
            + sim.include_cells(*cells) + extra + body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(sim.CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck)
    params = [tuple(item.split("=", 1)) for item in args.param]
    folder = Path(args.out or f"build/bench/{deck.stem}/{args.corner}")
    log = sim.run(compose(deck.read_text(), args.corner, args.seed, args.mismatch, params),
                  folder, deck.stem)
    for name, value in sim.figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
