"""Deck templates, the run check and ngspice runs."""

import io
import os
import re
import shutil
import signal
import subprocess
import threading
import time

import numpy as np
import pytest

from conftest import case
from koibis import kit, pads, runner, sweeps, tables

IN = pads.pad("sg13g2_IOPadIn")
OUT16 = pads.pad("sg13g2_IOPadOut16mA")
TIE_LINES = (".global sub!", "vsub sub! 0 0")


@pytest.fixture(scope="module")
def setup(kit_setup):
    root, corners, grid, netlist, standin = kit_setup
    return root, corners["typ"], grid, netlist, standin


# Fill the templates

def dc_values() -> dict:
    names = re.findall(r"\{\{(\w+)\}\}", (runner.DECKS / "dc_iv.sp").read_text())
    return {name: "1" for name in names}


def test_render_fills_every_value():
    assert "{{" not in runner.render("dc_iv.sp", dc_values())


def test_render_missing_value_raises():
    values = dc_values()
    del values["NETLIST"]
    with pytest.raises(runner.DeckError, match="NETLIST"):
        runner.render("dc_iv.sp", values)


def test_render_unused_value_raises():
    with pytest.raises(runner.DeckError, match="RLOAD"):
        runner.render("dc_iv.sp", dc_values() | {"RLOAD": "50"})


def test_render_unknown_template_raises():
    with pytest.raises(runner.DeckError):
        runner.render("no_such_deck.sp", {})


# Check the logs

CLEAN = case("ngspice_log_clean.txt").read_text()


def test_clean_log_passes():
    assert runner.check_log(CLEAN, 0) is None


@pytest.mark.parametrize("line, reason", [
    ('doAnalyses: TRAN:  Timestep too small; time = 7.1025e-09, timestep = 6.25e-24: trouble with node "x"',
     "Timestep too small"),
    ("Warning: singular matrix:  check node xpad.xleveldown.xsecondprot.sub!", "singular matrix"),
    ("Warning: spice3 gmin stepping failed", "gmin stepping failed"),
    ("Warning: source stepping failed", "source stepping failed"),
    ("Error: no such vector v(pda)", "error"),
    ("meas tran tpd trig v(c2p) val=0.6 rise=1 targ v(pad) val=1.65 rise=1 failed!", "failed measure"),
    ("Warning: redefinition of .subckt dcorner, ignored", "dcorner"),
])
def test_fault_in_log_fails(line, reason):
    failure = runner.check_log(CLEAN + line + "\n", 0, runner.STANDIN_NAMES)
    assert failure is not None
    assert reason.lower() in failure.lower(), failure


def test_nonzero_exit_fails():
    assert runner.check_log(CLEAN, 1) is not None


def test_standin_redefinition_passes_only_when_allowed():
    log = "Warning: redefinition of .subckt dantenna, ignored\n" + CLEAN
    assert runner.check_log(log, 0, runner.STANDIN_NAMES) is None
    assert runner.check_log(log, 0) is not None


# Find ngspice

TIED = case("deck_tied_resistor.sp").read_text()


@pytest.fixture
def narrow_path(tmp_path, monkeypatch):
    """A PATH of one empty folder, so that no ngspice is found."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", str(folder))
    return folder


def test_execute_without_ngspice_raises_tool_missing(tmp_path, narrow_path):
    folder = tmp_path / "run"
    with pytest.raises(runner.ToolMissing) as error:
        runner.execute(runner.Run("tied", folder, TIED, ("out.txt",)))
    print(f"execute: {error.value}")
    assert isinstance(error.value, runner.RunFailed)
    assert str(error.value) == runner.NGSPICE_MISSING
    assert "\n" not in str(error.value)
    assert not folder.exists()


def test_pool_without_ngspice_raises_tool_missing(tmp_path, narrow_path):
    runs = [runner.Run(f"tied_{n}", tmp_path / f"run_{n}", TIED, ("out.txt",)) for n in range(3)]
    stream = io.StringIO()
    with pytest.raises(runner.ToolMissing) as error:
        runner.Pool(jobs=2, stream=stream).run(runs, "tool")
    print(f"Pool.run: {error.value}")
    assert "\n" not in str(error.value)
    assert "ngspice" in str(error.value)
    # Check that no run started
    assert stream.getvalue() == ""
    assert not any(run.folder.exists() for run in runs)


def test_ngspice_that_cannot_start_raises_run_failed(tmp_path, narrow_path):
    (narrow_path / "ngspice").write_text(case("ngspice_not_a_program.txt").read_text())
    (narrow_path / "ngspice").chmod(0o755)
    with pytest.raises(runner.RunFailed) as error:
        runner.execute(runner.Run("tied", tmp_path / "run", TIED, ("out.txt",)))
    print(f"execute: {error.value}")
    assert not isinstance(error.value, runner.ToolMissing)
    assert "\n" not in str(error.value)
    assert str(error.value).startswith("tied: ngspice could not be started:")



def test_execute_without_the_kit_makes_no_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    folder = tmp_path / "run"
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        runner.execute(runner.Run("tied", folder, TIED, ("out.txt",)))
    assert not folder.exists()


# Tie sub! (design review R1)

@pytest.mark.parametrize("tie", [
    "",
    ".global sub!\n",
    "vsub sub! 0 0\n",
    ".global sub!\nvsub sub! 0 1\n",
])
def test_execute_refuses_an_untied_deck(tmp_path, tie):
    deck = case("deck_untied_resistor.sp").read_text().format(tie=tie)
    assert not runner.has_substrate_tie(deck)
    folder = tmp_path / "run"
    result = runner.execute(runner.Run("untied", folder, deck))
    assert not result.ok
    # The deck is refused before ngspice starts, so no folder is made.
    assert not folder.exists()


def fault_lines(log: str) -> list[str]:
    """The log lines that say why a run stopped, for the test's printout."""
    pattern = re.compile(r"too small|singular|stepping failed|aborted|error", re.I)
    return [line.strip()[-160:] for line in log.splitlines() if pattern.search(line)][:4]


def untie(deck: str) -> str:
    kept = [line for line in deck.splitlines() if line.strip().lower() not in TIE_LINES]
    assert len(kept) == len(deck.splitlines()) - 2
    return "\n".join(kept) + "\n"


def run_without_guard(deck: str, folder) -> tuple[str, int]:
    """execute's own steps, less the has_substrate_tie guard: deck and the kit's .spiceinit, ngspice -b."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copyfile(kit.spiceinit_path(), folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    environment.pop("SPICE_USERINIT_DIR", None)
    # The timeout guards the test suite only. The review saw an untied run on another pad never end.
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace", timeout=120)
    return done.stdout, done.returncode


def test_untied_dc_sweep_fails_the_run_check(setup):
    root, typ, grid, netlist, _ = setup
    run = sweeps.dc_run(IN, typ, "off", "pad", grid, netlist, root / "r1")
    tied = runner.execute(run)
    assert tied.ok, tied.failure

    log, code = run_without_guard(untie(run.deck), root / "r1_untied")
    failure = runner.check_log(log, code, run.redefinitions)
    print(f"untied: ngspice exited with {code}; run check: {failure}; {fault_lines(log)}")
    assert failure is not None
    assert "singular matrix" in log.lower()
    # The review saw ngspice exit 0 here with every point written: the log alone must still fail the run.
    assert runner.check_log(log, 0, run.redefinitions) is not None


def test_tied_off_current_is_monotonic_and_matches_fresh_points(setup):
    root, typ, grid, netlist, _ = setup
    result = runner.execute(sweeps.dc_run(IN, typ, "off", "pad", grid, netlist, root / "r1_off"))
    sweep = sweeps.parse_dc(result, "off", "pad", grid, typ.vcc)
    voltage, current = np.array(sweep.voltage), np.array(sweep.current)
    inside = (voltage >= -1e-9) & (voltage <= typ.vcc + 1e-9)
    assert np.all(np.diff(current[inside]) >= 0), current[inside]

    points = [0.1, 1.7, 3.2]
    run = sweeps.op_points_run(IN, typ, "off", points, netlist, root / "r1_op", "r1_op")
    fresh = sweeps.read_op_points(runner.execute(run), points)
    for v, value in zip(points, fresh):
        swept = current[tables.row_of(grid, v)]
        print(f"{v} V: sweep {swept:.4e} A, fresh .op {value:.4e} A")
        assert abs(swept - value) < 1e-9
        # The off current is under 1.3 nA here, so 1 nA alone would let a factor of 2 through.
        assert swept == pytest.approx(value, rel=0.02)


# Run Out16mA's rising transient at typ, the last sliver and the stand-in order (design review R4)

@pytest.fixture(scope="module")
def ramp_normal(setup):
    root, typ, _, netlist, standin = setup
    return runner.execute(sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_normal"))


def test_ramp_with_project_counts_passes(ramp_normal):
    assert ramp_normal.ok, ramp_normal.failure
    _, stop = sweeps.transient_counts(OUT16)
    time, _ = sweeps.read_wave(ramp_normal, stop, 4)
    assert time[-1] == pytest.approx(stop, rel=1e-6)


def assert_timestep_too_small(run, label):
    result = runner.execute(run)
    print(f"{label}: {result.failure}; {fault_lines(result.log)}")
    assert not result.ok
    assert "timestep too small" in result.log.lower()


def test_ramp_stopping_half_a_step_past_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_sliver", step_stop=(5e-12, 7.1025e-9))
    assert "tran 5e-12 7.1025e-09" in run.deck
    assert_timestep_too_small(run, "stop 7.1025 ns")


def test_ramp_without_standin_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_bare")
    include = f".include {standin}"
    lines = run.deck.splitlines()
    assert lines.count(include) == 1
    run.deck = "\n".join(line for line in lines if line != include) + "\n"
    assert_timestep_too_small(run, "no stand-in")


def test_ramp_with_kit_diodes_before_standin_fails(setup):
    root, typ, _, netlist, standin = setup
    run = sweeps.ramp_run(OUT16, typ, "rise", netlist, standin, root / "ramp_late")
    include = f".include {standin}"
    lines = [line for line in run.deck.splitlines() if line != include]
    dio = next(n for n, line in enumerate(lines) if re.match(r"\.lib\s+\S*cornerDIO\.lib\s+dio_tt\b", line))
    lines.insert(dio + 1, include)
    run.deck = "\n".join(lines) + "\n"
    result = runner.execute(run)
    why = runner.check_log(result.log, 0, run.redefinitions)
    print(f"kit's dio_tt first: {result.failure}; run check on the log: {why}; {fault_lines(result.log)}")
    assert re.search(r"redefinition of \.subckt dantenna", result.log, flags=re.I)
    assert not result.ok


# Run groups of runs in one flow

class FakeNgspice:
    """A stand-in for runner.execute that sleeps, records starts and ends, and reports a known CPU time."""

    def __init__(self, sleep=None, seconds=None, failures=None, before=None):
        self.sleep = sleep or {}  # run name -> s, 0.01 s when not given
        self.seconds = seconds or {}  # run name -> CPU s, 0 when not given
        self.failures = failures or {}  # run name -> reason
        self.before = before or {}  # run name -> action at the run's start
        self.events = []
        self.threads = set()
        self.lock = threading.Lock()

    def __call__(self, run):
        with self.lock:
            self.events.append(("start", run.name))
            self.threads.add(threading.current_thread())
        if run.name in self.before:
            self.before[run.name]()
        time.sleep(self.sleep.get(run.name, 0.01))
        with self.lock:
            self.events.append(("end", run.name))
        return runner.Result(run, self.failures.get(run.name), self.seconds.get(run.name, 0.0))

    def started(self):
        return [name for kind, name in self.events if kind == "start"]


def fake_runs(tmp_path, *names):
    return [runner.Run(name, tmp_path / name, TIED) for name in names]


def flow_threads():
    return [thread for thread in threading.enumerate() if thread.name.startswith("koibis-flow-")]


def test_flow_chains_a_group_made_in_a_callback(tmp_path):
    """A group given in a callback starts after every run of the group before it."""
    fake = FakeNgspice()
    flow = runner.Flow(jobs=4, stream=io.StringIO(), execute=fake)
    called = []

    def second(results):
        called.append(("second", [result.run.name for result in results]))

    def first(results):
        called.append(("first", [result.run.name for result in results]))
        flow.group(fake_runs(tmp_path, "d", "e"), then=second, label="second")

    flow.group(fake_runs(tmp_path, "a", "b", "c"), then=first, label="first")
    summary = flow.wait()
    print(f"events: {fake.events}")
    assert called == [("first", ["a", "b", "c"]), ("second", ["d", "e"])]
    last_end = max(fake.events.index(("end", name)) for name in "abc")
    first_start = min(fake.events.index(("start", name)) for name in "de")
    assert last_end < first_start
    assert summary.runs == 5 and summary.failed == 0
    assert not flow_threads()


def test_flow_calls_back_in_the_main_thread(tmp_path):
    """Callbacks run in the thread that called wait(), and runs in the workers."""
    fake = FakeNgspice()
    flow = runner.Flow(jobs=3, stream=io.StringIO(), execute=fake)
    threads = []
    for number in range(4):
        flow.group(fake_runs(tmp_path, f"g{number}a", f"g{number}b"),
                   then=lambda results: threads.append(threading.current_thread()), label=f"g{number}")
    flow.wait()
    assert threads == [threading.main_thread()] * 4
    assert threading.main_thread() not in fake.threads
    assert len(fake.threads) <= 3


def test_flow_priority_reorders_the_queue(tmp_path):
    """A lower priority overtakes runs given earlier; equal priorities keep the order given."""
    started, gate = threading.Event(), threading.Event()
    fake = FakeNgspice(before={"gate": lambda: (started.set(), gate.wait(10))})
    flow = runner.Flow(jobs=1, stream=io.StringIO(), execute=fake)

    # Hold the one worker in a run while the queue fills
    flow.group(fake_runs(tmp_path, "gate"), label="gate")
    assert started.wait(10)
    flow.group(fake_runs(tmp_path, "a", "b"), label="late", priority=1)
    flow.group(fake_runs(tmp_path, "c", "d"), label="early", priority=0)
    flow.group(fake_runs(tmp_path, "e"), label="plain", priority=1)
    flow.group(fake_runs(tmp_path, "f"), label="first", priority=-1)
    gate.set()
    flow.wait()
    print(f"order: {fake.started()}")
    assert fake.started() == ["gate", "f", "c", "d", "a", "b", "e"]


def test_flow_stops_on_a_callback_exception(tmp_path):
    """A callback's exception stops the queued runs and comes out of wait()."""
    fake = FakeNgspice(sleep={"b0": 0.1})
    flow = runner.Flow(jobs=1, stream=io.StringIO(), execute=fake)
    called = []

    def fail(results):
        raise ValueError("no tables from a")

    flow.group(fake_runs(tmp_path, "a"), then=fail, label="first")
    flow.group(fake_runs(tmp_path, "b0", "b1", "b2", "b3"), then=called.append, label="second", priority=1)
    flow.group(fake_runs(tmp_path, "c0"), then=called.append, label="third", priority=2)
    with pytest.raises(ValueError, match="no tables from a"):
        flow.wait()
    print(f"started: {fake.started()}")

    # Check that only the running run finished and that no worker is left
    assert fake.started() in (["a"], ["a", "b0"])
    assert [name for kind, name in fake.events if kind == "end"] == fake.started()
    assert called == []
    assert not flow_threads()
    with pytest.raises(RuntimeError):
        flow.group(fake_runs(tmp_path, "late"))


def test_flow_stops_on_a_keyboard_interrupt(tmp_path):
    """Ctrl-C in wait() lets the running run finish, starts no other and leaves no worker."""
    main = threading.main_thread().ident
    fake = FakeNgspice(sleep={"x": 0.6}, before={"x": lambda: signal.pthread_kill(main, signal.SIGINT)})
    flow = runner.Flow(jobs=1, stream=io.StringIO(), execute=fake)

    # Give x from a callback, so that the interrupt can only reach the main thread inside wait()
    flow.group(fake_runs(tmp_path, "a"), then=lambda results: flow.group(fake_runs(tmp_path, "x", "y", "z")))
    with pytest.raises(KeyboardInterrupt):
        flow.wait()
    print(f"events: {fake.events}")
    assert fake.events == [("start", "a"), ("end", "a"), ("start", "x"), ("end", "x")]
    assert not flow_threads()


def test_flow_reraises_an_execute_exception(tmp_path):
    """An exception in a worker's execute stops the flow and comes out of wait()."""
    def broken(run):
        raise runner.RunFailed(f"{run.name}: ngspice could not be started")

    flow = runner.Flow(jobs=2, stream=io.StringIO(), execute=broken)
    flow.group(fake_runs(tmp_path, "a", "b", "c"), then=lambda results: pytest.fail("called back"))
    with pytest.raises(runner.RunFailed, match="could not be started"):
        flow.wait()
    assert not flow_threads()


def test_flow_without_ngspice_raises_tool_missing(tmp_path, narrow_path):
    """The real execute's ToolMissing comes out of wait() before any run folder is made."""
    runs = [runner.Run(f"tied_{n}", tmp_path / f"run_{n}", TIED, ("out.txt",)) for n in range(3)]
    stream = io.StringIO()
    flow = runner.Flow(jobs=2, stream=stream)
    flow.group(runs, label="tool")
    with pytest.raises(runner.ToolMissing) as error:
        flow.wait()
    print(f"Flow.wait: {error.value}")
    assert str(error.value) == runner.NGSPICE_MISSING
    assert stream.getvalue() == ""
    assert not any(run.folder.exists() for run in runs)


def test_flow_gives_a_failed_run_to_its_callback(tmp_path):
    """A failed run reaches the callback as a failure, and the others still run."""
    fake = FakeNgspice(failures={"b": "Timestep too small"})
    stream = io.StringIO()
    flow = runner.Flow(jobs=2, stream=stream, execute=fake)
    seen = []
    flow.group(fake_runs(tmp_path, "a", "b", "c"), then=seen.extend, label="judge")
    summary = flow.wait()
    print(stream.getvalue())
    assert [(result.run.name, result.failure) for result in seen] == [
        ("a", None), ("b", "Timestep too small"), ("c", None)]
    assert summary.runs == 3 and summary.failed == 1
    assert re.search(r"^\[judge \d/3\] b 0\.0 s FAILED: Timestep too small$", stream.getvalue(), re.M)


def test_flow_calls_back_an_empty_group_from_wait(tmp_path):
    """A group of no runs is called back once, from wait()."""
    stream = io.StringIO()
    flow = runner.Flow(jobs=2, stream=stream, execute=FakeNgspice())
    seen = []
    flow.group([], then=lambda results: seen.append((results, threading.current_thread())), label="empty")
    assert seen == []
    summary = flow.wait()
    assert seen == [([], threading.main_thread())]
    assert (summary.runs, summary.core_seconds, summary.wall_seconds, summary.busy) == (0, 0.0, 0.0, 0.0)
    assert stream.getvalue().splitlines() == [
        "[empty] group of 0 runs done",
        "[flow] 0 runs, 0 failed, 0.0 core-s in 0.0 s wall on 2 cores, 0 % busy"]


def test_flow_refuses_a_repeated_name(tmp_path):
    """A run name given twice in one flow raises DeckError, and the refused group queues nothing."""
    fake = FakeNgspice()
    flow = runner.Flow(jobs=2, stream=io.StringIO(), execute=fake)
    flow.group(fake_runs(tmp_path, "a"))
    with pytest.raises(runner.DeckError, match="twice in one flow: a$"):
        flow.group(fake_runs(tmp_path, "b", "a"))
    with pytest.raises(runner.DeckError, match="twice in one flow: c$"):
        flow.group(fake_runs(tmp_path, "c", "c"))
    flow.group(fake_runs(tmp_path, "b", "c"))
    summary = flow.wait()
    assert sorted(fake.started()) == ["a", "b", "c"]
    assert summary.runs == 3


@pytest.mark.parametrize("jobs", [0, -2])
def test_flow_refuses_no_workers(jobs):
    """A flow of fewer than one worker is refused."""
    with pytest.raises(ValueError, match="at least one worker"):
        runner.Flow(jobs=jobs, execute=FakeNgspice())


@pytest.mark.parametrize("jobs, order, wall", [
    (2, ("long", "short"), 0.3),
    (2, ("short", "long"), 0.3),
    (1, ("long", "short"), 0.4),
    (1, ("short", "long"), 0.4),
])
def test_flow_summary_busy_share(tmp_path, jobs, order, wall):
    """Core-s of a known pair over the wall time from the first start to the last end, times the cores."""
    length = {"long": 0.3, "short": 0.1}
    fake = FakeNgspice(sleep=length, seconds=length)
    stream = io.StringIO()
    flow = runner.Flow(jobs=jobs, stream=stream, execute=fake)
    for name in order:
        flow.group(fake_runs(tmp_path, name), label=name)
    summary = flow.wait()
    print(stream.getvalue().splitlines()[-1])
    assert summary.core_seconds == pytest.approx(0.4)
    assert summary.core_seconds_by_label == pytest.approx(length)
    assert wall <= summary.wall_seconds < wall + 0.05
    assert summary.busy == summary.core_seconds / (summary.wall_seconds * jobs)
    assert summary.busy == pytest.approx(0.4 / (wall * jobs), rel=0.12)
    assert stream.getvalue().splitlines()[-1] == (
        f"[flow] 2 runs, 0 failed, 0.4 core-s in {summary.wall_seconds:.1f} s wall on {jobs} cores, "
        f"{summary.busy * 100:.0f} % busy")


def test_flow_progress_counts_runs_of_the_whole_flow(tmp_path):
    """Progress counts finished runs of all the runs planned so far, which grow as groups are given."""
    fake = FakeNgspice(seconds={"a": 1.25, "b": 2.0, "c": 0.5}, failures={"c": "a singular matrix"})
    stream = io.StringIO()
    flow = runner.Flow(jobs=1, stream=stream, execute=fake)
    flow.group(fake_runs(tmp_path, "a", "b"), label="characterise",
               then=lambda results: flow.group(fake_runs(tmp_path, "c"), label="judge"))
    flow.wait()
    print(stream.getvalue())
    assert stream.getvalue().splitlines()[:-1] == [
        "[characterise 1/2] a 1.2 s ok",
        "[characterise 2/2] b 2.0 s ok",
        "[characterise] group of 2 runs done",
        "[judge 3/3] c 0.5 s FAILED: a singular matrix",
        "[judge] group of 1 runs done",
    ]
    assert stream.getvalue().splitlines()[-1].startswith("[flow] 3 runs, 1 failed, 3.8 core-s in ")


# Run real decks in a flow

def divider_run(root, name: str, vin: float) -> runner.Run:
    deck = case("deck_divider.sp").read_text().format(name=name, vin=vin)
    return runner.Run(name, root / name, deck, ("out.txt",))


def test_flow_runs_real_decks(tmp_path):
    """Two ngspice runs in a chain, the second made from the first's output."""
    stream = io.StringIO()
    flow = runner.Flow(jobs=2, stream=stream)
    found = {}

    def second(results):
        found["second"] = sweeps.read_columns(results[0].output("out.txt"), 2)[0, 1]

    def first(results):
        found["first"] = sweeps.read_columns(results[0].output("out.txt"), 2)[0, 1]
        flow.group([divider_run(tmp_path, "divider_b", 4 * found["first"])], then=second, label="second")

    flow.group([divider_run(tmp_path, "divider_a", 2.0)], then=first, label="first")
    summary = flow.wait()
    print(stream.getvalue())
    assert found == pytest.approx({"first": 1.0, "second": 2.0})
    assert summary.runs == 2 and summary.failed == 0
    assert summary.core_seconds > 0 and summary.wall_seconds > 0
    assert set(summary.core_seconds_by_label) == {"first", "second"}
