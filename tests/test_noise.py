import math
import os

import pytest

from gunjit import noise
from gunjit.measure import MeasurementError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def latch_log():
    with open(os.path.join(CASES, "noise_latch_slow_cold.log")) as handle:
        return handle.read()


# ARITHMETIC

def test_comparator_noise_over_its_window():
    # 1e-16 V^2/Hz over 80 ps is 0.79 mV rms, and cut_b falls 0.5 V in the window
    assert noise.comparator_jitter(1e-16, 80e-12, 0.5) == pytest.approx(1.2649e-13, rel=1e-4)
    assert noise.comparator_jitter(1e-16, 320e-12, 0.5) == pytest.approx(2.5298e-13, rel=1e-4)
    assert noise.comparator_jitter(4e-16, 80e-12, 0.25) == pytest.approx(5.0596e-13, rel=1e-4)


def test_comparator_needs_positive_inputs():
    for density, window, swing in ((0.0, 80e-12, 0.5), (1e-16, -80e-12, 0.5), (1e-16, 80e-12, 0.0),
                                   (math.nan, 80e-12, 0.5)):
        with pytest.raises(MeasurementError):
            noise.comparator_jitter(density, window, swing)


def test_path_weights_the_stages_seventeen_times():
    assert noise.latch_jitter(0.03, 0.04, 0.12) == pytest.approx(0.13)
    assert noise.path_jitter(0.1, 0.2, 0.5) == pytest.approx(math.sqrt(1.1))
    assert noise.path_jitter(0.5, 0.2, 0.1) == pytest.approx(math.sqrt(4.94))


def test_figures_combine_by_name(monkeypatch):
    decks = {
        "noise_stage": {"stage_ps": 0.1, "fast_stage_ps": 0.2},
        "noise_edges": {"cut_slope": 2e10, "ref_slope": 2.5e10, "window": 80e-12, "swing": 0.5, "drain": -0.1},
        "noise_latch": {"pair_current": 1e-4, "input_density": 1e-16, "cut_buffer_ps": 0.03, "ref_buffer_ps": 0.04},
    }
    passed = {}

    def run(corner, name, cells, figures, circuit=None, control=None):
        passed[name] = circuit, control
        return dict(decks[name])

    monkeypatch.setattr(noise, "run", run)
    values = noise.stage_noise(None)
    assert passed["noise_latch"] == ({"drain": -0.1}, {"cut_slope": 2e10, "ref_slope": 2.5e10, "window": 80e-12})
    assert values["comparator_ps"] == pytest.approx(0.12649, rel=1e-4)
    assert values["buffer_ps"] == pytest.approx(math.sqrt(0.00125))
    assert values["latch_ps"] == pytest.approx(math.sqrt(0.0025 + 0.12649 ** 2), rel=1e-4)
    assert values["jitter_ps"] == pytest.approx(math.sqrt(0.85 + 0.0025 + 0.12649 ** 2), rel=1e-4)

    decks["noise_latch"]["pair_current"] = 1e-9
    with pytest.raises(MeasurementError, match="held"):
        noise.stage_noise(None)


# LOGS

def test_latch_log_gives_every_figure():
    values = noise.read_figures(latch_log(), noise.LATCH_FIGURES)
    assert values["input_density"] == pytest.approx(1.1924557991e-16)
    assert values["cut_threshold"] == pytest.approx(0.49151)
    assert values["ref_buffer_ps"] == pytest.approx(0.029746320785)


def test_missing_repeated_or_garbled_figure_fails():
    text = latch_log()
    for changed, message in ((text.replace("cut_onoise = ", "cut_noise = "), "cut_onoise printed 0"),
                             (text + "cut_onoise = 1e-3\n", "cut_onoise printed 2"),
                             (text.replace("ref_onoise = 6.4770214617e-04", "ref_onoise = 6.47e-04x"), "not a number"),
                             (text.replace("input_density = 1.1924557991e-16", "input_density = nan"), "nan")):
        with pytest.raises(MeasurementError, match=message):
            noise.read_figures(changed, noise.LATCH_FIGURES)


def test_failed_measure_voids_the_log():
    text = latch_log().replace("ref_threshold       =  4.915717e-01",
                               "Error: measure  ref_threshold  when(WHEN) : out of interval\n"
                               "ref_threshold       =  4.915717e-01")
    with pytest.raises(MeasurementError, match="out of interval"):
        noise.read_figures(text, noise.LATCH_FIGURES)
    text = latch_log() + "Warning from checkvalid: vector gap is not available or has zero length.\n"
    with pytest.raises(MeasurementError, match="gap"):
        noise.read_figures(text, noise.LATCH_FIGURES)


def test_singular_matrix_counts_only_without_recovery():
    text = latch_log()
    assert "singular matrix" in text
    interleaved = text.replace("Note: Dynamic gmin stepping completed\ncut_threshold",
                               "No. of Data Rows : 81\nNote: Dynamic gmin stepping completed\ncut_threshold")
    assert noise.read_figures(interleaved, noise.LATCH_FIGURES)["cut_threshold"] == pytest.approx(0.49151)
    unrecovered = text.replace("Note: Dynamic gmin stepping completed\ncut_threshold",
                               "Warning: Dynamic gmin stepping failed\ncut_threshold")
    with pytest.raises(MeasurementError, match="singular matrix"):
        noise.read_figures(unrecovered, noise.LATCH_FIGURES)
