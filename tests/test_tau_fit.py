import pytest

from iref.tau_fit import fit, main, read_log
from iref.trim import TauFit, TrimError

LOG = """untrimmed_ua = {current}
bow_pct = 7.07
tau_centre = {tau}
trim bench: no trimmed run
"""


def write_log(folder, name, current, tau):
    path = folder / name
    path.write_text(LOG.format(current=current, tau=tau), encoding="utf-8")
    return path


def test_read_log(tmp_path):
    assert read_log(write_log(tmp_path, "a.log", 10.25, -0.0667)) == (10.25, -0.0667)


@pytest.mark.parametrize("text", ["untrimmed_ua = 10.2\n", "tau_centre = -0.06\n",
                                  "untrimmed_ua = 10.2\ntau_centre = x\n",
                                  "untrimmed_ua = 10.2\nuntrimmed_ua = 10.3\ntau_centre = -0.06\n",
                                  "untrimmed_ua = nan\ntau_centre = -0.06\n", ""])
def test_read_log_refuses_garbled(tmp_path, text):
    path = tmp_path / "bad.log"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(TrimError):
        read_log(path)


def test_read_log_refuses_missing_file(tmp_path):
    with pytest.raises(TrimError):
        read_log(tmp_path / "none.log")


def test_fit_known_line():
    line = TauFit(tau0=-0.067, tau1=0.0011, i_ref_ua=10.3)
    points = [(current, line(current)) for current in (8.2, 12.96, 10.25)]
    result, worst = fit(points)
    assert result.tau0 == pytest.approx(-0.067, abs=1e-12)
    assert result.tau1 == pytest.approx(0.0011, abs=1e-12)
    assert worst == pytest.approx(0.0, abs=1e-12)


def test_fit_worst_residual_either_sign():
    high = fit([(9.0, -0.06), (10.0, -0.07), (11.0, -0.06)])[1]
    low = fit([(9.0, -0.07), (10.0, -0.06), (11.0, -0.07)])[1]
    assert high == pytest.approx(low, abs=1e-12)
    assert high == pytest.approx(2 * 0.01 / 3, abs=1e-12)


def test_fit_refuses_too_few_or_flat():
    with pytest.raises(TrimError):
        fit([(10.0, -0.06)])
    with pytest.raises(TrimError):
        fit([(10.0, -0.06), (10.0, -0.07)])


def test_cli(tmp_path, capsys):
    logs = [write_log(tmp_path, f"{index}.log", current, -0.067 + 0.0011 * (current - 10.3))
            for index, current in enumerate((8.2, 10.25, 12.96))]
    assert main([str(path) for path in logs]) == 0
    out = capsys.readouterr().out
    assert "tau0 = -0.06700" in out and "tau1 = 0.00110" in out
    assert main([str(tmp_path / "missing.log")]) == 1
