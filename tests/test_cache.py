# ------------------------------------------------------------------------------
# tests/test_cache.py  Run cache keys, digests, signing and run_job reuse
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from slipr import cache, characterise, cli, spice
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


def signed(results):
    """Digest of stored results, as the cache's readers ask it"""
    return hashlib.sha256(json.dumps(results, sort_keys=True, allow_nan=False).encode()).hexdigest()


def aside_of(folder, path, number=1):
    return Path(folder) / "aside" / f"{path.name}.{number}"


def stderr_lines(capsys):
    return [line for line in capsys.readouterr().err.splitlines() if line.strip()]


KEY = "ab" + "0" * 62


@pytest.mark.parametrize("text, why", [
    ("{\"key\": \"ab", "not JSON"),
    ("[1, 2]", "not a stored result"),
    ("\xff\xfe", "not JSON"),
    (json.dumps({"key": "ab" + "1" * 62, "digest": signed(RESULTS), "results": RESULTS}),
     "another key"),
    (json.dumps({"key": KEY, "digest": signed([1]), "results": [1]}), "no results"),
    (json.dumps({"key": KEY, "results": RESULTS}), "no digest"),
    (json.dumps({"key": KEY, "digest": None, "results": RESULTS}), "digest"),
    (json.dumps({"key": KEY, "digest": signed(RESULTS)[::-1], "results": RESULTS}), "digest"),
], ids=["cut", "list", "bytes", "other_key", "results_list", "unsigned", "null_digest",
        "wrong_digest"])
def test_garbled_stored_file_moved_aside(tmp_path, capsys, text, why):
    path = tmp_path / "ab" / f"{KEY}.json"
    path.parent.mkdir()
    path.write_text(text)
    assert cache.read(tmp_path, KEY) is None
    assert not path.exists()
    assert aside_of(tmp_path, path).read_text() == text
    (line,) = stderr_lines(capsys)
    assert str(path) in line and why in line and str(aside_of(tmp_path, path)) in line


def test_file_not_utf8_moved_aside(tmp_path, capsys):
    path = tmp_path / "ab" / f"{KEY}.json"
    path.parent.mkdir()
    path.write_bytes(b"\xff\xfe{}")
    assert cache.read(tmp_path, KEY) is None
    assert aside_of(tmp_path, path).read_bytes() == b"\xff\xfe{}"
    (line,) = stderr_lines(capsys)
    assert str(path) in line and "not JSON" in line


def test_stored_result_carries_its_digest(tmp_path):
    path = cache.store(tmp_path, KEY, RESULTS)
    stored = json.loads(path.read_text())
    assert stored["key"] == KEY
    assert stored["digest"] == signed(RESULTS)


@pytest.mark.parametrize("towards", [math.inf, -math.inf])
def test_one_ulp_change_caught(tmp_path, capsys, towards):
    path = cache.store(tmp_path, KEY, RESULTS)
    value = RESULTS["delay_rise"]
    moved = math.nextafter(value, towards)
    assert repr(moved) != repr(value) and repr(value) in path.read_text()
    path.write_text(path.read_text().replace(repr(value), repr(moved)))
    assert cache.read(tmp_path, KEY) is None
    assert aside_of(tmp_path, path).exists()
    assert len(stderr_lines(capsys)) == 1


def test_aside_keeps_every_earlier_file(tmp_path, capsys):
    path = tmp_path / "ab" / f"{KEY}.json"
    path.parent.mkdir()
    for text in ("first", "second", "third"):
        path.write_text(text)
        assert cache.read(tmp_path, KEY) is None
    assert [aside_of(tmp_path, path, n).read_text() for n in (1, 2, 3)] == \
        ["first", "second", "third"]
    assert len(stderr_lines(capsys)) == 3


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


def test_stored_result_without_a_required_measure_simulated_again(tmp_path, monkeypatch,
                                                                  capsys):
    folders = scripted(monkeypatch, [{"delay_rise": 6.93e-10}, {"delay_rise": 6.93e-10}])
    characterise.run_job(job(tmp_path))
    (path,) = (tmp_path / "cache").rglob("*.json")
    stored = json.loads(path.read_text())
    del stored["results"]["delay_rise"]
    stored["digest"] = signed(stored["results"])
    path.write_text(json.dumps(stored))
    again = characterise.run_job(job(tmp_path))
    assert len(folders) == 2 and again["delay_rise"] == 6.93e-10
    (line,) = stderr_lines(capsys)
    assert str(path) in line and "delay_rise" in line
    assert aside_of(tmp_path / "cache", path).exists()


def tampered(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_changed_digit_simulated_again(tmp_path, monkeypatch, capsys):
    folders = scripted(monkeypatch, [{"delay_rise": 6.93e-10}, {"delay_rise": 6.93e-10}])
    characterise.run_job(job(tmp_path))
    (path,) = (tmp_path / "cache").rglob("*.json")
    tampered(path, "6.93e-10", "6.98e-10")
    bad = path.read_text()
    again = characterise.run_job(job(tmp_path))

    # Clean result, simulated again, one line naming the file
    assert len(folders) == 2
    assert again["delay_rise"] == 6.93e-10 and again["_cached"] is False
    (line,) = stderr_lines(capsys)
    assert str(path) in line
    assert aside_of(tmp_path / "cache", path).read_text() == bad

    # Fresh entry signed and read back
    stored = json.loads(path.read_text())
    assert stored["digest"] == signed(stored["results"])
    assert characterise.run_job(job(tmp_path))["_cached"] is True
    assert len(folders) == 2


def test_garbled_file_simulated_again(tmp_path, monkeypatch, capsys):
    folders = scripted(monkeypatch, [{"delay_rise": 6.93e-10}, {"delay_rise": 6.93e-10}])
    characterise.run_job(job(tmp_path))
    (path,) = (tmp_path / "cache").rglob("*.json")
    path.write_text("{\"key\": \"" + path.stem[:20])
    again = characterise.run_job(job(tmp_path))
    assert len(folders) == 2
    assert again["delay_rise"] == 6.93e-10 and again["_cached"] is False
    (line,) = stderr_lines(capsys)
    assert str(path) in line
    assert aside_of(tmp_path / "cache", path).exists()
    stored = json.loads(path.read_text())
    assert stored["digest"] == signed(stored["results"])


def test_unsigned_entry_read_before_signing_simulated_again(tmp_path, monkeypatch, capsys):
    folders = scripted(monkeypatch, [{"delay_rise": 6.93e-10}, {"delay_rise": 6.93e-10}])
    characterise.run_job(job(tmp_path))
    (path,) = (tmp_path / "cache").rglob("*.json")
    stored = json.loads(path.read_text())
    unsigned = json.dumps({"key": stored["key"], "results": stored["results"]})
    path.write_text(unsigned)
    again = characterise.run_job(job(tmp_path))
    assert len(folders) == 2 and again["_cached"] is False
    (line,) = stderr_lines(capsys)
    assert str(path) in line and "no digest" in line
    assert aside_of(tmp_path / "cache", path).read_text() == unsigned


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
# Signing entries stored before the digest
# ==============================================================================

def old_entry(folder, key, results=RESULTS):
    """An entry as stored before the digest"""
    path = Path(folder) / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "results": results}))
    return path


def test_sign_signs_old_entries_once(tmp_path, capsys):
    olds = [old_entry(tmp_path, f"{n:02x}" + "0" * 62, dict(RESULTS, delay_rise=n * 1e-10))
            for n in range(1, 4)]
    cache.store(tmp_path, "ff" + "0" * 62, RESULTS)
    assert cache.sign(tmp_path) == {"signed": 3, "already": 1, "aside": 0}
    for n, path in enumerate(olds, 1):
        stored = json.loads(path.read_text())
        assert stored["digest"] == signed(stored["results"])
        assert cache.read(tmp_path, path.stem) == dict(RESULTS, delay_rise=n * 1e-10)
    assert cache.sign(tmp_path) == {"signed": 0, "already": 4, "aside": 0}
    assert stderr_lines(capsys) == []
    assert not (tmp_path / "aside").exists()


def test_sign_moves_a_wrong_digest_aside(tmp_path, capsys):
    path = cache.store(tmp_path, KEY, RESULTS)
    tampered(path, repr(RESULTS["delay_rise"]), repr(math.nextafter(RESULTS["delay_rise"], 0)))
    bad = path.read_text()
    assert cache.sign(tmp_path) == {"signed": 0, "already": 0, "aside": 1}
    assert not path.exists()
    assert aside_of(tmp_path, path).read_text() == bad
    (line,) = stderr_lines(capsys)
    assert str(path) in line and "digest" in line


@pytest.mark.parametrize("text", ["{\"key\": \"ab", "[1, 2]",
                                  json.dumps({"key": "ab" + "1" * 62, "results": RESULTS}),
                                  json.dumps({"key": KEY, "results": [1]}),
                                  json.dumps({"key": KEY, "results": {"x": float("nan")}})],
                         ids=["cut", "list", "other_key", "results_list", "nan"])
def test_sign_moves_a_garbled_entry_aside(tmp_path, capsys, text):
    path = tmp_path / "ab" / f"{KEY}.json"
    path.parent.mkdir()
    path.write_text(text)
    good = old_entry(tmp_path, "cd" + "0" * 62)
    assert cache.sign(tmp_path) == {"signed": 1, "already": 0, "aside": 1}
    assert aside_of(tmp_path, path).read_text() == text
    assert cache.read(tmp_path, good.stem) == RESULTS
    (line,) = stderr_lines(capsys)
    assert str(path) in line


def test_sign_stopped_before_the_rename_leaves_the_entry(tmp_path, monkeypatch):
    path = old_entry(tmp_path, KEY)
    before = path.read_text()

    def stopped(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", stopped)
    with pytest.raises(KeyboardInterrupt):
        cache.sign(tmp_path)
    assert path.read_text() == before
    assert os.listdir(path.parent) == [path.name]


def test_sign_of_a_missing_cache_fails(tmp_path):
    with pytest.raises(CacheError, match="no run cache"):
        cache.sign(tmp_path / "absent")


def test_sign_command_says_how_many(tmp_path, capsys):
    build = tmp_path / "build"
    old_entry(build / "cache", KEY)
    old_entry(build / "cache", "cd" + "0" * 62)
    (build / "cache" / "ef").mkdir()
    (build / "cache" / "ef" / ("ef" + "0" * 62 + ".json")).write_text("garbled")
    assert cli.main(["--build", str(build), "cache", "--sign"]) == 0
    out, err = capsys.readouterr()
    assert "2 signed, 0 already signed, 1 moved aside" in out
    assert len(err.strip().splitlines()) == 1
    assert cli.main(["--build", str(build), "cache", "--sign"]) == 0
    out, err = capsys.readouterr()
    assert "0 signed, 2 already signed, 0 moved aside" in out and err == ""


def test_cache_command_counts_and_changes_nothing(tmp_path, capsys):
    build = tmp_path / "build"
    unsigned = old_entry(build / "cache", KEY)
    cache.store(build / "cache", "cd" + "0" * 62, RESULTS)
    garbled = build / "cache" / "ef" / ("ef" + "0" * 62 + ".json")
    garbled.parent.mkdir()
    garbled.write_text("garbled")
    before = {path: path.read_text() for path in (build / "cache").rglob("*.json")}
    assert cli.main(["--build", str(build), "cache"]) == 1
    out, err = capsys.readouterr()
    assert "1 signed, 1 unsigned, 1 not trusted" in out and "nothing changed" in out
    (line,) = err.strip().splitlines()
    assert str(garbled) in line and str(unsigned) not in err
    assert {path: path.read_text() for path in (build / "cache").rglob("*.json")} == before
    assert not (build / "cache" / "aside").exists()

    # Signed and moved aside, then counted clean
    assert cli.main(["--build", str(build), "cache", "--sign"]) == 0
    capsys.readouterr()
    assert cli.main(["--build", str(build), "cache"]) == 0
    assert "2 signed, 0 unsigned, 0 not trusted" in capsys.readouterr().out


@pytest.mark.parametrize("words", [["cache"], ["cache", "--sign"]])
def test_cache_command_without_a_cache_refused(tmp_path, capsys, words):
    (tmp_path / "build").mkdir()
    assert cli.main(["--build", str(tmp_path / "build"), *words]) == cli.ERROR_STATUS
    assert "no run cache" in capsys.readouterr().err


# ==============================================================================
# A changed digit and a garbled file under a real library run
# ==============================================================================

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_IOPadIn"


def lib_run(build, pending):
    env = dict(os.environ, PDK="ihp-sg13g2", PYTHONUNBUFFERED="1")
    done = subprocess.run([sys.executable, "-m", "slipr", "--build", str(build), "lib",
                           "--cells", CELL, "--workers", "2", "--pending", str(pending)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done


def table_deck(build):
    """First stored table deck of the input pad, by file name"""
    for path in sorted((build / "cache").rglob("*.json")):
        if "delay_rise_0" in json.loads(path.read_text())["results"]:
            return path
    raise AssertionError("no table deck in the cache")


@pytest.mark.spice
def test_changed_digit_and_garbled_file_give_the_clean_library(tmp_path):
    build, pending = tmp_path / "build", tmp_path / "pending"
    pending.write_text("")
    lib_run(build, pending)
    library = build / "lib" / "tt_1p20V_3p30V_25C" / f"{CELL}.lib"
    clean = library.read_text()

    # One digit of a stored delay changed
    path = table_deck(build)
    stored = json.loads(path.read_text())
    value = repr(stored["results"]["delay_rise_0"])
    digit = value[2] if value[1] == "." else value[0]
    changed = value.replace(digit, "9" if digit != "9" else "8", 1)
    tampered(path, f'"delay_rise_0": {value}', f'"delay_rise_0": {changed}')
    done = lib_run(build, pending)
    assert library.read_text() == clean
    (line,) = [line for line in done.stderr.splitlines() if str(path) in line]
    assert "digest" in line
    assert aside_of(build / "cache", path).exists()

    # The same entry garbled
    path.write_text(path.read_text()[:100])
    done = lib_run(build, pending)
    assert library.read_text() == clean
    (line,) = [line for line in done.stderr.splitlines() if str(path) in line]
    assert "not JSON" in line
    assert aside_of(build / "cache", path, 2).exists()
    stored = json.loads(path.read_text())
    assert stored["digest"] == signed(stored["results"])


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
