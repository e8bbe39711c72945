import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def add_argument(parser):
    parser.add_argument("--commit", help="commit of the run, named in the title (default: the tree's HEAD)")


def commit(args):
    """The run's commit for a plot's title, never a folder of the machine."""
    if args.commit:
        return args.commit
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit("no git commit names the run; give --commit")
    return result.stdout.strip()
