import pytest
import yaml

from amapump.spec import SpecError, load, sizing_corners

ROOT_SPEC = "specs/indoor_pump.yaml"


def variant(root, tmp_path, change=None, limits=None):
    """A copy of the project's specification with whole paths, changed by change(data)."""
    data = yaml.safe_load((root / ROOT_SPEC).read_text())
    data["limits"] = str(limits or root / "signoff" / "indoor_pump.limits.toml")
    data["devices"] = str(root / "data" / "devices" / "sky130.json")
    if change:
        change(data)
    path = tmp_path / "spec.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def test_project_spec_reads_every_limit_from_the_limits_file(root):
    spec = load(root / ROOT_SPEC)
    assert [c.name for c in spec.corners] == ["tt_27", "ss_0", "ss_60", "ff_0", "ff_60"]
    assert spec.row("vout_ratio3").minimum == 1.20
    assert spec.row("vout_ratio3").at == {"vin": 0.45, "iload": 100e-9, "ratio": 3}
    assert spec.row("efficiency_ratio3").minimum == 35
    assert spec.row("reverse_leakage").maximum == 5
    assert spec.row("area").maximum == 100000
    assert spec.row("efficiency_10n").stretch
    assert spec.row("cold_start").predict == "none"
    assert {p.name for p in spec.design_points} == {"ratio4_dim", "ratio2_low_rail", "ratio3_bright"}


def test_spec_refuses_missing_and_garbled_files(root, tmp_path):
    with pytest.raises(SpecError, match="not found"):
        load(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("rows: [unclosed\n")
    with pytest.raises(SpecError, match="not valid YAML"):
        load(garbled)
    with pytest.raises(SpecError, match="limits file .* not found"):
        load(variant(root, tmp_path, limits=tmp_path / "none.toml"))
    with pytest.raises(SpecError, match="not valid TOML"):
        load(variant(root, tmp_path, limits=root / "tests" / "cases" / "corners_garbled.toml"))


def test_spec_refuses_a_missing_key_and_an_unknown_one(root, tmp_path):
    with pytest.raises(SpecError, match="lacks design_points"):
        load(variant(root, tmp_path, lambda d: d.pop("design_points")))
    with pytest.raises(SpecError, match="unknown keys"):
        load(variant(root, tmp_path, lambda d: d.update(extra=1)))


def test_every_limit_row_needs_a_prediction(root, tmp_path):
    with pytest.raises(SpecError, match="says nothing of the limit rows area"):
        load(variant(root, tmp_path, lambda d: d["rows"].pop("area")))
    with pytest.raises(SpecError, match="no row named bogus"):
        load(variant(root, tmp_path, lambda d: d["rows"].update(bogus={"predict": "vout"})))
    with pytest.raises(SpecError, match="predicts 'guess'"):
        load(variant(root, tmp_path, lambda d: d["rows"].update(area={"predict": "guess"})))
    with pytest.raises(SpecError, match="gives no reason"):
        load(variant(root, tmp_path, lambda d: d["rows"].update(cold_start={"predict": "none"})))


def test_spec_refuses_bad_numbers(root, tmp_path):
    with pytest.raises(SpecError, match="share_of_ideal is 1.5, above 1"):
        load(variant(root, tmp_path, lambda d: d["design_points"][0].update(share_of_ideal=1.5)))
    with pytest.raises(SpecError, match="must rise"):
        load(variant(root, tmp_path, lambda d: d.update(boost_capacitor_sides_um=[3, 2])))
    with pytest.raises(SpecError, match="whole number of steps"):
        load(variant(root, tmp_path, lambda d: d.update(clock_hz={"min": 5000, "max": 600500, "step": 1000})))


def test_sizing_corners_hold_every_locked_corner(root):
    spec = load(root / ROOT_SPEC)
    corners = sizing_corners(spec, ["tt", "ss", "ff"], [0, 27, 60])
    assert len(corners) == 9
    ss = [c for c in corners if c.process == "ss"]
    assert all(c.cap == "low" and c.res == "low" for c in ss)
    assert all(c.cap == "typ" for c in corners if c.process == "tt")
    with pytest.raises(SpecError, match="ss_60 is left out"):
        sizing_corners(spec, ["tt", "ss", "ff"], [0, 27])
    with pytest.raises(SpecError, match="tt_27 is left out"):
        sizing_corners(spec, ["ss", "ff"], [0, 27, 60])
    with pytest.raises(SpecError, match="sf is not among the locked corners"):
        sizing_corners(spec, ["tt", "ss", "ff", "sf"], [0, 27, 60])


def test_spec_refuses_garbled_row_corners_and_bench(root, tmp_path):
    with pytest.raises(SpecError, match="list of corner names"):
        load(variant(root, tmp_path, lambda d: d["rows"]["mismatch_yield"].update(corners="tt_27")))
    with pytest.raises(SpecError, match="lacks storage_f"):
        load(variant(root, tmp_path, lambda d: d.update(bench={})))
    with pytest.raises(SpecError, match="storage_f must be a number"):
        load(variant(root, tmp_path, lambda d: d.update(bench={"storage_f": "20p"})))
