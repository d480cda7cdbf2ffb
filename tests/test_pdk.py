import pytest

from chrsize import cli, pdk


def test_kit_found():
    assert (pdk.kit_root() / "libs.tech").is_dir()


def test_wrong_kit_name():
    with pytest.raises(pdk.KitError, match="nokit"):
        pdk.kit_root("nokit")


def test_missing_kit(tmp_path):
    with pytest.raises(pdk.KitError, match="not found"):
        pdk.kit_root(environ={"PDK_ROOT": str(tmp_path)})


def test_unset_root():
    with pytest.raises(pdk.KitError, match="PDK_ROOT"):
        pdk.kit_root(environ={})


def test_tool_env_overrides_shell_kit():
    environ = pdk.tool_env({"PDK": "sky130A", "PDK_ROOT": str(pdk.kit_root().parent), "PATH": "/bin"})
    assert environ["PDK"] == "ihp-sg13g2"
    assert environ["PATH"] == "/bin"


def test_cli_wrong_kit(capsys):
    assert cli.main(["--kit", "nokit", "layout", "prim_nmos"]) != 0
    assert "nokit" in capsys.readouterr().err


def test_cli_missing_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["layout", "prim_nmos", "--out", str(tmp_path)]) != 0
    assert "not found" in capsys.readouterr().err


def test_cli_unknown_cell(tmp_path, capsys):
    assert cli.main(["layout", "prim_none", "--out", str(tmp_path)]) != 0
    assert "unknown cell" in capsys.readouterr().err


@pytest.mark.parametrize("verb", ["diag"])
def test_later_verbs_fail(verb, capsys):
    assert cli.main([verb]) != 0
    assert "not built yet" in capsys.readouterr().err
