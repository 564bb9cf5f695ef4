"""Every ngspice deck of the project runs on one thread.

ngspice built with OpenMP loads the devices on two threads unless told otherwise; CI runs a deck
on every core, so a second thread per run only oversubscribes the machine.
"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Plain decks and the Python benches that write decks from templates
DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/review/*.sp"),
                *ROOT.glob("benches/*.py"), *ROOT.glob("benches/review/*.py")])


def control_sections(text):
    """The body of every .control section in text, as written in a deck or a template."""
    return re.findall(r"^\.control\n(.*?)^\.endc", text, flags=re.M | re.S)


def test_decks_are_found():
    sections = [s for deck in DECKS for s in control_sections(deck.read_text())]
    assert len(sections) >= 12


def test_every_control_section_sets_one_thread():
    missing = [deck.relative_to(ROOT).as_posix() for deck in DECKS
               for section in control_sections(deck.read_text())
               if not re.search(r"^set num_threads=1$", section, flags=re.M)]
    assert missing == []


def test_a_section_without_the_setting_is_found():
    text = ".control\nset num_threads=1\nop\n.endc\n.control\nop\n.endc\n"
    sections = control_sections(text)
    assert len(sections) == 2
    assert [bool(re.search(r"^set num_threads=1$", s, flags=re.M)) for s in sections] == [True,
                                                                                           False]
