# Cache of ngspice runs
import json
import os
from pathlib import Path

import pytest

from drover import devicedata, simcache
from drover.devicedata import DeviceDataError

CORNER = devicedata.corners()[0]


def write_models(folder, ohms, inner_ohms=2e3):
    """A model file with the load resistance, which takes a second resistance from a library section."""
    inner = folder / "inner.lib"
    inner.write_text(f"* inner library\n.lib low\n.param rinner={inner_ohms:g}\n.endl low\n")
    models = folder / "models.spice"
    models.write_text(f"* models\n.param rload={ohms:g}\n.lib {inner} low\n")
    return models


def cache_deck(models, volts=1.0):
    return "\n".join([
        "* cache test", f".include {models}", f"V1 a 0 {volts:g}", "R1 a 0 {rload}", "R2 a 0 {rinner}", ".control",
        "op", "let current = -i(V1)", "echo current = $&current", "tran 1n 10n", "wrdata wave.txt v(a)", ".endc",
        ".end", ""])


def without_ngspice(tmp_path):
    """An environment whose PATH holds no ngspice, so that a run that reaches ngspice fails."""
    empty = tmp_path / "empty_bin"
    empty.mkdir(exist_ok=True)
    return dict(os.environ, PATH=str(empty))


def run(text, folder, cache, environment=os.environ):
    return devicedata.run_deck(CORNER, text, ["current"], folder, environment, cache)


def entries(cache):
    return sorted(path.name for path in cache.root.iterdir() if not path.name.startswith("."))


@pytest.fixture
def setup(tmp_path):
    simcache.model_digest.cache_clear()
    models = write_models(tmp_path, 1e3)
    cache = simcache.DeckCache(tmp_path / "cache")
    print("running the deck once into an empty cache")
    first = run(cache_deck(models), tmp_path / "first", cache)
    yield tmp_path, models, cache, first
    simcache.model_digest.cache_clear()


def test_run_by_hand(setup):
    # 1 V across 1 kohm and 2 kohm in parallel draws 1.5 mA
    _, _, cache, first = setup
    assert first["current"][0] == pytest.approx(1.5e-3, rel=1e-6)
    assert len(entries(cache)) == 1


def test_same_deck_hits_without_ngspice(setup):
    tmp_path, models, cache, first = setup
    with pytest.raises(DeviceDataError, match="ngspice not found"):
        run(cache_deck(models), tmp_path / "uncached", None, without_ngspice(tmp_path))

    print("reading the same deck back with no ngspice on the PATH")
    again = run(cache_deck(models), tmp_path / "second", cache, without_ngspice(tmp_path))
    assert again["current"][0] == first["current"][0]

    # Restore the waveforms that the run wrote beside its log
    written = (tmp_path / "first" / "wave.txt").read_bytes()
    assert written and (tmp_path / "second" / "wave.txt").read_bytes() == written
    assert (tmp_path / "second" / devicedata.LOG).read_bytes() == (tmp_path / "first" / devicedata.LOG).read_bytes()


def test_changed_deck_misses(setup):
    tmp_path, models, cache, _ = setup
    print("changing the source from 1 V to 2 V")
    with pytest.raises(DeviceDataError, match="ngspice not found"):
        run(cache_deck(models, volts=2.0), tmp_path / "changed", cache, without_ngspice(tmp_path))
    found = run(cache_deck(models, volts=2.0), tmp_path / "changed", cache)
    assert found["current"][0] == pytest.approx(3e-3, rel=1e-6)
    assert len(entries(cache)) == 2


@pytest.mark.parametrize("change", ["models", "inner"])
def test_changed_model_file_misses(setup, change):
    tmp_path, models, cache, _ = setup
    print(f"changing the {change} file under the same path, in a new process")
    if change == "models":
        write_models(tmp_path, 500.0)
        expected = 1 / 500.0 + 1 / 2e3
    else:
        write_models(tmp_path, 1e3, inner_ohms=4e3)
        expected = 1 / 1e3 + 1 / 4e3
    simcache.model_digest.cache_clear()
    with pytest.raises(DeviceDataError, match="ngspice not found"):
        run(cache_deck(models), tmp_path / "changed", cache, without_ngspice(tmp_path))
    found = run(cache_deck(models), tmp_path / "changed", cache)
    assert found["current"][0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("damage", ["truncated log", "truncated waves", "no manifest", "garbled manifest",
                                    "missing waves"])
def test_damaged_entry_misses(setup, damage):
    tmp_path, models, cache, first = setup
    place = cache.root / entries(cache)[0]
    print(f"damaging the entry: {damage}")
    if damage == "truncated log":
        log = place / devicedata.LOG
        log.write_bytes(log.read_bytes()[:40])
    elif damage == "truncated waves":
        waves = place / "wave.txt"
        waves.write_bytes(waves.read_bytes()[:-10])
    elif damage == "no manifest":
        (place / simcache.MANIFEST).unlink()
    elif damage == "garbled manifest":
        (place / simcache.MANIFEST).write_text('{"version": "1", "files": ')
    else:
        (place / "wave.txt").unlink()
    with pytest.raises(DeviceDataError, match="ngspice not found"):
        run(cache_deck(models), tmp_path / "damaged", cache, without_ngspice(tmp_path))

    # Run again, which replaces the damaged entry with a whole one
    assert run(cache_deck(models), tmp_path / "rerun", cache)["current"][0] == first["current"][0]
    assert run(cache_deck(models), tmp_path / "hit", cache, without_ngspice(tmp_path))["current"][0] == \
        first["current"][0]
    assert len(entries(cache)) == 1


def test_failed_run_is_not_kept(tmp_path):
    print("running a deck whose measure falls outside its transient")
    cache = simcache.DeckCache(tmp_path / "cache")
    text = "\n".join(["* failing deck", "V1 a 0 PWL(0 0 1n 1)", "R1 a b 1k", "C1 b 0 1p", ".control",
                      "tran 1p 2n", "meas tran late find v(b) at=5n", ".endc", ".end", ""])
    with pytest.raises(DeviceDataError, match="ngspice: Error"):
        devicedata.run_deck(CORNER, text, ["late"], tmp_path / "run", cache=cache)
    assert not cache.root.exists() or not entries(cache)


def test_stale_files_of_the_folder_are_not_kept(setup):
    tmp_path, models, cache, _ = setup
    folder = tmp_path / "reused"
    folder.mkdir()
    (folder / "old.txt").write_text("from an earlier run\n")
    run(cache_deck(models, volts=3.0), folder, cache)
    manifests = [json.loads((cache.root / name / simcache.MANIFEST).read_text()) for name in entries(cache)]
    kept = [sorted(manifest["files"]) for manifest in manifests]
    print(f"kept {kept}")
    assert all("old.txt" not in names for names in kept)
    assert all({devicedata.DECK, devicedata.LOG, "wave.txt", ".spiceinit"} <= set(names) for names in kept)


def test_unfinished_entry_is_never_read(setup):
    # An entry still being written lives under a temporary name, which no key names
    tmp_path, models, cache, first = setup
    place = cache.root / entries(cache)[0]
    place.rename(cache.root / f".tmp-{place.name[:16]}-1-0")
    with pytest.raises(DeviceDataError, match="ngspice not found"):
        run(cache_deck(models), tmp_path / "unfinished", cache, without_ngspice(tmp_path))


def test_valid_entry_written_meanwhile_is_kept(setup):
    tmp_path, models, cache, _ = setup
    key = entries(cache)[0]
    before = (cache.root / key / simcache.MANIFEST).stat().st_mtime_ns
    text = cache_deck(models)
    cache.store(key, text, devicedata.DECK, tmp_path / "first", [devicedata.DECK, devicedata.LOG, "wave.txt"])
    assert (cache.root / key / simcache.MANIFEST).stat().st_mtime_ns == before
    assert [path.name for path in cache.root.iterdir()] == [key]


def test_model_digest_follows_includes(tmp_path):
    simcache.model_digest.cache_clear()
    models = write_models(tmp_path, 1e3)
    first = simcache.model_digest(models)
    (tmp_path / "inner.lib").write_text("* inner library\n.lib low\n.param rinner=3k\n.endl low\n")
    assert simcache.model_digest(models) == first
    simcache.model_digest.cache_clear()
    assert simcache.model_digest(models) != first

    # A missing file enters as missing, not as an error
    (tmp_path / "inner.lib").unlink()
    simcache.model_digest.cache_clear()
    assert simcache.model_digest(models) not in (first, "")
    simcache.model_digest.cache_clear()


def test_kit_library_reaches_every_model_file():
    simcache.model_digest.cache_clear()
    library = devicedata.library()
    reached = set()
    waiting = [library]
    while waiting:
        current = Path(waiting.pop())
        if current in reached:
            continue
        reached.add(current)
        if current.is_file():
            waiting += simcache.included(current.read_text(errors="replace"), current.parent)
    names = {path.name for path in reached}
    print(f"{len(reached)} files reached from {library}")
    assert all(path.is_file() for path in reached)
    assert {"models_fet.spice", "parameters_fet_ss.spice", "tt.spice"} <= names
