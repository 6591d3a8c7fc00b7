"""Kit paths, layers and rule values"""

import json

import pytest

from ditlay import tech


def test_kit_is_found_from_the_environment():
    kit = tech.Kit()
    print(f"kit at {kit.path}")
    assert kit.name == "ihp-sg13g2"
    assert kit.tech_json.is_file()


def test_missing_pdk_root_is_a_clear_error(kit_environment):
    kit_environment.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.KitError, match="PDK_ROOT is not set"):
        tech.Kit()


def test_unknown_kit_name_is_refused(kit_environment):
    kit_environment.setenv("PDK", "nokit")
    with pytest.raises(tech.KitError, match="nokit"):
        tech.Kit()


def test_kit_missing_under_pdk_root_is_a_clear_error(tmp_path):
    with pytest.raises(tech.KitError, match="not found under PDK_ROOT"):
        tech.Kit(root=tmp_path, name="ihp-sg13g2")


def test_rule_values_come_from_the_kit_file():
    kit = tech.Kit()
    written = json.loads(kit.tech_json.read_text())["techParams"]
    for name in ("Rppd_a", "NW_d1", "nmosi_d", "nmosHV_minW", "ptap1_minLW"):
        value = kit.rule(name)
        print(f"{name} = {value} um")
        assert float(value) == float(str(written[name]).rstrip("u"))


def test_layers_come_from_the_kit_layer_table():
    kit = tech.Kit()
    text = kit.layer_file.read_text()
    for name in ("Activ", "Metal1", "nBuLay", "ThickGateOx"):
        layer, datatype = kit.layer(name)
        print(f"{name} = {layer}/{datatype}")
        assert f"<name>{name}.drawing</name>" in text
        assert f"<source>{layer}/{datatype}</source>" in text


def test_unknown_layer_is_refused():
    with pytest.raises(tech.KitError, match="Nolayer.drawing"):
        tech.Kit().layer("Nolayer")


def test_quantity_reads_si_prefixes():
    kit = tech.Kit()
    print(f"cmim_caspec = {kit.quantity('cmim_caspec')}, cmim_maxC = {kit.quantity('cmim_maxC')}")
    assert kit.quantity("cmim_caspec") == tech.Decimal("0.0015")
    assert kit.quantity("cmim_maxC") == tech.Decimal("8e-12")
    assert kit.quantity("Rppd_a") == tech.Decimal("0.5")


def test_length_reads_um_with_or_without_a_prefix():
    kit = tech.Kit()
    for name in ("rppd_maxL", "nmosHV_maxL", "TV1_a"):
        print(f"{name} = {kit.rules[name]!r} is {kit.length(name)} um")
    assert kit.length("rppd_maxL") == kit.quantity("rppd_maxL") * 10 ** 6
    assert kit.length("nmosHV_maxL") == kit.rule("nmosHV_maxL")
    assert kit.length("TV1_a") == kit.rule("TV1_a")


def test_garbled_quantity_is_refused():
    kit = tech.Kit()
    kit.rules["garbled_value"] = "1.5q"
    with pytest.raises(tech.KitError, match="garbled_value"):
        kit.quantity("garbled_value")
