"""The runner reuses a job's result.json only when the same commit made it with the same inputs
(the job's arguments and the tracked sources); any other result is run again. A stand-in measure
counts its runs; nothing is simulated."""
import json
import subprocess

import pytest

from welkin import release, runner

COMMIT_A, COMMIT_B = "a" * 40, "b" * 40
TT = {"name": "tt", "lib": "tt", "vdd": 1.8, "temperature": 27, "label": "typical"}


def counted(corner, short, seed, lib_suffix, tag):
    """The stand-in measure: one line per run in runs.txt beside the cache (pool workers too)."""
    with open(runner.CHAR / "runs.txt", "a") as f:
        f.write(f"{tag}\n")
    return {"fake_vdd": corner["vdd"], "fake_seed": seed}


def _runs() -> list[str]:
    f = runner.CHAR / "runs.txt"
    return f.read_text().split() if f.exists() else []


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A cache in tmp_path, the stand-in measure and a source state the test sets."""
    monkeypatch.setattr(runner, "CHAR", tmp_path / "char")
    runner.CHAR.mkdir()
    monkeypatch.setitem(runner.MEASURES, "fake", f"{__name__}:counted")
    monkeypatch.setitem(runner.COST_S, "fake", 1.0)
    state = {"commit": COMMIT_A, "dirty": False, "diff": "0" * 16}
    monkeypatch.setattr(release, "source_state", lambda root=None: dict(state))
    return state


def _run(corner=TT, short=True, seed=None, lib_suffix="", tag="tt", rerun=False) -> bool:
    """Run the stand-in job through the cache; True when its result was reused."""
    n = len(_runs())
    _, _, data, _, cached = runner._job("fake", dict(corner), short, seed, lib_suffix, tag, rerun)
    assert cached == (len(_runs()) == n), "the cache said reused but the measure ran, or the reverse"
    assert data["figures"]["fake_vdd"] == corner["vdd"]
    return cached


def test_same_commit_and_inputs_reused(fake):
    assert not _run()
    assert _run() and _run()
    data = json.loads((runner.CHAR / "fake" / "tt" / "result.json").read_text())
    assert data["git"]["commit"] == COMMIT_A
    assert data["inputs"] == runner.inputs_hash(("fake", TT, True, None, "", "tt"), fake)
    assert _runs() == ["tt"]


def test_other_commit_not_reused(fake):
    assert not _run()
    fake["commit"] = COMMIT_B
    assert not _run()
    assert _run()
    fake["commit"] = COMMIT_A       # back: the result on file is B's
    assert not _run()


def test_changed_tracked_sources_not_reused(fake):
    """A dirty tree edited again (the same commit, another diff) runs again."""
    assert not _run()
    fake.update(dirty=True, diff="1" * 16)
    assert not _run()
    assert _run()


@pytest.mark.parametrize("other", [dict(corner={**TT, "vdd": 1.71}), dict(short=False), dict(seed=7),
                                   dict(lib_suffix="_mm")])
def test_other_inputs_not_reused(fake, other):
    """The same folder (measure, tag) asked with another corner, form, seed or library suffix."""
    assert not _run()
    assert not _run(**other)
    assert _run(**other)
    assert not _run()


def test_unrecorded_or_rerun_not_reused(fake):
    """A result with no inputs recorded (made before they were) runs again; so does --rerun."""
    assert not _run()
    f = runner.CHAR / "fake" / "tt" / "result.json"
    data = json.loads(f.read_text())
    del data["inputs"]
    f.write_text(json.dumps(data))
    assert not _run()
    assert not _run(rerun=True)
    assert _run()


def test_characterise_twice_in_a_session_reuses(fake, monkeypatch):
    """characterise called again at the same commit runs nothing (the tests call it several times
    in one session); at another commit it runs every job again."""
    jobs = [("fake", TT, True, None, "", "tt"), ("fake", {**TT, "name": "hot", "temperature": 85},
                                                 True, None, "", "hot"),
            ("fake", TT, True, 3, "_mm", "mc000")]
    monkeypatch.setattr(runner, "plan", lambda spec, short, only=None, condition=None: list(jobs))
    _, corners, mc = runner.characterise(short=True, quiet=True, jobs=2)
    assert sorted(_runs()) == ["hot", "mc000", "tt"]
    assert set(corners) == {"tt", "hot"} and mc == [{"fake_vdd": 1.8, "fake_seed": 3}]
    again = runner.characterise(short=True, quiet=True, jobs=2)
    assert len(_runs()) == 3 and again[1] == corners and again[2] == mc
    fake["commit"] = COMMIT_B
    runner.characterise(short=True, quiet=True, jobs=2)
    assert len(_runs()) == 6


def _git(d, *args):
    return subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=d, check=True,
                          capture_output=True, text=True).stdout


def test_source_state_follows_tracked_changes(tmp_path):
    """welkin.release.source_state: an edit of a tracked file changes it, as does a further edit;
    an edit under docs/ (a run rewrites the datasheet) and an untracked file do not."""
    _git(tmp_path, "init", "-q")
    (tmp_path / "docs").mkdir()
    (tmp_path / "a.py").write_text("x = 1\n")
    (tmp_path / "docs" / "d.md").write_text("d\n")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-q", "-m", "c")
    clean = release.source_state(tmp_path)
    assert clean["commit"] == _git(tmp_path, "rev-parse", "HEAD").strip() and not clean["dirty"]
    (tmp_path / "docs" / "d.md").write_text("e\n")
    (tmp_path / "new.py").write_text("y = 2\n")
    assert release.source_state(tmp_path) == clean
    (tmp_path / "a.py").write_text("x = 2\n")
    one = release.source_state(tmp_path)
    assert one["commit"] == clean["commit"] and one["dirty"] and one["diff"] != clean["diff"]
    (tmp_path / "a.py").write_text("x = 3\n")
    assert release.source_state(tmp_path)["diff"] not in (clean["diff"], one["diff"])
    (tmp_path / "a.py").write_text("x = 1\n")
    assert release.source_state(tmp_path) == clean
