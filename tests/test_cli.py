"""Command errors on a missing tool or kit."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import case

ROOT = Path(__file__).resolve().parent.parent


def koibis(*args, env, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "koibis", *args], cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=300)


def narrowed_path(tmp_path, *tools):
    """A PATH that holds only the named tools of this machine."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    for tool in tools:
        found = shutil.which(tool)
        assert found, f"{tool} is not on this machine's PATH"
        (folder / tool).symlink_to(found)
    return str(folder)


def assert_one_line(done, *words):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0, done.stderr
    assert len(lines) == 1, done.stderr
    assert "Traceback" not in done.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.mark.parametrize("command", [["build", "--pads", "sg13g2_IOPadInOut4mA", "--variants", "faq"],
                                     ["study", "--pads", "sg13g2_IOPadInOut4mA", "--variants", "faq"]],
                         ids=["build", "study"])
def test_missing_ngspice_is_one_line(tmp_path, command):
    env = dict(os.environ, PATH=narrowed_path(tmp_path))
    done = koibis(*command, "--build", str(tmp_path / "build"), env=env)
    assert_one_line(done, "ngspice", "not on PATH")
    assert not (tmp_path / "build").exists()


def test_unset_pdk_root_is_one_line(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = koibis("build", "--pads", "sg13g2_IOPadInOut4mA", "--build", str(tmp_path / "build"), env=env)
    assert_one_line(done, "PDK_ROOT")


def test_pdk_root_without_the_kit_is_one_line(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = koibis("build", "--pads", "sg13g2_IOPadInOut4mA", "--build", str(tmp_path / "build"), env=env)
    assert_one_line(done, "ihp-sg13g2")


def test_judge_without_ngspice_is_one_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(case("header_comment_only.spice").read_text())
    env = dict(os.environ, PATH=narrowed_path(tmp_path), SIGNOFF_CORNER="typ", SIGNOFF_VDD="1.2",
               SIGNOFF_IOVDD="3.3", SIGNOFF_TEMP="25", SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "dir"),
               SIGNOFF_NETLIST=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi"))
    done = koibis("judge", "tables", env=env)
    assert_one_line(done, "ngspice")


def test_judge_outside_signoff_is_one_line():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = koibis("judge", "tables", env=env)
    assert_one_line(done, "SIGNOFF_")


def test_report_without_a_study_is_one_line(tmp_path):
    done = koibis("report", "--build", str(tmp_path / "nothing"), env=dict(os.environ))
    assert_one_line(done, "study.json")


def test_release_without_a_build_is_one_line(tmp_path):
    done = koibis("release", "--build", str(tmp_path / "nothing"), env=dict(os.environ))
    assert_one_line(done)


@pytest.mark.parametrize("target, tool", [("need-signoff", "signoff"), ("need-simulation", "ngspice")])
def test_make_stops_on_a_missing_tool(tmp_path, target, tool):
    env = dict(os.environ, PATH=narrowed_path(tmp_path, "make"))
    done = subprocess.run(["make", "-s", target], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert lines[0].startswith(f"koibis: {tool} is not on PATH"), done.stderr


def test_make_stops_on_a_missing_kit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    done = subprocess.run(["make", "-s", "need-simulation"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode != 0
    assert done.stderr.startswith("koibis: PDK_ROOT does not hold the ihp-sg13g2 kit"), done.stderr
