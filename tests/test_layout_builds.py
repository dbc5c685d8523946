"""Two layout builds started at the same moment, each in its own copy of
the project, must both write their GDS files. IHP's PCell library writes
its preprocessed modules under fixed names in the temporary folder, so the
Makefile gives every layout script a folder of its own."""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ["build/gds/level_shifter.gds", "build/gds/if_clamp.gds"]


def copy_project(folder):
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "layout", folder / "layout")
    return folder


def test_two_builds_at_once(tmp_path):
    copies = [copy_project(tmp_path / name) for name in ("first", "second")]
    builds = [subprocess.Popen(["make", "--no-print-directory", *TARGETS], cwd=copy,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
              for copy in copies]
    logs = [build.communicate(timeout=600)[0] for build in builds]
    for copy, build, log in zip(copies, builds, logs):
        assert build.returncode == 0, log
        for target in TARGETS:
            assert (copy / target).stat().st_size > 0, f"{copy.name}: no {target}\n{log}"
        # each script's own folder is removed once its GDS is written
        assert not list((copy / "build" / "tmp").glob("layout.*")), log
