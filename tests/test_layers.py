import pytest

from pivotrail.layout import layers


def test_kit_map_matches_fallback():
    kit = layers.kit_layers()
    assert set(kit) == set(layers.FALLBACK)
    for name, numbers in layers.FALLBACK.items():
        assert kit[name] == numbers, name


def test_garbled_map_is_refused(tmp_path):
    broken = tmp_path / "tech.py"
    broken.write_text("class LayerMapIHP(\n")
    with pytest.raises(SyntaxError):
        layers.read_kit_map(broken)


def test_map_without_class_is_refused(tmp_path):
    other = tmp_path / "tech.py"
    other.write_text("class Something:\n    Activdrawing = (1, 0)\n")
    with pytest.raises(ValueError, match="LayerMapIHP"):
        layers.read_kit_map(other)


def test_missing_layer_is_refused(tmp_path, monkeypatch):
    partial = tmp_path / "tech.py"
    partial.write_text("class LayerMapIHP:\n    Activdrawing: Layer = (1, 0)\n")
    monkeypatch.setattr(layers, "kit_map_file", lambda: partial)
    with pytest.raises(KeyError):
        layers.kit_layers()
