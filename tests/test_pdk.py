from pathlib import Path

import pytest

from chrsize import cli, pdk

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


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


@pytest.mark.parametrize("words, row", [(["diag", "lna"], "chrsize:diag"),
                                        (["layout", "lna"], "chrsize:layout:lna")])
def test_verbs_not_built_name_their_pending_row(words, row, tmp_path, capsys):
    assert cli.main(words + (["--out", str(tmp_path)] if words[0] == "layout" else [])) == 2
    error = capsys.readouterr().err
    assert "not built yet" in error and row in error
    assert row in [line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()]


def test_diag_refuses_an_unknown_block(capsys):
    with pytest.raises(SystemExit):
        cli.main(["diag", "nokit_block"])
    assert "invalid choice" in capsys.readouterr().err


@pytest.mark.parametrize("verb, default", [("sim", "(default: build/sim)"), ("lut", "(default: build/lut)"),
                                           ("size", "(default: specs/lna_5g.toml)"), ("diag", "(default: 5200,5775)")])
def test_help_shows_defaults(verb, default, capsys):
    with pytest.raises(SystemExit):
        cli.main([verb, "--help"])
    assert default in " ".join(capsys.readouterr().out.split())
