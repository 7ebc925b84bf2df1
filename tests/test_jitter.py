"""Jitter estimate tests"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tauquad import jitter

CASES = Path(__file__).resolve().parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BOLTZMANN = 1.380649e-23

# Sources of a small summary, in V^2, with a wrong device total as ngspice writes for compiled models
SOURCES = [
    ("n.xnoise_mixers.xi3.xinput_plus_p.nsg13_lv_nmos", 7.7),
    ("n.xnoise_mixers.xi3.xinput_plus_p.nsg13_lv_nmos_flicker", 0.0),
    ("n.xnoise_mixers.xi3.xinput_plus_p.nsg13_lv_nmos_flicker", 1e-6),
    ("n.xnoise_mixers.xi3.xinput_plus_p.nsg13_lv_nmos_idid", 3e-6),
    ("n.xnoise_load_p.nr1", 5.5),
    ("n.xnoise_load_p.nr1_body thermal noise", 1.5e-6),
    ("n.xnoise_load_p.nr1_end 1 resistance thermal noise", 0.25e-6),
    ("n.xnoise_load_p.nr1_end 1 parasitic shot noise", 0.0),
    ("n.xnoise_converter.xmin1p.nsg13_lv_nmos_idid", 2e-6),
    ("n.xnoise_converter.xrload1p.nr1_body 1/f noise", 0.25e-6),
    ("n.xnoise_bias.xmunit_diode.nsg13_lv_nmos_idid", 1e-6),
    ("r.xnoise_converter.xcamplifier.r1", 0.5e-6),
    ("r.xnoise_converter.xcamplifier.r1_thermal", 0.5e-6),
    ("r.xnoise_converter.xcamplifier.r1_1overf", 0.0),
    ("rnoise_reference", 0.5e-6),
    ("rnoise_reference_thermal", 0.5e-6),
    ("n.xdut.xconverter.xmin1p.nsg13_lv_nmos_idid", 0.0),
]
TOTAL = 10e-6


def summary(path, sources=SOURCES, total=TOTAL):
    """Write a noise summary as ngspice prints it, input totals and all."""
    lines = [f"inoise_total = {2 * total:.10e}"]
    lines += [f"inoise_total_{name} = 1.0000000000e+00" for name, _ in sources]
    lines.append(f"onoise_total = {total:.10e}")
    lines += [f"onoise_total_{name} = {value:.10e}" for name, value in sources]
    path.write_text("\n".join(lines) + "\n")
    return path


def spectrum(path, frequency, density):
    rows = "\n".join(f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density))
    path.write_text(" frequency         onoise_spectrum\n" + rows + "\n")
    return path


def test_summary_shares_add_up(tmp_path):
    total, sources = jitter.read_sources(summary(tmp_path / "sources.txt"))
    parts = jitter.components(sources)
    jitter.check(total, parts)
    share = jitter.shares(total, parts)
    assert share["mixers"] == pytest.approx(0.4)
    assert share["summing_load"] == pytest.approx(0.175)
    assert share["converter"] == pytest.approx(0.275)
    assert share["bias"] == pytest.approx(0.1)
    assert share["other"] == pytest.approx(0.05)
    assert share["resistor"] == pytest.approx(0.2)


def test_flicker_order_does_not_matter(tmp_path):
    # Two components of one device share a name, so a dictionary would keep only the last
    swapped = list(SOURCES)
    swapped[1], swapped[2] = swapped[2], swapped[1]
    total, sources = jitter.read_sources(summary(tmp_path / "sources.txt", swapped))
    parts = jitter.components(sources)
    jitter.check(total, parts)
    assert jitter.shares(total, parts)["mixers"] == pytest.approx(0.4)


def test_negative_source_is_refused(tmp_path):
    negative = list(SOURCES) + [("n.xnoise_converter.xmtail2.nsg13_lv_nmos_idid", -1e-6)]
    total, sources = jitter.read_sources(summary(tmp_path / "sources.txt", negative, TOTAL - 1e-6))
    with pytest.raises(jitter.NoiseError, match="negative"):
        jitter.check(total, jitter.components(sources))


def test_missing_source_is_refused(tmp_path):
    # Leave out one line, so the parts no longer add up to the total
    shorter = [source for source in SOURCES if "idid" not in source[0] or "xmin1p" not in source[0]]
    total, sources = jitter.read_sources(summary(tmp_path / "sources.txt", shorter))
    with pytest.raises(jitter.NoiseError, match="add up"):
        jitter.check(total, jitter.components(sources))


def test_nan_source_is_refused(tmp_path):
    text = summary(tmp_path / "sources.txt").read_text().replace("3.0000000000e-06", "nan")
    (tmp_path / "sources.txt").write_text(text)
    total, sources = jitter.read_sources(tmp_path / "sources.txt")
    with pytest.raises(jitter.NoiseError, match="not numbers"):
        jitter.check(total, jitter.components(sources))


def test_missing_empty_and_garbled_summaries_are_refused(tmp_path):
    with pytest.raises(jitter.NoiseError, match="missing"):
        jitter.read_sources(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(jitter.NoiseError, match="no output total"):
        jitter.read_sources(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text("onoise_total = 1e-6\nonoise_total_rnoise_reference = oops\n")
    with pytest.raises(jitter.NoiseError, match="no number"):
        jitter.read_sources(tmp_path / "garbled.txt")
    (tmp_path / "cut.txt").write_text("onoise_total = 1e-6\nonoise_total_rnoise_reference\n")
    with pytest.raises(jitter.NoiseError, match="name = value"):
        jitter.read_sources(tmp_path / "cut.txt")


def test_flat_spectrum_band_shares(tmp_path):
    frequency = np.logspace(6, np.log10(20e9), 88)
    path = spectrum(tmp_path / "spectrum.txt", frequency, np.full(frequency.size, 1e-16))
    frequency, density = jitter.read_spectrum(path)
    whole = 20e9 - 1e6
    assert jitter.band_share(frequency, density, 1e6, 10e6) == pytest.approx(9e6 / whole)
    assert jitter.band_share(frequency, density, 5e9, 20e9) == pytest.approx(15e9 / whole)


def test_uneven_spectrum_band_shares_in_both_orders(tmp_path):
    frequency = np.array([1e6, 1e9, 2e9, 3e9])
    for density, low_share in (([1.0, 1.0, 3.0, 3.0], 0.999e9 / 5.999e9), ([3.0, 3.0, 1.0, 1.0], 2.997e9 / 5.997e9)):
        path = spectrum(tmp_path / "spectrum.txt", frequency, np.array(density))
        values = jitter.read_spectrum(path)
        assert jitter.band_share(*values, 1e6, 1e9) == pytest.approx(low_share)


def test_missing_empty_and_garbled_spectra_are_refused(tmp_path):
    with pytest.raises(jitter.NoiseError, match="missing"):
        jitter.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text(" frequency onoise_spectrum\n")
    with pytest.raises(jitter.NoiseError):
        jitter.read_spectrum(tmp_path / "empty.txt")
    (tmp_path / "garbled.txt").write_text(" frequency onoise_spectrum\n 1e6 1e-16\n 2e6 oops\n")
    with pytest.raises(jitter.NoiseError, match="garbled"):
        jitter.read_spectrum(tmp_path / "garbled.txt")
    spectrum(tmp_path / "backwards.txt", [2e6, 1e6], [1e-16, 1e-16])
    with pytest.raises(jitter.NoiseError, match="increase"):
        jitter.read_spectrum(tmp_path / "backwards.txt")
    spectrum(tmp_path / "negative.txt", [1e6, 2e6], [1e-16, -1e-16])
    with pytest.raises(jitter.NoiseError, match="negative"):
        jitter.read_spectrum(tmp_path / "negative.txt")


def test_post_prints_shares(tmp_path, monkeypatch, capsys):
    summary(tmp_path / jitter.SOURCES)
    frequency = np.logspace(6, np.log10(20e9), 88)
    spectrum(tmp_path / jitter.SPECTRUM, frequency, np.full(frequency.size, 1e-16))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert jitter.main() == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.MULTILINE))
    assert float(printed["resistor_share_pct"]) == pytest.approx(20.0)
    assert float(printed["mixers_share_pct"]) == pytest.approx(40.0)
    assert float(printed["negative_sources"]) == 0


def test_post_refuses_silent_resistors(tmp_path, monkeypatch):
    silent = [(name, 0.0 if "thermal noise" in name or "1/f noise" in name else value) for name, value in SOURCES]
    summary(tmp_path / jitter.SOURCES, silent, TOTAL - 2e-6)
    spectrum(tmp_path / jitter.SPECTRUM, [1e6, 2e6], [1e-16, 1e-16])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert jitter.main() == 1


def test_post_refuses_a_missing_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert jitter.main() == 1


@pytest.mark.parametrize("model, width, length, temp", [
    ("rppd", "2u", "1.96u", 27),
    ("rppd", "0.5u", "39u", -10),
    ("rppd", "2u", "1.96u", 105),
    ("rsil", "2u", "10.7u", 27),
], ids=lambda value: str(value))
def test_kit_resistor_gives_thermal_noise(tmp_path, model, width, length, temp):
    # Run one kit resistor in ngspice and hold its noise to 4kTR, because .noise of the kit's
    # compiled resistor model could be silent
    deck = (CASES / "resistor_noise.sp").read_text()
    deck = deck.replace("{models}", str(MODELS / "models")).replace("{model}", model)
    deck = deck.replace("{width}", width).replace("{length}", length).replace("{temp}", str(temp))
    (tmp_path / "resistor_noise.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(f"osdi {MODELS / 'osdi' / 'r3_cmc.osdi'}\n")
    print(f"resistor noise: {model} w={width} l={length} at {temp} C")
    done = subprocess.run(["ngspice", "-b", "resistor_noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE))
    assert done.returncode == 0 and "density_v2_per_hz" in printed, done.stdout[-600:]
    resistance = float(printed["resistance_ohm"])
    density = float(printed["density_v2_per_hz"])
    expected = 4 * BOLTZMANN * (temp + 273.15) * resistance
    print(f"resistor noise: {resistance:.1f} ohm, {density:.4g} V^2/Hz against 4kTR {expected:.4g}")
    assert resistance > 10 and math.isfinite(density)
    assert density == pytest.approx(expected, rel=0.03)
