import pytest

from chrsize.layout import tech


def test_kit_layers():
    kit = tech.tech()
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("TopMetal1") == (126, 0)


def test_unknown_layer():
    with pytest.raises(tech.LayerError, match="Nolayer"):
        tech.tech().layer("Nolayer")


def test_unknown_rule():
    with pytest.raises(tech.LayerError, match="Nothing_a"):
        tech.tech().rule("Nothing_a")


def test_missing_table(tmp_path):
    with pytest.raises(tech.LayerError, match="cannot read"):
        tech.read_layer_table(tmp_path / "none.lyp")


def test_garbled_table(tmp_path):
    path = tmp_path / "garbled.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name><source>x/y</source></properties>")
    with pytest.raises(tech.LayerError):
        tech.read_layer_table(path)


def test_unparsed_source(tmp_path):
    path = tmp_path / "bad.lyp"
    path.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                    "<source>one/zero</source></properties></layer-properties>")
    with pytest.raises(tech.LayerError, match="unparsed"):
        tech.read_layer_table(path)


def test_empty_table(tmp_path):
    path = tmp_path / "empty.lyp"
    path.write_text("<layer-properties></layer-properties>")
    with pytest.raises(tech.LayerError, match="no layers"):
        tech.read_layer_table(path)


def test_garbled_rules(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text("{ not json")
    with pytest.raises(tech.LayerError, match="cannot read"):
        tech.read_rules(path)
