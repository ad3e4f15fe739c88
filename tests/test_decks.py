import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from strobe import decks, spice  # noqa: E402


@pytest.fixture
def deck_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "DECKS", tmp_path)
    (tmp_path / "step.sp").write_text("* step\nVforce force 0 pwl(0 {{low}} {{edge}} {{high}})\n"
                                      ".control\nmeas tran t when v(x)=$&half\n.endc\n")
    return tmp_path


def test_template_fills_every_slot(deck_folder):
    text = decks.template("step", low=0.3, edge="20n", high=0.9)
    assert "pwl(0 0.3 20n 0.9)" in text
    assert "$&half" in text
    assert "{{" not in text


def test_template_fails_on_a_missing_value(deck_folder):
    with pytest.raises(spice.SimulationError, match="no value for high"):
        decks.template("step", low=0.3, edge="20n")


def test_template_fails_on_a_value_without_a_slot(deck_folder):
    with pytest.raises(spice.SimulationError, match="no slot for middle"):
        decks.template("step", low=0.3, edge="20n", high=0.9, middle=0.6)


def test_template_fails_on_a_missing_deck(deck_folder):
    with pytest.raises(spice.SimulationError, match="no deck"):
        decks.template("ramp", low=0.3)
