import pytest

from lemclk import plots, spice


def test_an_empty_run_folder_gives_no_plot(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DOC", tmp_path / "doc")
    (tmp_path / "blocks" / "tt_25c" / "tuning").mkdir(parents=True)
    with pytest.raises(spice.SimulationError, match="no tuning run"):
        plots.tuning_curves(tmp_path / "blocks", "empty run")
    with pytest.raises(spice.SimulationError, match="no settling or transistor run"):
        plots.lock_transients(tmp_path / "loop", "empty run")
    assert not (tmp_path / "doc").exists()
