import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROL = re.compile(r"^\s*\.control\b|[\"']\.control\b", re.M)


def deck_sources():
    for folder in ("acxpi", "tests"):
        for path in sorted((ROOT / folder).rglob("*")):
            if path.suffix in (".py", ".sp") and path.is_file() and path != Path(__file__):
                yield path


def control_without_one_thread(text: str) -> list[int]:
    # set num_threads=1 must come within the first lines of each .control block
    missing = []
    for m in CONTROL.finditer(text):
        if "set num_threads=1" not in text[m.end():m.end() + 80]:
            missing.append(text.count("\n", 0, m.start()) + 1)
    return missing


def test_every_deck_runs_one_thread():
    found = [f"{p.relative_to(ROOT)}:{line}" for p in deck_sources()
             for line in control_without_one_thread(p.read_text())]
    assert not found, "decks without set num_threads=1: " + ", ".join(found)


def test_scan_sees_a_deck_without_the_setting():
    assert control_without_one_thread('deck = ".control\\ntran 1p 1n\\n.endc"\n') == [1]
    assert control_without_one_thread("* title\n.control\nset num_threads=1\n") == []
    assert control_without_one_thread("x\ny\n.control\ntran 1p 1n\n") == [3]
