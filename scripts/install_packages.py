#!/usr/bin/env python3
import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NAME = re.compile(r"\s*([A-Za-z0-9][A-Za-z0-9._-]*)")
PIP = [sys.executable, "-m", "pip", "install", "--quiet", "--no-cache-dir", "--disable-pip-version-check"]


class PackageError(Exception):
    pass


def requirements(pyproject, extras):
    """The requirement strings of the project's dependencies and of the named extras."""
    pyproject = Path(pyproject)
    if not pyproject.is_file():
        raise PackageError(f"{pyproject} does not exist")
    try:
        project = tomllib.loads(pyproject.read_text()).get("project", {})
    except tomllib.TOMLDecodeError as error:
        raise PackageError(f"{pyproject} is not valid TOML: {error}") from None
    if not project.get("dependencies"):
        raise PackageError(f"{pyproject} lists no [project] dependencies")
    found = list(project["dependencies"])
    optional = project.get("optional-dependencies", {})
    for extra in extras:
        if extra not in optional:
            raise PackageError(f"{pyproject} has no optional dependencies named {extra!r}")
        found += optional[extra]
    return found


def module_name(requirement):
    match = NAME.match(requirement)
    if not match:
        raise PackageError(f"cannot read a package name from the requirement {requirement!r}")
    return match.group(1).lower().replace("-", "_")


def importable(module):
    # A fresh interpreter, so that a package installed a moment ago is seen the way the steps will see it.
    done = subprocess.run([sys.executable, "-c", f"import {module}"], cwd="/", capture_output=True, text=True)
    return done.returncode == 0


def missing(wanted):
    return [requirement for requirement in wanted if not importable(module_name(requirement))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Install the project's Python packages that cannot be imported.")
    parser.add_argument("--pyproject", type=Path, default=ROOT / "pyproject.toml")
    parser.add_argument("--extra", action="append", default=[], help="optional dependencies to include as well")
    parser.add_argument("--stamp", type=Path, required=True, help="file touched once every package imports")
    parser.add_argument("--pip", default=shlex.join(PIP), help="install command, given the requirements")
    args = parser.parse_args(argv)

    try:
        wanted = requirements(args.pyproject, args.extra)
        absent = missing(wanted)
        if absent:
            print(f"installing {' '.join(absent)}")
            if subprocess.run(shlex.split(args.pip) + absent).returncode != 0:
                raise PackageError(f"installing {' '.join(absent)} failed")
            still = missing(absent)
            if still:
                raise PackageError(f"{' '.join(still)} cannot be imported after installing")
    except PackageError as error:
        print(f"install_packages: {error}", file=sys.stderr)
        return 1

    args.stamp.parent.mkdir(parents=True, exist_ok=True)
    args.stamp.write_text("\n".join(wanted) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
