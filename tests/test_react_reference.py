import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def devices(text, name):
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    return [line.split("$")[0].split() for line in body.splitlines() if line.startswith("X")]


def test_plain_latch_is_the_amplifier_without_its_capacitor():
    design = devices((ROOT / "spice" / "tavis_sa.spice").read_text(), "tavis_sa")
    plain = devices((ROOT / "benches" / "react.sp").read_text(), "tavis_sa_plain")
    assert any(device[0] == "XC1" for device in design)
    assert plain == [device for device in design if device[0] != "XC1"]
