import pathlib

from benches import make_stimulus

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_stimulus_is_current():
    for name in make_stimulus.STIMULI:
        committed = (ROOT / "benches" / "stimulus" / f"{name}.inc").read_text()
        assert committed == make_stimulus.text(name), f"{name}.inc is stale: run make stimulus"


def test_sources_are_complementary():
    text = make_stimulus.text("pattern16")
    positive = text.split("vsrcn")[0]
    assert "vsrcp srcp 0 pwl(" in positive
    assert "+ 0 0.9 1e-09 0.9 1.03e-09 0.95" in positive
    negative = text.split("vsrcn")[1]
    assert "+ 0 0.9 1e-09 0.9 1.03e-09 0.85" in negative
