import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def devices(path, name):
    text = (ROOT / path).read_text()
    body = text[text.index(f".subckt {name} "):text.index(f".ends {name}")]
    return [line.split("$")[0].split() for line in body.splitlines() if line[:1] in ("X", "x")]


def test_plain_latch_is_the_amplifier_without_its_capacitor_and_chain():
    design = devices("spice/tavis_sa.spice", "tavis_sa")
    plain = devices("spice/tavis_sa_plain.spice", "tavis_sa_plain")
    boost = [device for device in design if device[0] == "XC1" or device[0][:3] in ("XI1", "XI2", "XI3", "XD1", "XD2")]
    assert [device[0] for device in boost] == ["XC1", "XI1P", "XI1N", "XI2P", "XI2N", "XD1P", "XD1N", "XD2P", "XD2N",
                                               "XI3PA", "XI3PB", "XI3NA", "XI3NB"]
    assert plain == [device for device in design if device not in boost]


def test_plain_slice_is_the_slice_with_the_plain_latch():
    slice_ = devices("spice/tavis_slice.spice", "tavis_slice")
    plain = devices("spice/tavis_slice_plain.spice", "tavis_slice_plain")
    swapped = [["tavis_sa_plain" if word == "tavis_sa" else word for word in device] for device in slice_]
    assert plain == swapped


def test_react_bench_compares_the_two_slices():
    text = (ROOT / "benches" / "react.sp").read_text()
    assert ".subckt" not in text
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    cells = [words[-1] for words in instances]
    assert "tavis_slice" in cells and "tavis_slice_plain" in cells
