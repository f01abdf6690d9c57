"""Post-processing of a plain bench deck, run by signoff after the deck in its run folder."""

import argparse
import os
import sys
from pathlib import Path

from hulref.run import POSTS, RUN_LOG, RunError, format_figure, parse_figures, read_data


def post(kind, folder, posts=POSTS):
    if kind not in posts:
        raise RunError(f"unknown post-processing '{kind}', expected one of {', '.join(posts)}")
    data_name, function = posts[kind]
    folder = Path(folder)
    log = folder / RUN_LOG
    if not log.is_file():
        raise RunError(f"run log {log} does not exist")
    figures = parse_figures(log.read_text(errors="replace").splitlines())
    return function(figures, read_data(folder / data_name))


def main(argv=None, posts=POSTS, prog="hulref.post"):
    parser = argparse.ArgumentParser(prog=f"python3 -m {prog}")
    parser.add_argument("kind", choices=sorted(posts))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise RunError("no run folder: give --folder or set SIGNOFF_DIR")
        results = post(args.kind, folder, posts)
    except RunError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
