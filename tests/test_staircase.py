import pathlib
import runpy

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_staircase_is_the_generator_output():
    generator = runpy.run_path(str(ROOT / "benches" / "staircase.py"))
    committed = (ROOT / "benches" / "dnl_staircase.inc").read_text()
    assert committed == generator["staircase"]()


def test_staircase_steps_every_code_once():
    generator = runpy.run_path(str(ROOT / "benches" / "staircase.py"))
    text = generator["staircase"]().split("pwl(")[1].replace("+", " ").rstrip(")\n ")
    values = [int(token) for token in text.split()[1::2]]
    assert values[0] == 0 and values[-1] == 63
    assert sorted(set(values)) == list(range(64))
