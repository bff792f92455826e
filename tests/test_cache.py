# ------------------------------------------------------------------------------
# tests/test_cache.py  Run cache keys, stored results and run_job reuse
# ------------------------------------------------------------------------------

import json
import os
import re

import pytest

from slipr import cache, characterise, spice
from slipr.cache import CacheError
from slipr.spice import SpiceError

DECK     = ".lib top.lib tt\n.include dut.sp\n.end\n"
NETLIST  = "R1 in out 1k\n"
REQUIRED = ["delay_rise"]

# Made-up kit: one sourcepath folder, one nested include, one OSDI file
SPICEINIT = """* made-up spiceinit
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models )
osdi '$PDK_ROOT/$PDK/osdi/device.osdi'
"""
TOP  = ".lib tt\n.lib mid.lib sect\n.endl\n"
MID  = ".lib sect\n.include \"leaf.inc\"\n.endl\n"
LEAF = ".model dleaf d is=1e-14\n"

# RC with one measure, run on the kit's .spiceinit
RC_DECK = """* slipr cache test: RC, one measure
Vin in 0 pwl(0 0 1n 0 1.1n 1)
.include dut.sp
C1 out 0 1p
.control
set num_threads=1
tran 10p 10n
meas tran delay_rise trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.endc
.end
"""


@pytest.fixture
def made_up(tmp_path, monkeypatch):
    """A .spiceinit, model folder and OSDI file under tmp_path; returns key arguments."""
    root = tmp_path / "pdk"
    models = root / "nokit" / "models"
    models.mkdir(parents=True)
    (models / "top.lib").write_text(TOP)
    (models / "mid.lib").write_text(MID)
    (models / "leaf.inc").write_text(LEAF)
    (root / "nokit" / "osdi").mkdir()
    (root / "nokit" / "osdi" / "device.osdi").write_bytes(b"\x7fELF device 1")
    spiceinit = tmp_path / ".spiceinit"
    spiceinit.write_text(SPICEINIT)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "45")
    return {"spiceinit": spiceinit, "env": {"PDK_ROOT": str(root), "PDK": "nokit"}}


def key_of(made_up, deck=DECK, netlist=NETLIST, required=REQUIRED, read=None):
    return cache.key(deck, {"dut.sp": netlist}, required, read, **made_up)


def rewrite(path, text):
    """New text with a later mtime, so the digest by mtime and size is read afresh."""
    status = path.stat()
    path.write_text(text)
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))


# ==============================================================================
# Key
# ==============================================================================

def test_key_equal_for_identical_inputs(made_up):
    first = key_of(made_up)
    assert re.fullmatch("[0-9a-f]{64}", first)
    assert key_of(made_up) == first


def test_key_follows_the_netlist(made_up):
    assert key_of(made_up, netlist="R1 in out 1.1k\n") != key_of(made_up)


def test_key_follows_the_deck_required_and_read(made_up):
    plain = key_of(made_up)
    assert key_of(made_up, deck=DECK.replace(".end", "* more\n.end")) != plain
    assert key_of(made_up, required=["delay_fall"]) != plain
    assert key_of(made_up, read="data.txt") != plain
    assert key_of(made_up, read=("data.txt",)) != key_of(made_up, read="data.txt")


def test_key_follows_the_spiceinit(made_up):
    plain = key_of(made_up)
    rewrite(made_up["spiceinit"], SPICEINIT + "option klu\n")
    assert key_of(made_up) != plain


def test_key_follows_a_nested_include(made_up):
    plain = key_of(made_up)
    leaf = made_up["spiceinit"].parent / "pdk" / "nokit" / "models" / "leaf.inc"
    rewrite(leaf, LEAF.replace("1e-14", "2e-14"))
    assert key_of(made_up) != plain


def test_key_follows_an_include_of_the_netlist(made_up):
    plain = key_of(made_up, netlist=NETLIST + ".include leaf.inc\n")
    leaf = made_up["spiceinit"].parent / "pdk" / "nokit" / "models" / "leaf.inc"
    rewrite(leaf, LEAF.replace("1e-14", "3e-14"))
    assert key_of(made_up, netlist=NETLIST + ".include leaf.inc\n") != plain


def test_key_follows_the_osdi_file(made_up):
    plain = key_of(made_up)
    osdi = made_up["spiceinit"].parent / "pdk" / "nokit" / "osdi" / "device.osdi"
    status = osdi.stat()
    osdi.write_bytes(b"\x7fELF device 2")
    os.utime(osdi, ns=(status.st_atime_ns, status.st_mtime_ns + 1_000_000_000))
    assert key_of(made_up) != plain


def test_key_follows_the_ngspice_version(made_up, monkeypatch):
    plain = key_of(made_up)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "46")
    assert key_of(made_up) != plain


def test_sourcepath_file_comes_before_the_including_folder(made_up, tmp_path):
    # ngspice 45 read the sourcepath's file in a probe with both present
    models = tmp_path / "pdk" / "nokit" / "models"
    other = tmp_path / "other"
    other.mkdir()
    (other / "outer.lib").write_text(".include leaf.inc\n")
    (other / "leaf.inc").write_text(LEAF)
    deck = f".include {other / 'outer.lib'}\n.end\n"
    plain = key_of(made_up, deck=deck)
    rewrite(other / "leaf.inc", LEAF.replace("1e-14", "5e-14"))
    assert key_of(made_up, deck=deck) == plain
    rewrite(models / "leaf.inc", LEAF.replace("1e-14", "6e-14"))
    assert key_of(made_up, deck=deck) != plain


def test_comment_and_section_lines_read_no_file(made_up):
    deck = "* .include absent.inc\n.lib tt\n.endl\n" + DECK
    assert [name for name, _ in cache.models(deck, {"dut.sp": NETLIST}, **made_up)] == \
        ["top.lib", "mid.lib", "leaf.inc"]


def test_missing_include_fails(made_up):
    with pytest.raises(CacheError, match="absent.inc"):
        key_of(made_up, netlist=NETLIST + ".include absent.inc\n")


def test_missing_nested_include_fails(made_up, tmp_path):
    (tmp_path / "pdk" / "nokit" / "models" / "leaf.inc").unlink()
    with pytest.raises(CacheError, match="leaf.inc"):
        key_of(made_up)


def test_missing_osdi_file_fails(made_up, tmp_path):
    (tmp_path / "pdk" / "nokit" / "osdi" / "device.osdi").unlink()
    with pytest.raises(CacheError, match="device.osdi"):
        key_of(made_up)


def test_unset_variable_fails(made_up):
    with pytest.raises(CacheError, match="PDK_ROOT"):
        cache.key(DECK, {"dut.sp": NETLIST}, REQUIRED, None, spiceinit=made_up["spiceinit"],
                  env={"PDK": "nokit"})


def test_missing_spiceinit_fails(made_up, tmp_path):
    with pytest.raises(CacheError, match="spiceinit"):
        cache.key(DECK, {"dut.sp": NETLIST}, REQUIRED, None, spiceinit=tmp_path / "absent",
                  env=made_up["env"])


# ==============================================================================
# Store
# ==============================================================================

RESULTS = {"delay_rise": 6.93e-10, "_attempts": 1, "_retries": [], "_seconds": 0.25}


def test_stored_results_read_back(tmp_path):
    key = "ab" + "0" * 62
    path = cache.store(tmp_path, key, RESULTS)
    assert path == tmp_path / "ab" / f"{key}.json"
    assert cache.read(tmp_path, key) == RESULTS
    assert os.listdir(tmp_path / "ab") == [f"{key}.json"]


def test_absent_key_reads_none(tmp_path):
    assert cache.read(tmp_path, "cd" + "0" * 62) is None


def test_store_stopped_before_the_rename_leaves_nothing(tmp_path, monkeypatch):
    def stopped(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(cache.os, "replace", stopped)
    with pytest.raises(KeyboardInterrupt):
        cache.store(tmp_path, "ef" + "0" * 62, RESULTS)
    assert os.listdir(tmp_path / "ef") == []


@pytest.mark.parametrize("text", ["{\"key\": \"ab", "[1, 2]", "\xff\xfe",
                                  json.dumps({"key": "ab" + "1" * 62, "results": RESULTS}),
                                  json.dumps({"key": "ab" + "0" * 62, "results": [1]})])
def test_garbled_stored_file_fails(tmp_path, text):
    key = "ab" + "0" * 62
    path = tmp_path / "ab" / f"{key}.json"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(CacheError):
        cache.read(tmp_path, key)


# ==============================================================================
# run_job with a cache folder
# ==============================================================================

class Recorder:
    """Deck maker that records each call."""

    def __init__(self):
        self.calls = []

    def __call__(self, window_scale=1.0, method="trap"):
        self.calls.append((window_scale, method))
        return f"* deck {window_scale} {method}\n"


def scripted(monkeypatch, outcomes):
    """spice.run that raises or returns each outcome in turn; returns the folders run."""
    queue, folders = list(outcomes), []

    def run(folder, deck, files, required, keep=False, read=None):
        folders.append(folder)
        outcome = queue.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return dict(outcome)

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(cache, "ngspice_version", lambda: "45")
    return folders


def job(tmp_path, **extra):
    return dict({"name": "cell arc slew 1", "points": 1, "folder": str(tmp_path / "run"),
                 "files": {"dut.sp": NETLIST}, "required": REQUIRED, "keep": False,
                 "make": Recorder(), "cache": str(tmp_path / "cache")}, **extra)


def test_second_run_reads_the_first(tmp_path, monkeypatch):
    folders = scripted(monkeypatch, [{"delay_rise": 6.93e-10}])
    first = characterise.run_job(job(tmp_path))
    second = characterise.run_job(job(tmp_path))
    assert len(folders) == 1
    assert first["_cached"] is False and second["_cached"] is True
    assert second["delay_rise"] == first["delay_rise"]
    assert second["_seconds"] == first["_seconds"]


def test_retried_run_stored_under_its_first_deck(tmp_path, monkeypatch):
    timestep = SpiceError("run", "ngspice reported in deck.log: Timestep too small", timestep=True)
    folders = scripted(monkeypatch, [timestep, {"delay_rise": 6.93e-10}])
    first = characterise.run_job(job(tmp_path))
    again = job(tmp_path)
    second = characterise.run_job(again)
    assert len(folders) == 2
    assert again["make"].calls == [(1.0, "trap")]
    assert second["_record"] == first["_record"]
    assert second["_retries"] == first["_retries"] and len(second["_retries"]) == 1


def test_failed_run_stores_nothing(tmp_path, monkeypatch):
    scripted(monkeypatch, [SpiceError("run", "ngspice reported in deck.log: singular matrix")])
    with pytest.raises(SpiceError):
        characterise.run_job(job(tmp_path))
    assert not (tmp_path / "cache").exists() or not any((tmp_path / "cache").rglob("*"))


def test_job_without_cache_unchanged(tmp_path, monkeypatch):
    scripted(monkeypatch, [{"delay_rise": 6.93e-10}])
    one = job(tmp_path)
    del one["cache"]
    results = characterise.run_job(one)
    assert "_cached" not in results
    assert not (tmp_path / "cache").exists()


def test_data_files_read_back_as_run(tmp_path, monkeypatch):
    scripted(monkeypatch, [{"delay_rise": 6.93e-10, "_file": ("a\n", "b\n")}])
    read = ("a.txt", "b.txt")
    first = characterise.run_job(job(tmp_path, read=read))
    second = characterise.run_job(job(tmp_path, read=read))
    assert second["_cached"] is True
    assert second["_file"] == first["_file"] == ("a\n", "b\n")


def test_stored_result_without_a_required_measure_fails(tmp_path, monkeypatch):
    scripted(monkeypatch, [{"delay_rise": 6.93e-10}])
    one = job(tmp_path)
    characterise.run_job(one)
    (path,) = (tmp_path / "cache").rglob("*.json")
    stored = json.loads(path.read_text())
    del stored["results"]["delay_rise"]
    path.write_text(json.dumps(stored))
    with pytest.raises(CacheError, match="delay_rise"):
        characterise.run_job(job(tmp_path))


@pytest.mark.spice
def test_real_run_simulated_once(tmp_path, monkeypatch):
    runs = []
    real = spice.run

    def counted(*args, **kwargs):
        runs.append(args[0])
        return real(*args, **kwargs)

    monkeypatch.setattr(spice, "run", counted)
    base = {"name": "rc", "points": 1, "files": {"dut.sp": NETLIST}, "required": REQUIRED,
            "keep": False, "make": characterise._Fixed(RC_DECK), "cache": str(tmp_path / "cache")}
    first = characterise.run_job(dict(base, folder=str(tmp_path / "first")))
    second = characterise.run_job(dict(base, folder=str(tmp_path / "second")))
    assert len(runs) == 1
    assert first["_cached"] is False and second["_cached"] is True
    assert 0.5e-9 < first["delay_rise"] < 1.0e-9
    assert second["delay_rise"] == first["delay_rise"]
    assert not (tmp_path / "second").exists()


@pytest.mark.spice
def test_real_run_that_fails_stores_nothing(tmp_path):
    one = {"name": "rc", "points": 1, "folder": str(tmp_path / "run"),
           "files": {"dut.sp": NETLIST}, "required": REQUIRED + ["delay_fall"], "keep": False,
           "make": characterise._Fixed(RC_DECK), "cache": str(tmp_path / "cache")}
    with pytest.raises(SpiceError) as caught:
        characterise.run_job(one)
    assert caught.value.missing is True
    assert not any((tmp_path / "cache").rglob("*"))


# ==============================================================================
# Budget
# ==============================================================================

def test_budget_keeps_cached_decks_apart():
    jobs = [{"name": "a", "points": 6}, {"name": "b", "points": 6}, {"name": "c", "points": 1}]
    results = [{"_attempts": 1, "_seconds": 1.0, "_retries": [], "_cached": False},
               {"_attempts": 2, "_seconds": 30.0, "_retries": ["gear integration after: x"],
                "_cached": True},
               {"_attempts": 1, "_seconds": 0.5, "_retries": []}]
    budget = characterise.run_budget(jobs, results, ["arc", "arc", "capacitance c2p"], 2.5)
    assert budget["parts"]["arc"] == {"decks": 2, "runs": 12, "attempts": 1, "core_s": 1.0,
                                      "cached": 1, "cached_core_s": 30.0}
    assert (budget["core_s"], budget["cached"], budget["cached_core_s"]) == (1.5, 1, 30.0)
    assert budget["retries"] == [{"deck": "b", "retry": "gear integration after: x",
                                  "cached": True}]
    text = characterise.runs_report("cell", "corner", budget)
    assert "core-seconds            1.50" in text
    assert "decks read from cache   1" in text
    assert "cached core-seconds     30.00" in text
    assert "b: gear integration after: x (read from cache)" in text
