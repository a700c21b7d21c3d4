import math

import numpy as np
import pytest

from bagwick import measure, model_fit, records


def third_order(level, iip3=-1.0, gain=14.4):
    """Figures of a two-tone level with a product of clean third order."""
    rejection = 2 * (iip3 - level)
    return {"tone_dbm": level, "output_dbm": level + gain, "im3_dbc": -rejection, "iip3_two_tone_dbm": iip3}


def test_im3_slope_known_answers():
    assert records.im3_slope(third_order(-35), third_order(-30)) == pytest.approx(3.0)
    # the -30 and -25 dBm figures of the 10 ps bench at tt
    lower = {"tone_dbm": -30, "output_dbm": -15.61, "im3_dbc": -62.1}
    upper = {"tone_dbm": -25, "output_dbm": -10.65, "im3_dbc": -47.5}
    assert records.im3_slope(lower, upper) == pytest.approx(19.56 / 5)
    # a fundamental compressed by 0.5 dB lowers the product too
    compressed = dict(third_order(-25), output_dbm=-25 + 14.4 - 0.5)
    assert records.im3_slope(third_order(-30), compressed) == pytest.approx(2.9)


@pytest.mark.parametrize("lower, upper, fault", [
    ({"tone_dbm": -35, "output_dbm": -20.6}, third_order(-30), "lacks"),
    (dict(third_order(-35), im3_dbc="high"), third_order(-30), "not numbers"),
    (dict(third_order(-35), im3_dbc=math.nan), third_order(-30), "not finite"),
    (third_order(-30), third_order(-30), "do not rise"),
    (third_order(-25), third_order(-30), "do not rise"),
])
def test_im3_slope_refuses_bad_figures(lower, upper, fault):
    with pytest.raises(records.RecordError, match=fault):
        records.im3_slope(lower, upper)


def test_short_step_share_known_answers():
    assert records.short_step_share(np.arange(0, 321e-9, 5e-12)) == 0.0
    # the solver's samples seldom fall on the window's edges
    assert records.short_step_share(np.concatenate([[0], np.arange(1.3e-12, 321e-9, 5e-12)])) == 0.0
    time = np.concatenate([[0], np.cumsum([2.5e-12] * 100 + [5e-12] * 200)])
    assert records.short_step_share(time, (0, time[-1])) == pytest.approx(1 / 3)


@pytest.mark.parametrize("time, fault", [
    (np.arange(0, 221e-9, 5e-12), "does not span"),
    (np.arange(130e-9, 321e-9, 5e-12), "does not span"),
    (np.concatenate([np.arange(0, 200e-9, 5e-12), np.arange(199e-9, 321e-9, 5e-12)]), "does not rise"),
    (np.where(np.arange(0, 321e-9, 5e-12) > 50e-9, np.nan, 1.0), "not one column"),
])
def test_short_step_share_refuses_bad_records(time, fault):
    with pytest.raises(records.RecordError, match=fault):
        records.short_step_share(time)


def cubic_record(a1, a3, emf, stop=320e-9, step=10e-12):
    low, high = model_fit.TWO_TONES
    time = np.arange(0, stop + step, step)
    x = emf * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time + 0.7))
    y = a1 * x + a3 * x**3
    return np.column_stack([time, y, time, 0 * time + emf])


def test_two_tone_figures_after_the_settle():
    # y = a1 x + a3 x^3 far below compression: the single-tone formula's IIP3
    emf = model_fit.emf_of_dbm(-50)
    figures = model_fit.two_tone_figures(cubic_record(2.6, -10.0, emf))
    assert figures["tone_dbm"] == pytest.approx(-50, abs=1e-9)
    assert figures["iip3_two_tone_dbm"] == pytest.approx(measure.iip3_dbm(2.6, -10.0), abs=0.01)
    # a cubic term four times as strong for the first 100 ns is not seen
    record = cubic_record(2.6, -10.0, emf)
    early = record[:, 0] < 100e-9
    record[early, 1] = cubic_record(2.6, -40.0, emf)[early, 1]
    assert model_fit.two_tone_figures(record)["iip3_two_tone_dbm"] == pytest.approx(figures["iip3_two_tone_dbm"],
                                                                                   abs=0.01)


def test_two_tone_figures_refuse_a_record_without_the_settle():
    with pytest.raises(measure.InputError, match="span 120 to 320 ns"):
        model_fit.two_tone_figures(cubic_record(2.6, -10.0, 0.01, stop=220e-9))
    with pytest.raises(measure.InputError, match="four columns"):
        model_fit.two_tone_figures(cubic_record(2.6, -10.0, 0.01)[:, :3])


def write_level(folder, corner, level, text, step=50e-12):
    run = folder / "two_tone/spec/two_tone" / f"{corner}_tone_dbm_{level:.1f}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)
    time = np.concatenate([[0], np.arange(step / 3, 321e-9, step)])
    np.savetxt(run / "two_tone.txt", np.column_stack([time, 0 * time, time, 0 * time + 0.01]))


def figures_text(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_sweep(folder, corner, a1, a3):
    """A model bench run that stopped after its receive deck, with the sweep's fundamentals."""
    run = folder / "model/spec/model" / corner
    (run / "receive").mkdir(parents=True)
    emf = np.array([model_fit.emf_of_dbm(level) for level in np.linspace(-40, -15, 7)])
    np.savetxt(run / "receive/tone.txt", np.column_stack([emf, a1 * emf + 0.75 * a3 * emf**3]))
    (run / "command.log").write_text("bagwick.model_bench: ngspice failed in detector: Error: RHS invalid\n")


def test_two_tone_record(tmp_path):
    for level in records.LEVELS:
        write_level(tmp_path, "tt", level, figures_text(third_order(level)))
    write_level(tmp_path, "ff_cold", -35.0, figures_text(third_order(-35, iip3=-2.8)))
    write_level(tmp_path, "ff_cold", -30.0, "tone_dbm = -30\noutput_dbm = -15.6\nim3_dbc = garbled\n")
    write_level(tmp_path, "ff_cold", -25.0, figures_text(third_order(-25, iip3=-2.8)))
    (tmp_path / "model/spec").mkdir(parents=True)
    (tmp_path / "model/spec/values.csv").write_text("row,where,value,unit,netlist\niip3,tt,-0.56,dBm,configured\n")
    write_sweep(tmp_path, "ff_cold", 2.6, -12.0)
    assert measure.iip3_dbm(2.6, -12.0) == pytest.approx(-1.41, abs=0.01)
    out = tmp_path / "two_tone.md"
    failures = records.two_tone(tmp_path, out, "abc1234")
    text = out.read_text()
    assert "run on commit abc1234." in text
    assert "| -35.0 | -20.60 | -68.0 |  | -1.00 | -0.56 | -0.44 | 0.0 |" in text
    assert "| -30.0 | -15.60 | -58.0 | 3.00 | -1.00 | -0.56 | -0.44 | 0.0 |" in text
    assert "| -25.0 | -10.60 | -48.0 | 3.00 | -1.00 | -0.56 | -0.44 | 0.0 |" in text
    # a garbled level fails, and so does the slope that needs it
    assert "| -30.0 | failed: post.log lacks im3_dbc, iip3_two_tone_dbm" in text
    assert "| -25.0 | -10.60 | -44.4 | no slope: the level above failed | -2.80 | -1.41 (sweep only) | -1.39 | 0.0 |" in text
    # a fit from the sweep alone is named with the bench's error, and counts as a failure
    assert "receive sweep alone" in text and "ngspice failed in detector" in text
    assert failures == 3


def test_two_tone_record_fails_without_runs(tmp_path):
    out = tmp_path / "two_tone.md"
    failures = records.two_tone(tmp_path, out, "abc1234")
    text = out.read_text()
    assert text.count("failed:") == 2 * len(records.LEVELS)
    assert text.count("no figure: the model bench gave no iip3") == 2 * len(records.LEVELS)
    assert failures == 2 * len(records.LEVELS) + 2
    assert records.main(["two-tone", str(tmp_path), str(out), "abc1234"]) == 1


def test_two_tone_record_refuses_a_level_run_elsewhere(tmp_path):
    write_level(tmp_path, "tt", -35.0, figures_text(third_order(-30)))
    with pytest.raises(records.RecordError, match="run at -35 dBm"):
        records.level_figures(tmp_path / "two_tone/spec/two_tone/tt_tone_dbm_-35.0", -35.0)


def test_two_tone_record_refuses_a_level_without_its_waveform(tmp_path):
    write_level(tmp_path, "tt", -35.0, figures_text(third_order(-35)))
    run = tmp_path / "two_tone/spec/two_tone/tt_tone_dbm_-35.0"
    (run / "two_tone.txt").unlink()
    with pytest.raises(records.RecordError, match="two_tone.txt"):
        records.level_figures(run, -35.0)
    (run / "two_tone.txt").write_text("0 0 0 0.01\n1e-9 garbled 1e-9 0.01\n")
    with pytest.raises(records.RecordError, match="not numeric"):
        records.level_figures(run, -35.0)
