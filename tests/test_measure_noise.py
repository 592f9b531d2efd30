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

# kT/C terms in e- rms, typed from sqrt(kT/C_r + kT/C_s) Cf/q with both holds
# 1 pF and sqrt(kT C_pd)/q
KTC = {
    27:  {"qn_hold_e": 113.644, "qn_pd_e": 155.613},
    105: {"qn_hold_e": 127.558, "qn_pd_e": 174.666},
}

# Hold term at 27 C with one hold halved, sqrt(kT/0.5p + kT/1p) Cf/q, and with
# both halved
HOLD_ONE_HALVED_E  = 139.185
HOLD_BOTH_HALVED_E = 160.716

# 20 nV/sqrt(Hz) from 1 Hz to 10 MHz: 4 S0 sin^2 integrates to 2 (F - f1) less
# (sin 2 pi F T - sin 2 pi f1 T) / (pi T), which is 2e7 Hz here, so 89.44 uV.
WHITE_OTA_E = 111.65

# Followers: 10 nV/sqrt(Hz) from 10 Hz to 100 MHz is 100 uV rms, with no CDS
# weighting, so 1e-4 V times Cf/q.
FOLLOWER_DENSITY = 10e-9
FOLLOWER_E       = 124.830


# ADC model: 5 nV/sqrt(Hz) over the same band is 50 uV rms, half the followers
ADC_DENSITY = 5e-9
ADC_E       = 62.415


def white_followers(points=71):
    return np.geomspace(10.0, 1e8, points), np.full(points, FOLLOWER_DENSITY)


def white_adc(points=71):
    return np.geomspace(10.0, 1e8, points), np.full(points, ADC_DENSITY)


@pytest.fixture
def followers_file(tmp_path):
    path = tmp_path / "followers.txt"
    path.write_text(spectrum_text(*white_followers()))
    (tmp_path / "adc.txt").write_text(spectrum_text(*white_adc()))
    return path


def run_cli(*args, followers, folder=CASES, temp=None):
    return run_module("measure.noise", *args, "--followers", str(followers),
                      "--adc", str(Path(followers).parent / "adc.txt"), folder=folder, temp=temp)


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
    base = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=27)
    assert base["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert base["qn_adc_e"] == pytest.approx(ADC_E, rel=1e-4)
    halved = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=27,
                            gain=0.5)
    assert halved["qn_follower_e"] == pytest.approx(2 * FOLLOWER_E, rel=1e-4)
    assert halved["qn_adc_e"] == pytest.approx(2 * ADC_E, rel=1e-4)
    assert halved["qn_amp_e"] == pytest.approx(base["qn_amp_e"], rel=1e-9)


def test_bad_follower_spectrum_fails():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    follower_frequency, follower_density = white_followers()
    follower_density[3] = -1e-9
    with pytest.raises(InputError, match="follower spectrum: negative noise density"):
        noise.estimate(frequency, density, (follower_frequency, follower_density), white_adc())
    with pytest.raises(InputError, match="follower spectrum: 5 points"):
        noise.estimate(frequency, density, white_followers(5), white_adc())
    with pytest.raises(InputError, match="ADC spectrum: 5 points"):
        noise.estimate(frequency, density, white_followers(), white_adc(5))


# ============================================================================
# kT/C terms and the total
# ============================================================================

@pytest.mark.parametrize("temp_c", [27, 105])
def test_ktc_terms(temp_c):
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    figures = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=temp_c)
    for name, value in KTC[temp_c].items():
        assert figures[name] == pytest.approx(value, rel=1e-4)
    assert figures["qn_amp_e"] == pytest.approx(WHITE_OTA_E, rel=1e-4)
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert figures["qn_adc_e"] == pytest.approx(ADC_E, rel=1e-4)

    terms = [figures[name] for name in
             ("qn_amp_e", "qn_follower_e", "qn_hold_e", "qn_adc_e", "qn_pd_e")]
    assert figures["qn_e"] == pytest.approx(math.sqrt(sum(term**2 for term in terms)), rel=1e-9)
    assert set(figures) == {"qn_e", "qn_amp_e", "qn_follower_e", "qn_hold_e", "qn_adc_e",
                            "qn_pd_e"}


@pytest.mark.parametrize("holds, expected", [
    ((0.5e-12, 1e-12), HOLD_ONE_HALVED_E),
    ((1e-12, 0.5e-12), HOLD_ONE_HALVED_E),
    ((0.5e-12, 0.5e-12), HOLD_BOTH_HALVED_E),
    ((2e-12, 2e-12), KTC[27]["qn_hold_e"] / math.sqrt(2)),
])
def test_halved_hold_moves_hold_term(holds, expected):
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    base = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=27)
    changed = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=27,
                             c_hold=holds)
    assert changed["qn_hold_e"] == pytest.approx(expected, rel=1e-4)
    assert changed["qn_e"] != pytest.approx(base["qn_e"], rel=1e-4)
    for name in ("qn_amp_e", "qn_follower_e", "qn_adc_e", "qn_pd_e"):
        assert changed[name] == pytest.approx(base[name], rel=1e-12)


def test_photodiode_counted_once():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    figures = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=105,
                             c_photodiode=0.6e-12)
    assert figures["qn_pd_e"] == pytest.approx(2 * KTC[105]["qn_pd_e"], rel=1e-4)
    others = [figures[name] for name in ("qn_amp_e", "qn_follower_e", "qn_hold_e", "qn_adc_e")]
    assert figures["qn_e"] ** 2 == pytest.approx(
        sum(term**2 for term in others) + figures["qn_pd_e"] ** 2, rel=1e-9)


def test_options_scale_their_own_terms():
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    base = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=105)
    changed = noise.estimate(frequency, density, white_followers(), white_adc(), temp_c=105,
                             gain=0.8, c_photodiode=0.6e-12, c_feedback=0.4e-12)
    assert changed["qn_follower_e"] == pytest.approx(base["qn_follower_e"] * 2 / 0.8, rel=1e-9)
    assert changed["qn_adc_e"] == pytest.approx(base["qn_adc_e"] * 2 / 0.8, rel=1e-9)
    assert changed["qn_hold_e"] == pytest.approx(base["qn_hold_e"] * 2, rel=1e-9)
    assert changed["qn_amp_e"] == pytest.approx(base["qn_amp_e"] * 2, rel=1e-9)
    assert changed["qn_pd_e"] == pytest.approx(base["qn_pd_e"] * 2, rel=1e-9)


@pytest.mark.parametrize("change, message", [
    ({"c_hold": (1e-12, 0.0)}, "signal hold 0 must be positive"),
    ({"c_hold": (-1e-12, 1e-12)}, "reset hold -1e-12 must be positive"),
    ({"c_feedback": float("nan")}, "Cf nan must be positive"),
    ({"interval": 0.0}, "interval 0 must be positive"),
    ({"temp_c": -300.0}, "below absolute zero"),
    ({"gain": 0.0}, "gain 0 must be positive"),
])
def test_bad_estimate_values_fail(change, message):
    frequency, (density,) = read_wrdata(CASES / "noise_white.txt", 1)
    with pytest.raises(InputError, match=message):
        noise.estimate(frequency, density, white_followers(), white_adc(), **change)


# ============================================================================
# Command line
# ============================================================================

def test_command_line_takes_signoff_temp(followers_file):
    result, figures = run_cli("noise_white.txt", followers=followers_file, temp="105")
    assert result.returncode == 0, result.stderr
    assert figures["qn_hold_e"] == pytest.approx(KTC[105]["qn_hold_e"], rel=1e-4)
    assert figures["qn_amp_e"] == pytest.approx(WHITE_OTA_E, rel=1e-4)
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert set(figures) == {"qn_e", "qn_amp_e", "qn_follower_e", "qn_hold_e", "qn_adc_e",
                            "qn_pd_e"}
    comments = [line for line in result.stdout.splitlines() if line.startswith("#")]
    assert len(comments) == 1 and "estimate" in comments[0]


def test_command_line_temp_option_wins(followers_file):
    result, figures = run_cli("noise_white.txt", "--temp", "27", followers=followers_file,
                              temp="105")
    assert result.returncode == 0, result.stderr
    assert figures["qn_pd_e"] == pytest.approx(KTC[27]["qn_pd_e"], rel=1e-4)


def test_command_line_default_is_27_c(followers_file):
    result, figures = run_cli("noise_white.txt", followers=followers_file)
    assert result.returncode == 0, result.stderr
    assert figures["qn_adc_e"] == pytest.approx(ADC_E, rel=1e-4)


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
            noise.estimate(frequency, density, white_followers(), white_adc())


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


# Followers whose parts add up: 6 and 8 nV/sqrt(Hz), 10 nV/sqrt(Hz) in all,
# of which 8 nV/sqrt(Hz) is flicker
FOLLOWER_VECTORS = {
    "onoise_n.xbuf.x0.nsg13_hv_pmos":         6e-9,
    "onoise_n.xbuf.x0.nsg13_hv_pmos_flicker": 0.0,
    "onoise_n.xbuf.x0.nsg13_hv_pmos_idid":    6e-9,
    "onoise_n.xbuf.x1.nsg13_hv_pmos":         8e-9,
    "onoise_n.xbuf.x1.nsg13_hv_pmos_flicker": 8e-9,
    "onoise_n.xbuf.x1.nsg13_hv_pmos_idid":    0.0,
    "onoise_r.xcadc_r.r1":                    3e-9,
    "onoise_r.xcadc_r.r1_thermal":            3e-9,
}


def raw_file(path, vectors=RAW_VECTORS, binary=True, flags="real", points=71, cut=0,
             band=(10.0, 1e8)):
    frequency = np.geomspace(*band, points)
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
    raw_file(tmp_path / "followers.raw", vectors=FOLLOWER_VECTORS)
    (tmp_path / "noise_white.txt").write_text((CASES / "noise_white.txt").read_text())
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers-raw",
                                 "followers.raw", folder=tmp_path, temp="27")
    assert result.returncode == 0, result.stderr
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert figures["qn_adc_e"] == pytest.approx(0.3 * FOLLOWER_E, rel=1e-4)


def test_command_line_raw_followers_without_adc_fails(tmp_path):
    raw_file(tmp_path / "followers.raw",
             vectors={name: value for name, value in FOLLOWER_VECTORS.items() if "cadc" not in name})
    (tmp_path / "noise_white.txt").write_text((CASES / "noise_white.txt").read_text())
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers-raw",
                                 "followers.raw", folder=tmp_path, temp="27")
    assert result.returncode == 1
    assert "no device noise in the group adc" in result.stderr
    assert figures == {}


# ============================================================================
# Measured capacitances
# ============================================================================

CAPACITANCE_TEXT = ("cf 1.81963E-13\nc_hold_r 9.62096E-13\nc_hold_s 9.58935E-13\n"
                    "c_pd 1.54402E-13\nfol_gain 0.989658\n")


def test_capacitances_read(tmp_path):
    path = tmp_path / "capacitances.txt"
    path.write_text(CAPACITANCE_TEXT)
    values = noise.read_capacitances(path)
    assert values == {"cf": 1.81963e-13, "c_hold_r": 9.62096e-13, "c_hold_s": 9.58935e-13,
                      "c_pd": 1.54402e-13, "fol_gain": 0.989658}


@pytest.mark.parametrize("content, message", [
    (None,                                                  "no such file"),
    (CAPACITANCE_TEXT.replace("c_pd 1.54402E-13\n", ""),    "no c_pd"),
    (CAPACITANCE_TEXT.replace("c_hold_s 9.58935E-13", "c_hold_s "), "line 3"),
    (CAPACITANCE_TEXT + "cf 2e-13\n",                       "cf given twice"),
    (CAPACITANCE_TEXT + "c_bus 4e-12\n",                    "line 6"),
    (CAPACITANCE_TEXT.replace("0.989658", "O.989658"),      "not a number"),
])
def test_bad_capacitances_fail(tmp_path, content, message):
    path = tmp_path / "capacitances.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(InputError, match=message):
        noise.read_capacitances(path)


def test_command_line_takes_measured_capacitances(tmp_path):
    raw_file(tmp_path / "followers.raw", vectors=FOLLOWER_VECTORS)
    (tmp_path / "noise_white.txt").write_text((CASES / "noise_white.txt").read_text())
    (tmp_path / "capacitances.txt").write_text(CAPACITANCE_TEXT.replace("1.81963E-13", "4E-13"))
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers-raw",
                                 "followers.raw", "--capacitances", "capacitances.txt",
                                 folder=tmp_path, temp="27")
    assert result.returncode == 0, result.stderr
    assert figures["cf_ff"] == pytest.approx(400.0)
    assert figures["c_hold_r_ff"] == pytest.approx(962.096)
    assert figures["qn_amp_e"] == pytest.approx(2 * WHITE_OTA_E, rel=1e-4)
    assert figures["qn_follower_e"] == pytest.approx(2 * FOLLOWER_E / 0.989658, rel=1e-4)
    kt = 1.380649e-23 * 300.15
    hold = math.sqrt(kt / 9.62096e-13 + kt / 9.58935e-13) * 4e-13 / ELECTRON
    assert figures["qn_hold_e"] == pytest.approx(hold, rel=1e-5)
    assert figures["qn_pd_e"] == pytest.approx(math.sqrt(kt * 1.54402e-13) / ELECTRON, rel=1e-5)


def test_capacitances_and_options_together_fail(tmp_path):
    raw_file(tmp_path / "followers.raw", vectors=FOLLOWER_VECTORS)
    (tmp_path / "capacitances.txt").write_text(CAPACITANCE_TEXT)
    (tmp_path / "noise_white.txt").write_text((CASES / "noise_white.txt").read_text())
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers-raw",
                                 "followers.raw", "--capacitances", "capacitances.txt",
                                 "--cf", "0.2p", folder=tmp_path, temp="27")
    assert result.returncode == 1
    assert "--capacitances replaces cf" in result.stderr
    assert figures == {}


# ============================================================================
# Breakdown by device
# ============================================================================

# One device in each of four groups, each with a flicker part (repeated, as
# ngspice writes it) and a white part. Densities are flat, so the terms
# scale from the 20 nV/sqrt(Hz) case above: 111.65 e- at 0.2 pF.
BREAKDOWN_VECTORS = {
    "onoise_n.xcsa.x0.nsg13_hv_nmos":                 20e-9 * math.sqrt(2),
    "onoise_n.xcsa.x0.nsg13_hv_nmos_flicker":         20e-9,
    "onoise_n.xcsa.x0.nsg13_hv_nmos_flicker#":        0.0,
    "onoise_n.xcsa.x0.nsg13_hv_nmos_idid":            20e-9,
    "onoise_rvref":                                   40e-9,
    "onoise_rvref_1overf":                            0.0,
    "onoise_rvref_thermal":                           40e-9,
    "onoise_n.xrbus.nr1":                             10e-9,
    "onoise_n.xrbus.nr1_body":                        6e-9,
    "onoise_n.xrbus.nr1_end":                         8e-9,
    "onoise_d.xpd0.d1":                               5e-9,
    "onoise_d.xpd0.d1_1overf":                        3e-9,
    "onoise_d.xpd0.d1_id":                            4e-9,
}


def breakdown_raw(path, vectors=BREAKDOWN_VECTORS, points=401):
    """A raw file of flat spectra from 1 Hz to 10 MHz, '#' marking a repeated name"""
    raw_file(path, vectors=vectors, points=points, band=(1.0, 1e7))
    text = path.read_bytes()
    return path.write_bytes(text.replace(b"_flicker#", b"_flicker"))


def flat_electrons(density):
    return WHITE_OTA_E * density / 20e-9


def test_breakdown_known(tmp_path):
    path = tmp_path / "amplifier.raw"
    breakdown_raw(path)
    names, values = noise.read_raw(path)
    frequency, spectra = noise.device_spectra(names, values)
    groups = noise.breakdown(frequency, spectra, lambda f, d: noise.cds_variance(f, d, CDS_TIME))
    electrons = {name: (math.sqrt(flicker) * CF / ELECTRON, math.sqrt(white) * CF / ELECTRON)
                 for name, (flicker, white) in groups.items()}
    assert electrons["ota"][0] == pytest.approx(flat_electrons(20e-9), rel=1e-3)
    assert electrons["ota"][1] == pytest.approx(flat_electrons(20e-9), rel=1e-3)
    assert electrons["vref"] == pytest.approx((0.0, flat_electrons(40e-9)), rel=1e-3)
    assert electrons["bus"] == pytest.approx((0.0, flat_electrons(10e-9)), rel=1e-3)
    assert electrons["pixel"] == pytest.approx((flat_electrons(3e-9), flat_electrons(4e-9)),
                                               rel=1e-3)
    assert electrons["bias"] == (0.0, 0.0)


def test_breakdown_groups_every_device_of_a_real_file():
    names, values = noise.read_raw(CASES / "noise_amplifier_trimmed.raw")
    frequency, spectra = noise.device_spectra(names, values)
    assert sorted(noise.group_of(device) for device in spectra) == [
        "bias", "bus", "clocks", "ota", "pixel", "pixel", "vref"]

    # The real file repeats each MOS flicker name, and both columns count.
    lower = [name.lower() for name in names]
    flicker = [index for index, name in enumerate(lower)
               if name == "onoise_n.xcsa.x0.nsg13_hv_nmos_flicker"]
    assert len(flicker) == 2
    expected = sum(values[:, index] ** 2 for index in flicker)
    assert spectra["onoise_n.xcsa.x0.nsg13_hv_nmos"][0] == pytest.approx(expected, rel=1e-12)
    total = values[:, lower.index("onoise_n.xcsa.x0.nsg13_hv_nmos")] ** 2
    assert sum(spectra["onoise_n.xcsa.x0.nsg13_hv_nmos"]) == pytest.approx(total, rel=1e-6)
    assert np.all(spectra["onoise_rvref"][0] == 0)


@pytest.mark.parametrize("change, message", [
    ({"onoise_n.xnew.x0.nsg13_hv_nmos": 1e-9, "onoise_n.xnew.x0.nsg13_hv_nmos_idid": 1e-9},
     "in no group"),
    ({"onoise_n.xbias.x0.nsg13_hv_pmos": 1e-9}, "no noise parts"),
    ({"onoise_n.xbias.x0.nsg13_hv_pmos": 2e-9, "onoise_n.xbias.x0.nsg13_hv_pmos_idid": 1e-9},
     "do not add up"),
])
def test_bad_breakdown_fails(tmp_path, change, message):
    path = tmp_path / "amplifier.raw"
    breakdown_raw(path, vectors={**BREAKDOWN_VECTORS, **change})
    names, values = noise.read_raw(path)
    with pytest.raises(InputError, match=message):
        frequency, spectra = noise.device_spectra(names, values)
        noise.breakdown(frequency, spectra, noise.band_variance)


def breakdown_folder(folder, amplifier_density):
    raw_file(folder / "followers.raw", vectors=FOLLOWER_VECTORS)
    breakdown_raw(folder / "amplifier.raw")
    frequency = np.geomspace(1.0, 1e7, 401)
    (folder / "onoise.txt").write_text(
        spectrum_text(frequency, np.full(frequency.size, amplifier_density)))


def test_command_line_breakdown(tmp_path):
    breakdown_folder(tmp_path, math.sqrt(2 * 20e-9**2 + 40e-9**2 + 10e-9**2 + 5e-9**2))
    result, figures = run_module("measure.noise", "onoise.txt", "--followers-raw",
                                 "followers.raw", "--amplifier-raw", "amplifier.raw",
                                 folder=tmp_path, temp="27")
    assert result.returncode == 0, result.stderr
    assert figures["qn_amp_vref_e"] == pytest.approx(flat_electrons(40e-9), rel=1e-3)
    assert figures["qn_amp_ota_flicker_e"] == pytest.approx(flat_electrons(20e-9), rel=1e-3)
    assert figures["qn_amp_ota_thermal_e"] == pytest.approx(flat_electrons(20e-9), rel=1e-3)
    assert figures["qn_follower_e"] == pytest.approx(FOLLOWER_E, rel=1e-4)
    assert figures["qn_follower_flicker_e"] == pytest.approx(0.8 * FOLLOWER_E, rel=1e-4)
    assert figures["qn_follower_thermal_e"] == pytest.approx(0.6 * FOLLOWER_E, rel=1e-4)
    assert "qn_amp_bias_e" not in figures


def test_command_line_breakdown_must_add_up(tmp_path):
    breakdown_folder(tmp_path, 20e-9)
    result, figures = run_module("measure.noise", "onoise.txt", "--followers-raw",
                                 "followers.raw", "--amplifier-raw", "amplifier.raw",
                                 folder=tmp_path, temp="27")
    assert result.returncode == 1
    assert "the devices of the amplifier run add to" in result.stderr
    assert figures == {}


def test_followers_text_without_adc_fails(followers_file):
    result, figures = run_module("measure.noise", "noise_white.txt", "--followers",
                                 str(followers_file), folder=CASES)
    assert result.returncode == 1
    assert "--followers needs --adc" in result.stderr
    assert figures == {}
