"""python -m belowrail: the command list, the process count and the one-line errors (design review R2-14)."""
import os
from pathlib import Path
import subprocess
import sys

import pytest

from belowrail.__main__ import main
from belowrail.char import flow, independent, pool, spice
from belowrail.char.corners import factor_cells

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "lib/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"


@pytest.fixture(autouse=True)
def no_simulation(monkeypatch):
    # a command that got past its input checks would start ngspice: fail at once instead
    def run(deck, folder, *arguments, **options):
        raise AssertionError(f"ngspice started in {folder}")
    monkeypatch.setattr(spice, "run", run)


def one_line(capsys, command):
    """The stderr of a failed command: one line, no traceback."""
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1, lines
    assert lines[0].startswith(f"belowrail {command}: "), lines
    return lines[0]


def fake_netlists(folder, cells=("sg13g2_dfrbp_1",)):
    folder.mkdir(exist_ok=True)
    for cell in list(cells) + list(factor_cells()):
        (folder / f"{cell}.spice").touch()
    return folder


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """The jobs that char hands to the flow and to the independent check; nothing is simulated."""
    seen = {}

    def run(cells, corners, netlists, out, build, jobs=None, generator="", with_checks=False):
        seen["run"] = jobs
        return [], None

    def check_command(cells, corners, libraries, netlists, build, report, jobs=None, edge=False):
        seen["check"] = jobs
        return 0, {}

    monkeypatch.setattr(flow, "run", run)
    monkeypatch.setattr(independent, "check_command", check_command)
    monkeypatch.delenv("BELOWRAIL_JOBS", raising=False)
    netlists = fake_netlists(tmp_path / "netlists")

    def char(*extra):
        for check in ((), ("--check-constraints",)):
            arguments = ["char", "--corners", "typ_1p20V_25C", "--netlists", str(netlists),
                         "--build", str(tmp_path / "build"), *check, *extra]
            assert main(arguments) == 0
        return seen["run"], seen["check"]
    return char


# command list

def test_help_lists_reduce_with_its_purpose(capsys):
    with pytest.raises(SystemExit) as done:
        main(["--help"])
    assert done.value.code == 0
    shown = capsys.readouterr().out
    for command in ("char", "vth", "reduce"):
        assert f"    {command} " in shown, shown
    assert "Moments Preserving Reduction of SPEF nets" in shown


def test_reduce_keeps_its_own_parser(capsys):
    with pytest.raises(SystemExit) as done:
        main(["reduce", "--help"])
    assert done.value.code == 0
    assert capsys.readouterr().out.startswith("usage: belowrail reduce ")
    assert main(["reduce", str(CASES / "net_one_resistor.spef")]) == 0
    assert main(["reduce", str(CASES / "net_one_resistor.spef"), "--moments", "1"]) == 2


# process count

def test_default_is_the_affinity_set(monkeypatch, runs):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3, 5, 6})
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert pool.workers() == 3
    assert pool.Pool().jobs == 3
    assert runs() == (3, 3)


def test_jobs_one_is_taken(runs):
    assert runs("--jobs", "1") == (1, 1)


@pytest.mark.parametrize("value", ["0", "-2", "two", "1.5"])
@pytest.mark.parametrize("command", ["char", "vth"])
def test_jobs_below_one_or_not_a_count_is_refused(capsys, tmp_path, command, value):
    assert main([command, "--jobs", value, "--build", str(tmp_path)]) == 2
    line = one_line(capsys, command)
    assert "--jobs" in line and value in line
    assert not any(tmp_path.iterdir())


def test_environment_one_is_taken(monkeypatch, runs):
    monkeypatch.setenv("BELOWRAIL_JOBS", "1")
    assert pool.workers() == 1
    assert runs() == (1, 1)


@pytest.mark.parametrize("command", ["char", "vth"])
def test_environment_zero_is_refused(monkeypatch, capsys, tmp_path, command):
    monkeypatch.setenv("BELOWRAIL_JOBS", "0")
    with pytest.raises(pool.JobsError, match="BELOWRAIL_JOBS 0 is below 1"):
        pool.workers()
    assert main([command, "--build", str(tmp_path)]) == 2
    assert "BELOWRAIL_JOBS 0 is below 1" in one_line(capsys, command)


def test_pool_refuses_zero_and_takes_one():
    with pytest.raises(pool.JobsError, match="jobs 0 is below 1"):
        pool.Pool(0)
    assert pool.Pool(1).jobs == 1


# one-line errors of char

@pytest.mark.parametrize("check", [(), ("--check-constraints",)])
def test_unknown_corner_names_it_and_the_known_ones(monkeypatch, capsys, tmp_path, check):
    monkeypatch.setenv("BELOWRAIL_JOBS", "1")
    arguments = ["char", "--corners", "typ_1p20V_25C,tt_9p99V_25C", "--netlists", str(fake_netlists(tmp_path)),
                 "--build", str(tmp_path / "build"), "--libraries", str(tmp_path / "none"), *check]
    assert main(arguments) == 2
    line = one_line(capsys, "char")
    assert "unknown corner 'tt_9p99V_25C'" in line and "typ_1p20V_25C" in line
    # refused before the first corner ran
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("flags, edge", [(("--check-constraints",), False), (("--check-constraints", "--edge"), True)],
                         ids=["ci", "release"])
def test_edge_selects_the_release_check(monkeypatch, tmp_path, flags, edge):
    seen = []

    def check_command(cells, corners, libraries, netlists, build, report, jobs=None, edge=False):
        seen.append(edge)
        return 0, {}
    monkeypatch.setattr(independent, "check_command", check_command)
    assert main(["char", "--corners", "typ_1p20V_25C", "--jobs", "1", "--build", str(tmp_path / "build"), *flags]) == 0
    assert seen == [edge]


def test_edge_without_the_check_is_refused(monkeypatch, capsys, tmp_path):
    def run(*arguments, **options):
        raise AssertionError("char ran without --check-constraints")
    monkeypatch.setattr(flow, "run", run)
    monkeypatch.setattr(independent, "check_command", run)
    assert main(["char", "--edge", "--corners", "typ_1p20V_25C", "--jobs", "1", "--netlists",
                 str(fake_netlists(tmp_path / "netlists")), "--build", str(tmp_path / "build")]) == 2
    assert "--edge is the release mode of --check-constraints" in one_line(capsys, "char")


def test_missing_library_folder_names_it(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("BELOWRAIL_JOBS", "1")
    empty = tmp_path / "empty"
    empty.mkdir()
    assert main(["char", "--check-constraints", "--corners", "typ_1p20V_25C", "--libraries", str(empty),
                 "--build", str(tmp_path / "build"), "--report", str(tmp_path / "reports")]) == 2
    assert f"{empty / 'typ_1p20V_25C'}: 0 Liberty files" in one_line(capsys, "char")


def test_truncated_liberty_names_file_and_line(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("BELOWRAIL_JOBS", "1")
    text = LIBRARY.read_text().splitlines(keepends=True)
    truncated = tmp_path / "libraries/typ_1p20V_25C/sg13g2_belowrail_typ_1p20V_25C.lib"
    truncated.parent.mkdir(parents=True)
    truncated.write_text("".join(text[:len(text) // 2]))
    assert main(["char", "--check-constraints", "--corners", "typ_1p20V_25C", "--libraries",
                 str(tmp_path / "libraries"), "--build", str(tmp_path / "build"),
                 "--report", str(tmp_path / "reports")]) == 2
    line = one_line(capsys, "char")
    assert f"{truncated}: line " in line and "never closed" in line
    assert not (tmp_path / "reports").exists()


def test_entry_point_prints_one_line_and_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "belowrail", "char", "--corners", "tt_9p99V_25C"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2
    assert done.stderr.splitlines() == [done.stderr.strip()], done.stderr
    assert done.stderr.startswith("belowrail char: unknown corner 'tt_9p99V_25C'; known: ")


# one-line errors of vth

def test_vth_missing_netlist_names_it(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("BELOWRAIL_JOBS", "1")
    monkeypatch.chdir(tmp_path)
    corner_file = tmp_path / "corners.toml"
    assert main(["vth", "--build", str(tmp_path / "build"), "--corner-file", str(corner_file),
                 "--report", str(tmp_path / "vth.md")]) == 2
    line = one_line(capsys, "vth")
    assert str(tmp_path / "build/extracted/sg13g2_dfrbp_1.spice") in line
    assert not corner_file.exists()
