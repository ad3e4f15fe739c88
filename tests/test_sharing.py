"""Runs shared between benches of one sign-off run"""

import fcntl
import os
import threading
import time
from pathlib import Path

import pytest

from strobe import spice

CELLS = """* The cells of bench {bench}
.subckt divider a b
R1 a b 1k
.ends
.subckt pump a b
R1 a b {pump}
.ends
.subckt top a b
x1 a b divider
.ends
"""

DECK = """* divider
.include {header}
.include {cells}
V1 in 0 dc 1
x1 in 0 top
.control
op
wrdata out.txt v(in)
print v(in)
.endc
.end
"""


def bench_folder(root, bench, corner="typical", pump="2k", temp=27, fault=None):
    """A run folder laid out as signoff lays it out, with a header and a cell netlist."""
    out = root / "pll" if fault is None else root / "pll" / "faults" / fault / "run"
    run_dir = out / "spec" / bench / corner
    run_dir.mkdir(parents=True)
    (run_dir / "header.spice").write_text(f"* {corner}\n.temp {temp}\n.param vdd=1.2\n")
    (run_dir / f"{bench}_cells.spice").write_text(CELLS.format(bench=bench, pump=pump))
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")
    return run_dir


def deck(run_dir, bench):
    return DECK.format(header=run_dir / "header.spice", cells=run_dir / f"{bench}_cells.spice")


@pytest.fixture
def kit(tmp_path, monkeypatch):
    root = tmp_path / "kit"
    (root / spice.KIT / "libs.tech/ngspice").mkdir(parents=True)
    (root / spice.KIT / "libs.tech/ngspice/.spiceinit").write_text("* kit start-up\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return root


def test_key_is_the_same_for_the_same_inputs_in_other_folders(tmp_path, kit):
    print("key of one deck in the model and loop folders, whose netlists differ only in their comment")
    model, loop = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    assert spice.run_key(deck(model, "model"), model) == spice.run_key(deck(loop, "loop"), loop)


def test_key_ignores_a_block_the_deck_does_not_reach(tmp_path, kit):
    print("key with the pump, which the deck never instantiates, changed")
    model, fault = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "model", pump="8k", fault="pump")
    assert spice.run_key(deck(model, "model"), model) == spice.run_key(deck(fault, "model"), fault)


def test_key_follows_a_reached_block(tmp_path, kit):
    print("key with the divider, reached through top, changed")
    model, other = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    cells = other / "loop_cells.spice"
    cells.write_text(cells.read_text().replace("R1 a b 1k", "R1 a b 1.1k"))
    assert spice.run_key(deck(model, "model"), model) != spice.run_key(deck(other, "loop"), other)


def test_key_follows_the_corner_and_the_deck(tmp_path, kit):
    print("key at another temperature, and with another deck line")
    model, hot = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "model", corner="typical_temp_125", temp=125)
    key = spice.run_key(deck(model, "model"), model)
    assert key != spice.run_key(deck(hot, "model"), hot)
    assert key != spice.run_key(deck(model, "model").replace("dc 1", "dc 1.1"), model)


def test_key_fails_on_a_missing_include(tmp_path, kit):
    print("key of a deck whose netlist is missing")
    model = bench_folder(tmp_path, "model")
    (model / "model_cells.spice").unlink()
    assert spice.run_key(deck(model, "model"), model) is None


def test_shared_folder_of_the_rows_and_the_faults(tmp_path, kit, monkeypatch):
    print("shared folder of a row's run, of a fault's run, of another folder and outside signoff")
    model = bench_folder(tmp_path, "model")
    fault = bench_folder(tmp_path, "model", fault="pump")
    assert spice.shared_folder(model) == (tmp_path / "pll" / spice.SHARED_FOLDER).resolve()
    assert spice.shared_folder(fault) == (tmp_path / "pll" / spice.SHARED_FOLDER).resolve()
    assert spice.shared_folder(model / "n12") == (tmp_path / "pll" / spice.SHARED_FOLDER).resolve()
    assert spice.shared_folder(fault / "n8") == (tmp_path / "pll" / spice.SHARED_FOLDER).resolve()
    assert spice.shared_folder(tmp_path / "elsewhere" / "run") is None
    assert spice.shared_folder(tmp_path / "spec" / "model") is None
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spice.shared_folder(model) is None


def fake_ngspice(calls, status=0, text="vin = 1.000000e+00\n"):
    def simulate(run_dir, deck_path, log):
        calls.append(Path(run_dir))
        log.write_text(text)
        (Path(run_dir) / "out.txt").write_text(f"written in {run_dir.parent.name}\n")
        return status, 0.5
    return simulate


def test_second_identical_run_takes_the_first(tmp_path, kit, monkeypatch, capsys):
    print("the same deck run by the model and then the loop bench")
    calls = []
    monkeypatch.setattr(spice, "_simulate", fake_ngspice(calls))
    model, loop = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    first, _ = spice.run(deck(model, "model"), model, "divider")
    second, _ = spice.run(deck(loop, "loop"), loop, "divider")
    assert calls == [model]
    assert first == second == {"vin": 1.0}
    assert (loop / "out.txt").read_text() == "written in model\n"
    assert (loop / "divider.log").read_text() == (model / "divider.log").read_text()
    assert "shared with the identical run" in capsys.readouterr().out


def test_changed_run_is_simulated_again(tmp_path, kit, monkeypatch):
    print("the same deck at another corner")
    calls = []
    monkeypatch.setattr(spice, "_simulate", fake_ngspice(calls))
    model, hot = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "model", corner="hot", temp=125)
    spice.run(deck(model, "model"), model, "divider")
    spice.run(deck(hot, "model"), hot, "divider")
    assert calls == [model, hot]


def test_failed_run_is_not_shared(tmp_path, kit, monkeypatch):
    print("a run that fails, then the same deck in another folder")
    calls = []
    monkeypatch.setattr(spice, "_simulate", fake_ngspice(calls, status=1))
    model, loop = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(model, "model"), model, "divider")
    with pytest.raises(spice.SimulationError):
        spice.run(deck(loop, "loop"), loop, "divider")
    assert calls == [model, loop]


def test_garbled_shared_run_fails(tmp_path, kit, monkeypatch):
    print("a shared run that lost its written file")
    calls = []
    monkeypatch.setattr(spice, "_simulate", fake_ngspice(calls))
    model, loop = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "loop")
    spice.run(deck(model, "model"), model, "divider")
    (entry,) = [item for item in spice.shared_folder(model).iterdir() if item.is_dir()]
    os.remove(entry / "out.txt")
    with pytest.raises(spice.SimulationError, match="lacks out.txt"):
        spice.run(deck(loop, "loop"), loop, "divider")


def test_ngspice_run_outside_signoff(tmp_path, monkeypatch, capsys):
    print("a divider deck through ngspice with the kit's start-up file, no sign-off folder")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    text = "* divider\nV1 in 0 dc 1.2\nR1 in mid 1k\nR2 mid 0 3k\n.control\nop\nlet half = v(mid)\nprint half\n.endc\n.end\n"
    found, _ = spice.run(text, tmp_path, "divider")
    assert found["half"] == pytest.approx(0.9)
    assert "ngspice divider: " in capsys.readouterr().out
    assert not (tmp_path / spice.SHARED_FOLDER).exists()


def test_key_takes_a_copy_of_a_kit_cell_as_the_kit_cell(tmp_path, kit):
    print("key of a deck whose netlist repeats a kit cell, against one that takes it from the kit")
    cells = kit / spice.KIT / "cells.spice"
    cells.write_text(".subckt inverter y a\nR1 y a 1k\n.ends\n")
    model, range_folder = bench_folder(tmp_path, "model"), bench_folder(tmp_path, "range")
    netlist = model / "model_cells.spice"
    netlist.write_text(netlist.read_text() + ".subckt inverter y a\nR1 y a 1k\n.ends inverter\n")
    text = "* inverter\n.include {}\n.include {}\n.include " + str(cells) + "\nV1 in 0 1\nx1 in 0 inverter\n.end\n"
    key = spice.run_key(text.format(model / "header.spice", netlist), model)
    assert key == spice.run_key(text.format(range_folder / "header.spice", range_folder / "range_cells.spice"),
                                range_folder)
    netlist.write_text(netlist.read_text().replace("R1 y a 1k\n.ends inverter", "R1 y a 2k\n.ends inverter"))
    assert key != spice.run_key(text.format(model / "header.spice", netlist), model)


def hold_slots(folder, count):
    slots = folder.parent / spice.SLOTS_FOLDER
    slots.mkdir(parents=True, exist_ok=True)
    handles = [open(slots / f"slot_{index}", "w") for index in range(count)]
    for handle in handles:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    return handles


def enter_slot(folder):
    """A thread that takes a slot, and the event that it sets once inside."""
    entered = threading.Event()

    def simulate():
        with spice.cpu_slot(folder):
            entered.set()

    thread = threading.Thread(target=simulate)
    thread.start()
    return thread, entered


def test_lowered_priority_runs_share_the_slots(tmp_path, monkeypatch):
    print("three runs at nice 10 with two slots: two at once, and all three end")
    monkeypatch.setattr(spice, "CPU_SLOTS", 2)
    monkeypatch.setattr(spice.os, "nice", lambda increment: 10)
    folder = tmp_path / "pll" / spice.SHARED_FOLDER
    guard = threading.Lock()
    inside, most, ended = [0], [0], []

    def simulate(index):
        with spice.cpu_slot(folder):
            with guard:
                inside[0] += 1
                most[0] = max(most[0], inside[0])
            time.sleep(0.3)
            with guard:
                inside[0] -= 1
        ended.append(index)

    threads = [threading.Thread(target=simulate, args=(index,)) for index in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)
    assert most[0] == 2
    assert sorted(ended) == [0, 1, 2]


def test_lowered_priority_run_waits_for_a_free_slot(tmp_path, monkeypatch):
    print("a run at nice 10 while both slots are held, then after one is let go")
    monkeypatch.setattr(spice, "CPU_SLOTS", 2)
    monkeypatch.setattr(spice.os, "nice", lambda increment: 10)
    folder = tmp_path / "pll" / spice.SHARED_FOLDER
    handles = hold_slots(folder, 2)
    thread, entered = enter_slot(folder)
    assert not entered.wait(timeout=1)
    handles[1].close()
    assert entered.wait(timeout=10)
    thread.join(timeout=10)
    handles[0].close()


def test_normal_priority_and_outside_signoff_never_wait(tmp_path, monkeypatch):
    print("every slot held: a run at nice 0, and a run at nice 10 outside a sign-off run")
    monkeypatch.setattr(spice, "CPU_SLOTS", 2)
    folder = tmp_path / "pll" / spice.SHARED_FOLDER
    handles = hold_slots(folder, 2)
    for niceness, place in ((0, folder), (10, None)):
        monkeypatch.setattr(spice.os, "nice", lambda increment, niceness=niceness: niceness)
        thread, entered = enter_slot(place)
        assert entered.wait(timeout=10)
        thread.join(timeout=10)
    for handle in handles:
        handle.close()


# Second solver setting

def solver_ngspice(decks_seen, failing):
    """A stand-in for ngspice that fails a deck whose shunt setting is in failing, with the given message."""
    def simulate(run_dir, deck_path, log):
        text = Path(deck_path).read_text()
        decks_seen.append((Path(deck_path).name, text))
        shunted = "rshunt=1e12" in text
        if shunted in failing:
            log.write_text(failing[shunted])
            return 0, 0.5
        log.write_text("vin = 1.000000e+00\n")
        (Path(run_dir) / "out.txt").write_text("written\n")
        return 0, 0.5
    return simulate


def test_unsolved_run_is_made_again_with_the_shunt(tmp_path, kit, monkeypatch):
    print("a deck without the shunt whose operating point fails, then with it")
    seen = []
    monkeypatch.setattr(spice, "_simulate", solver_ngspice(seen, {False: "Error: Transient op failed, timestep too small\n"}))
    model = bench_folder(tmp_path, "model")
    found, _ = spice.run(deck(model, "model"), model, "divider")
    assert found == {"vin": 1.0}
    assert [name for name, _ in seen] == ["divider.sp", "divider_again.sp"]
    again = seen[1][1].splitlines()
    assert again.index(".options itl1=500 itl6=200 rshunt=1e12") == again.index(".control") - 1


def test_unsolved_shunted_run_is_made_again_without_it(tmp_path, kit, monkeypatch):
    print("a shunted deck whose time step collapses, then without the shunt")
    seen = []
    message = "doAnalyses: TRAN:  Timestep too small; time = 4.5e-08\ntran simulation(s) aborted\n"
    monkeypatch.setattr(spice, "_simulate", solver_ngspice(seen, {True: message}))
    model = bench_folder(tmp_path, "model")
    text = deck(model, "model").replace(".control", ".options method=trap klu itl1=500 itl6=200 rshunt=1e12\n.control")
    found, _ = spice.run(text, model, "divider")
    assert found == {"vin": 1.0}
    assert ".options method=trap klu\n" in seen[1][1] and "rshunt" not in seen[1][1] and "itl1" not in seen[1][1]


def test_run_unsolved_with_both_settings_fails(tmp_path, kit, monkeypatch):
    print("a deck that neither setting solves")
    seen = []
    message = "Error: The operating point could not be simulated successfully.\n"
    monkeypatch.setattr(spice, "_simulate", solver_ngspice(seen, {False: message, True: message}))
    model = bench_folder(tmp_path, "model")
    with pytest.raises(spice.SimulationError, match="divider_again failed"):
        spice.run(deck(model, "model"), model, "divider")
    assert len(seen) == 2


def test_other_failures_are_not_made_again(tmp_path, kit, monkeypatch):
    print("a deck that fails on a missing vector")
    seen = []
    monkeypatch.setattr(spice, "_simulate", solver_ngspice(seen, {False: "Error: no such vector v(out)\n"}))
    model = bench_folder(tmp_path, "model")
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(deck(model, "model"), model, "divider")
    assert [name for name, _ in seen] == ["divider.sp"]
