# ----------------------------------------------------------------------------
# test_measure_noise.py  Known-answer cases for measure.noise
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.rows import InputError, read_wrdata

from helpers import run_module

CASES = Path(__file__).resolve().parent / "cases"

ELECTRON = 1.602176634e-19
CDS_TIME = 2.1e-6
CF       = 0.2e-12

# kT/C terms in e- rms, typed from sqrt(2kT/C) Cf/q and sqrt(kT C_pd)/q
KTC = {
    27:  {"qn_hold_e": 113.644, "qn_adc_e": 80.358, "qn_pd_reset_e": 155.613},
    105: {"qn_hold_e": 127.558, "qn_adc_e": 90.197, "qn_pd_reset_e": 174.666},
}

# 20 nV/sqrt(Hz) from 1 Hz to 10 MHz: 4 S0 sin^2 integrates to 2 (F - f1) less
# (sin 2 pi F T - sin 2 pi f1 T) / (pi T), which is 2e7 Hz here, so 89.44 uV.
WHITE_OTA_E = 111.65

# Followers: 10 nV/sqrt(Hz) from 10 Hz to 100 MHz is 100 uV rms, with no CDS
# weighting, so 1e-4 V times Cf/q.
FOLLOWER_DENSITY = 10e-9
FOLLOWER_E       = 124.830


def white_followers(points=71):
    return np.geomspace(10.0, 1e8, points), np.full(points, FOLLOWER_DENSITY)


@pytest.fixture
def followers_file(tmp_path):
    path = tmp_path / "followers.txt"
    path.write_text(spectrum_text(*white_followers()))
    return path


def run_cli(*args, followers, folder=CASES, temp=None):
    return run_module("measure.noise", *args, "--followers", str(followers), folder=folder, temp=temp)


def white_weighted(density, low, high, interval=CDS_TIME):
    band = 2 * (high - low) - (math.sin(2 * math.pi * high * interval)
                               - math.sin(2 * math.pi * low * interval)) / (math.pi * interval)
    return density**2 * band


# ============================================================================
# CDS weighting
# ============================================================================

def test_white_noise_on_log_grid():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    variance = noise.cds_variance(frequency, density, CDS_TIME)
    assert variance == pytest.approx(white_weighted(20e-9, 1.0, 1e7), rel=1e-6)
    assert variance == pytest.approx(8e-9, rel=1e-5)


@pytest.mark.parametrize("high", [10.3e6, 3.37e6])
def test_white_noise_band_edge_off_period(high):
    frequency = np.geomspace(10.0, high, 40)
    variance = noise.cds_variance(frequency, np.full(40, 15e-9), CDS_TIME)
    assert variance == pytest.approx(white_weighted(15e-9, 10.0, high), rel=1e-9)


@pytest.mark.parametrize("interval", [1.0e-6, 2.1e-6, 4.2e-6])
def test_weighting_follows_interval(interval):
    frequency = np.geomspace(1.0, 20e6, 50)
    variance = noise.cds_variance(frequency, np.full(50, 10e-9), interval)
    assert variance == pytest.approx(white_weighted(10e-9, 1.0, 20e6, interval), rel=1e-9)


def test_shaped_noise_matches_fine_trapezoid():
    # A roll-off with flicker on 12 points a decade; reference is a fine
    # trapezoid of the same piecewise-linear S_out times the exact weighting.
    frequency = np.geomspace(1.0, 1e9, 109)
    density = 50e-9 * np.sqrt(1 + 1e4 / frequency) / np.sqrt(1 + (frequency / 2e6) ** 2)
    fine = np.unique(np.concatenate([np.linspace(1.0, 1e8, 4_000_001),
                                     np.geomspace(1.0, 1e9, 100_001)]))
    power = np.interp(fine, frequency, density**2)
    reference = np.trapezoid(power * 4 * np.sin(np.pi * fine * CDS_TIME) ** 2, fine)
    assert noise.cds_variance(frequency, density, CDS_TIME) == pytest.approx(reference, rel=1e-4)


def test_rc_from_ngspice():
    # ngspice .noise of 100 kohm and 10 pF at 27 C, 40 points a decade to
    # 100 GHz. Two samples T apart of an RC's kT/C noise differ by a variance of
    # 2 kT/C (1 - exp(-T/RC)), 7.273e-10 V^2 for RC = 1 us.
    frequency, (density,) = read_wrdata(CASES / "noise_rc.txt", 1)
    variance = noise.cds_variance(frequency, density, CDS_TIME)
    assert variance == pytest.approx(7.273e-10, rel=2e-3)


def test_low_frequency_noise_is_cancelled():
    # Below 1/(pi T) the weighting is (2 pi f T)^2, so 1 Hz to 100 Hz of
    # 1 uV/sqrt(Hz) gives (2 pi T)^2 (100^3 - 1) / 3 uV^2.
    frequency = np.linspace(1.0, 100.0, 200)
    variance = noise.cds_variance(frequency, np.full(200, 1e-6), CDS_TIME)
    expected = 1e-12 * (2 * math.pi * CDS_TIME) ** 2 * (100**3 - 1) / 3
    assert variance == pytest.approx(expected, rel=1e-6)


# ============================================================================
# Followers at the ADC inputs
# ============================================================================

def test_follower_white_band():
    variance = noise.band_variance(*white_followers())
    assert variance == pytest.approx(FOLLOWER_DENSITY**2 * (1e8 - 10.0), rel=1e-9)


def test_follower_pole_matches_arctangent():
    # S0 / (1 + (f/fc)^2) integrates to S0 fc (atan(F/fc) - atan(f1/fc)).
    # Straight segments on the bench's 20 points a decade read about 0.2% high.
    frequency = np.geomspace(10.0, 1e9, 161)
    corner = 60e6
    density = 10e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1e-16 * corner * (math.atan(1e9 / corner) - math.atan(10.0 / corner))
    assert noise.band_variance(frequency, density) == pytest.approx(expected, rel=4e-3)


def test_follower_low_frequency_is_not_cancelled():
    # 1 uV/sqrt(Hz) from 1 Hz to 100 Hz counts in full, 99 uV^2, where the
    # CDS weighting would keep only about 1e-8 of it.
    frequency = np.linspace(1.0, 100.0, 200)
    density = np.full(200, 1e-6)
    assert noise.band_variance(frequency, density) == pytest.approx(99e-12, rel=1e-9)
    assert noise.cds_variance(frequency, density, CDS_TIME) < 1e-6 * 99e-12


def test_follower_term_and_gain():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    base = noise.estimate(frequency, density, white_followers(), temp_c=27)
    assert base["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    halved = noise.estimate(frequency, density, white_followers(), temp_c=27, gain=0.5)
    assert halved["qn_follower_e"] == pytest.approx(2 * FOLLOWER_E, rel=1e-4)
    assert halved["qn_ota_e"] == pytest.approx(base["qn_ota_e"], rel=1e-9)


def test_bad_follower_spectrum_fails():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    follower_frequency, follower_density = white_followers()
    follower_density[3] = -1e-9
    with pytest.raises(InputError, match="follower spectrum: negative noise density"):
        noise.estimate(frequency, density, (follower_frequency, follower_density))
    with pytest.raises(InputError, match="follower spectrum: 5 points"):
        noise.estimate(frequency, density, white_followers(5))


# ============================================================================
# kT/C terms and the total
# ============================================================================

@pytest.mark.parametrize("temp_c", [27, 105])
def test_ktc_terms(temp_c):
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    figures = noise.estimate(frequency, density, white_followers(), temp_c=temp_c)
    for name, value in KTC[temp_c].items():
        assert figures[name] == pytest.approx(value, rel=1e-4)
    assert figures["qn_pd_sample_e"] == pytest.approx(KTC[temp_c]["qn_pd_reset_e"], rel=1e-4)
    assert figures["qn_ota_e"] == pytest.approx(WHITE_OTA_E, rel=1e-4)
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)

    terms = [figures[name] for name in
             ("qn_ota_e", "qn_follower_e", "qn_hold_e", "qn_adc_e", "qn_pd_reset_e",
              "qn_pd_sample_e")]
    assert figures["qn_e"] == pytest.approx(math.sqrt(sum(term**2 for term in terms)), rel=1e-9)


def test_options_scale_their_own_terms():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    base = noise.estimate(frequency, density, white_followers(), temp_c=105)
    changed = noise.estimate(frequency, density, white_followers(), temp_c=105, gain=0.8,
                             c_sample=0.6e-12, c_feedback=0.4e-12)
    assert changed["qn_follower_e"] == pytest.approx(base["qn_follower_e"] * 2 / 0.8, rel=1e-9)
    assert changed["qn_adc_e"] == pytest.approx(base["qn_adc_e"] * 2 / 0.8, rel=1e-9)
    assert changed["qn_hold_e"] == pytest.approx(base["qn_hold_e"] * 2, rel=1e-9)
    assert changed["qn_ota_e"] == pytest.approx(base["qn_ota_e"] * 2, rel=1e-9)
    assert changed["qn_pd_reset_e"] == pytest.approx(base["qn_pd_reset_e"], rel=1e-9)
    assert changed["qn_pd_sample_e"] == pytest.approx(base["qn_pd_reset_e"] * 2, rel=1e-9)


# ============================================================================
# Command line
# ============================================================================

def test_command_line_takes_signoff_temp(followers_file):
    result, figures = run_cli("noise_white.txt", followers=followers_file, temp="105")
    assert result.returncode == 0, result.stderr
    assert figures["qn_hold_e"] == pytest.approx(KTC[105]["qn_hold_e"], rel=1e-4)
    assert figures["qn_ota_e"] == pytest.approx(WHITE_OTA_E, rel=1e-4)
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert set(figures) == {"qn_e", "qn_ota_e", "qn_follower_e", "qn_hold_e", "qn_adc_e",
                            "qn_pd_reset_e", "qn_pd_sample_e"}
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert len(comments) == 1 and "estimate" in comments[0]


def test_command_line_temp_option_wins(followers_file):
    result, figures = run_cli("noise_white.txt", "--temp", "27", followers=followers_file,
                              temp="105")
    assert result.returncode == 0, result.stderr
    assert figures["qn_pd_reset_e"] == pytest.approx(KTC[27]["qn_pd_reset_e"], rel=1e-4)


def test_command_line_default_is_27_c(followers_file):
    result, figures = run_cli("noise_white.txt", followers=followers_file)
    assert result.returncode == 0, result.stderr
    assert figures["qn_adc_e"] == pytest.approx(KTC[27]["qn_adc_e"], rel=1e-4)


def test_garbled_signoff_temp_fails(followers_file):
    result, _ = run_cli("noise_white.txt", followers=followers_file, temp="hot")
    assert result.returncode == 1
    assert "SIGNOFF_TEMP" in result.stderr


def test_command_line_without_followers_fails():
    result = run_module("measure.noise", "noise_white.txt", folder=CASES)[0]
    assert result.returncode != 0
    assert "--followers" in result.stderr


@pytest.mark.parametrize("content, message", [
    (None,                                    "no such file"),
    ("",                                      "no data rows"),
    (" 1.0e+01  1.0e-08  1.0e+01\n",          "3 columns, expected 2"),
])
def test_bad_follower_file_fails(tmp_path, content, message):
    path = tmp_path / "followers.txt"
    if content is not None:
        path.write_text(content)
    result, figures = run_cli("noise_white.txt", followers=path)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def spectrum_text(frequency, density):
    return "".join(f" {f:.6e}  {d:.6e}\n" for f, d in zip(frequency, density))


GOOD_FREQUENCY = list(np.geomspace(1.0, 1e7, 12))
GOOD_DENSITY   = [20e-9] * 12


def altered(index, frequency=None, density=None):
    frequencies, densities = list(GOOD_FREQUENCY), list(GOOD_DENSITY)
    if frequency is not None:
        frequencies[index] = frequency
    if density is not None:
        densities[index] = density
    return spectrum_text(frequencies, densities)


@pytest.mark.parametrize("content, message", [
    (None,                                     "no such file"),
    ("",                                       "no data rows"),
    (altered(4, density=float("nan")),         "NaN"),
    (altered(4, density=-1e-9),                "negative noise density"),
    (altered(0, frequency=-1.0),               "negative frequency"),
    (altered(5, frequency=GOOD_FREQUENCY[4]),  "rise strictly"),
    (altered(5, frequency=GOOD_FREQUENCY[3]),  "rise strictly"),
    (spectrum_text(GOOD_FREQUENCY[:9], GOOD_DENSITY[:9]), "at least 10"),
    (altered(3).replace("e-08", "e-O8", 1),   "not a number"),
])
def test_bad_spectrum_fails(tmp_path, followers_file, content, message):
    path = tmp_path / "onoise.txt"
    if content is not None:
        path.write_text(content)
    result, figures = run_cli("onoise.txt", followers=followers_file, folder=tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}

    if content is not None and message not in ("no data rows", "NaN", "not a number"):
        frequency, (density,) = read_wrdata(path, 1)
        with pytest.raises(InputError, match=message):
            noise.estimate(frequency, density, white_followers())


def test_wrong_column_count_fails(followers_file):
    with pytest.raises(InputError, match="3 columns"):
        read_wrdata(CASES / "noise_columns.txt", 1)
    result, _ = run_cli("noise_columns.txt", followers=followers_file)
    assert result.returncode == 1
    assert "3 columns, expected 2" in result.stderr


# ============================================================================
# Device spectra from a raw file
# ============================================================================

# Two devices inside xbuf at 6 and 8 nV/sqrt(Hz) sum to the 10 nV/sqrt(Hz) of
# the white followers above. Their parts and a device inside xcds must not
# count.
RAW_VECTORS = {
    "onoise_n.xbuf.x0.nsg13_hv_pmos":         6e-9,
    "onoise_n.xbuf.x0.nsg13_hv_pmos_flicker": 5e-9,
    "onoise_n.xbuf.x1.nsg13_hv_pmos":         8e-9,
    "onoise_n.xbuf.x1.nsg13_hv_pmos_idid":    7e-9,
    "onoise_n.xcds.x3.nsg13_hv_nmos":         90e-9,
}


def raw_file(path, vectors=RAW_VECTORS, binary=True, flags="real", points=71, cut=0):
    frequency = np.geomspace(10.0, 1e8, points)
    names = ["frequency", *vectors]
    columns = np.column_stack([frequency] + [np.full(points, value) for value in vectors.values()])
    header = ["Title: case", "Date: none", "Plotname: Noise Spectral Density Curves",
              f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    if binary:
        body = columns.astype("<f8").tobytes()
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    else:
        lines = []
        for point, row in enumerate(columns):
            lines.append(f" {point}\t{row[0]:.9e}")
            lines += [f"\t{value:.9e}" for value in row[1:]]
        path.write_text("\n".join(header) + "\nValues:\n" + "\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("binary", [True, False])
def test_instance_density_known(tmp_path, binary):
    names, values = noise.read_raw(raw_file(tmp_path / "followers.raw", binary=binary))
    frequency, density, devices = noise.instance_density(names, values, "xbuf")
    assert frequency == pytest.approx(np.geomspace(10.0, 1e8, 71))
    assert density == pytest.approx(np.full(71, 10e-9), rel=1e-9)
    assert devices == ["onoise_n.xbuf.x0", "onoise_n.xbuf.x1"]


def test_instance_density_in_either_order(tmp_path):
    vectors = dict(reversed(list(RAW_VECTORS.items())))
    names, values = noise.read_raw(raw_file(tmp_path / "followers.raw", vectors=vectors))
    _, density, _ = noise.instance_density(names, values, "xbuf")
    assert density == pytest.approx(np.full(71, 10e-9), rel=1e-9)


def test_instance_density_of_another_instance(tmp_path):
    names, values = noise.read_raw(raw_file(tmp_path / "followers.raw"))
    _, density, _ = noise.instance_density(names, values, "xcds")
    assert density == pytest.approx(np.full(71, 90e-9), rel=1e-9)


def test_instance_without_devices_fails(tmp_path):
    names, values = noise.read_raw(raw_file(tmp_path / "followers.raw"))
    with pytest.raises(InputError, match="no device noise inside xcsa"):
        noise.instance_density(names, values, "xcsa")


@pytest.mark.parametrize("change, message", [
    ({"cut": 8}, "bytes of values"),
    ({"flags": "complex"}, "not real"),
])
def test_garbled_raw_fails(tmp_path, change, message):
    with pytest.raises(InputError, match=message):
        noise.read_raw(raw_file(tmp_path / "followers.raw", **change))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        noise.read_raw(tmp_path / "none.raw")


def test_command_line_with_raw_followers(tmp_path):
    raw_file(tmp_path / "followers.raw")
    (tmp_path / "noise_white.txt").write_text((CASES / "noise_white.txt").read_text())
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers-raw",
                                 "followers.raw", folder=tmp_path, temp="27")
    assert result.returncode == 0, result.stderr
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
