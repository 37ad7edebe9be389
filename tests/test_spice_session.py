import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spice_session  # noqa: E402


def lines(folder):
    return (folder / ".spiceinit").read_text().splitlines()


def test_signoff_lines_kept_and_settings_added_once(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    spice_session.write_spiceinit(str(tmp_path))
    assert lines(tmp_path) == ["set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa", "set num_threads=1"]


def test_block_folder_takes_the_run_folder_lines(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set norefvalue\n")
    block = tmp_path / "blocks" / "track_hold"
    block.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    spice_session.write_spiceinit(str(block))
    assert lines(block)[0] == "set norefvalue"
    assert set(lines(block)[1:]) == {"set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"}


def test_no_spiceinit_anywhere(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    spice_session.write_spiceinit(str(tmp_path))
    assert lines(tmp_path) == ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
