import pytest

from measure import channel_post, edge_post
from measure.post import run


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for module, name in ((channel_post, "channel"), (edge_post, "edge")):
        with pytest.raises(SystemExit) as stop:
            run(name, module.measure)
        assert stop.value.code != 0


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        run("edge", edge_post.measure)
    assert stop.value.code != 0


def test_garbled_log_fails(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("edge step offset_ps=0 q=1,0 count=0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        run("edge", edge_post.measure)
    assert stop.value.code != 0
