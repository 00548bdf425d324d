import importlib.util
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("plot", ROOT / "doc" / "plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)


def draw(capsys, folder, name, records=None, signoff=None):
    code = plot.main(["--records", str(records or folder / "no_records"),
                      "--signoff", str(signoff or folder / "no_signoff"),
                      "--out", str(folder), name])
    return code, capsys.readouterr().err


def test_linearity_records_give_a_png_that_names_its_generator(tmp_path, capsys):
    code, errors = draw(capsys, tmp_path, "thd", records=CASES / "plot_linearity")
    assert code == 0, errors
    with Image.open(tmp_path / "thd.png") as image:
        assert image.size == (800, 500)
        assert image.text["Software"] == "doc/plot.py"
        assert "linearity" in image.text["Source"]
    assert (tmp_path / "thd.png").stat().st_size < 80_000


def test_missing_linearity_record_fails(tmp_path, capsys):
    code, errors = draw(capsys, tmp_path, "thd")
    assert code == 1
    assert "tt.csv: missing" in errors
    assert not (tmp_path / "thd.png").exists()


def test_garbled_linearity_record_fails(tmp_path, capsys):
    code, errors = draw(capsys, tmp_path, "thd", records=CASES / "plot_garbled")
    assert code == 1
    assert "tt.csv:3: not a number" in errors
    assert not list(tmp_path.glob("thd.png*"))


def test_garbled_noise_record_fails(tmp_path, capsys):
    code, errors = draw(capsys, tmp_path, "noise", records=CASES / "plot_noise_garbled")
    assert code == 1
    assert "channel_noise.dat:3: 2 fields" in errors
    assert not (tmp_path / "noise.png").exists()


def test_folder_without_a_signoff_report_fails(tmp_path, capsys):
    folder = tmp_path / "channel" / "spec" / "channel_ac" / "tt"
    folder.mkdir(parents=True)
    (folder / "channel_ac.dat").write_text(" frequency gain\n 1 0\n 2 -1\n")
    code, errors = draw(capsys, tmp_path, "response", signoff=tmp_path / "channel")
    assert code == 1
    assert "report.json: missing" in errors
    assert not (tmp_path / "response.png").exists()


def test_one_failed_plot_fails_the_run_but_not_the_others(tmp_path, capsys):
    code = plot.main(["--records", str(CASES / "plot_linearity"), "--signoff", str(tmp_path / "none"),
                      "--out", str(tmp_path), "thd", "response"])
    errors = capsys.readouterr().err
    assert code == 1
    assert "plot.py response:" in errors
    assert (tmp_path / "thd.png").is_file()
