import pytest

from bagwick import samples, sizing

GOOD = {"w1": 200, "w2": 100, "lg": 8, "ls": 0.5, "cex": 200, "s21_db": 14, "s11_db": -14, "nf_db": 2.5,
        "a1": 2.5, "a3": -30, "iip3_dbm": -8, "mu_min": 1.3}


def record(index, which="fit", **changes):
    return {"index": index, "set": which, "status": "ok"} | GOOD | changes


def test_reads_back_what_it_wrote_with_failures_listed(tmp_path):
    path = tmp_path / "samples.csv"
    samples.write(path, [record(0), record(1, "holdout"), {"index": 2, "set": "fit", "status": "failed: no convergence"}])
    table = samples.read(path)
    assert len(table.of("fit")) == 1 and len(table.of("holdout")) == 1
    assert [row["status"] for row in table.failed] == ["failed: no convergence"]
    assert table.figure("fit", "s21_db").tolist() == [14.0]


@pytest.mark.parametrize("text, fault", [
    ("", "empty"),
    ("index,set,w1\n0,fit,3\n", "lacks the columns"),
    (",".join(samples.COLUMNS) + "\n0,fit,1,2\n", "has 4 fields"),
    (",".join(samples.COLUMNS) + "\n" + ",".join(["0", "fit", "abc"] + ["1"] * 11 + ["ok"]) + "\n", "not a number"),
    (",".join(samples.COLUMNS) + "\n" + ",".join(["0", "train"] + ["1"] * 12 + ["ok"]) + "\n", "set 'train'"),
    (",".join(samples.COLUMNS) + "\n" + ",".join(["0", "fit"] + [""] * 12 + ["failed: x"]) + "\n", "no simulated sample"),
])
def test_refuses_empty_or_malformed_files(tmp_path, text, fault):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(samples.SampleFileError, match=fault) as caught:
        samples.read(path)
    assert str(path) in str(caught.value)


def test_fit_refuses_a_bad_file_and_writes_nothing(tmp_path, capsys):
    (tmp_path / "samples.csv").write_text("garbage\n")
    assert sizing.main(["fit", "--out", str(tmp_path)]) == 1
    assert "samples.csv" in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["samples.csv"]


def test_missing_file_is_named(tmp_path):
    with pytest.raises(samples.SampleFileError, match="no such file"):
        samples.read(tmp_path / "absent.csv")
