"""python -m dubsy <step>: the tool's steps that are not their own packages."""

import sys


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("size",):
        print("usage: python -m dubsy size --targets targets/mixer.yaml", file=sys.stderr)
        return 2
    from .size import cli
    return cli.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
