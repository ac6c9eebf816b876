"""Trim search known answers"""

import math

import pytest

from heila import trim

STEP = 0.32e-3


class Die(trim.Tester):
    """A die whose offset is linear in the code and whose cutoff is a Butterworth pole pair."""

    def __init__(self, raw_codes=0.0, sign=1, cutoff_hz=10e3, fc_step=0.04, garble=()):
        self.raw = raw_codes * STEP
        self.sign = sign
        self.cutoff_hz = cutoff_hz
        self.fc_step = fc_step
        self.garble = garble
        self.codes = (trim.OS_MID, trim.FC_MID)

    def set_codes(self, os_code, fc_code):
        self.codes = (os_code, fc_code)

    def offset(self):
        if self.garble != ():
            return self.garble
        os_code, _ = self.codes
        return self.raw + self.sign * (os_code - trim.OS_MID) * STEP

    def gain_db(self, frequency):
        _, fc_code = self.codes
        corner = self.cutoff_hz * (1 + self.fc_step) ** (fc_code - trim.FC_MID)
        return -10 * math.log10(1 + (frequency / corner) ** 4)


@pytest.mark.parametrize("raw", [0.1, -0.1, 0.49, -0.49, 0.51, -0.51, 0.9, -0.9])
def test_offset_ends_within_half_a_code(raw):
    print(f"raw offset {raw:+.2f} code")
    result = trim.trim(Die(raw_codes=raw))
    assert abs(result.offset_v) <= 0.5 * STEP + 1e-12
    assert result.os_code == trim.OS_MID - round(raw)


def test_known_codes_both_signs():
    assert trim.trim(Die(raw_codes=7.2)).os_code == 25
    assert trim.trim(Die(raw_codes=-7.2)).os_code == 39


def test_beyond_full_scale_fails():
    with pytest.raises(trim.TrimError, match="rail"):
        trim.trim(Die(raw_codes=40))
    with pytest.raises(trim.TrimError, match="rail"):
        trim.trim(Die(raw_codes=-40))


@pytest.mark.parametrize("raw, code", [(31.7, 0), (32.3, 0), (-30.7, 63), (-31.3, 63)])
def test_offset_rail_code_within_half_a_step(raw, code):
    result = trim.trim(Die(raw_codes=raw))
    assert result.os_code == code
    assert abs(result.offset_v) <= 0.5 * STEP + 1e-12


@pytest.mark.parametrize("raw, rail", [(32.7, 0), (-31.7, 63)])
def test_offset_beyond_half_a_step_past_the_rail_fails(raw, rail):
    with pytest.raises(trim.TrimError, match=f"rail code {rail}") as error:
        trim.trim(Die(raw_codes=raw))
    assert error.value.os_code == rail


def test_swapped_dac_sign_fails():
    with pytest.raises(trim.TrimError):
        trim.trim(Die(raw_codes=3.3, sign=-1))


@pytest.mark.parametrize("reading", [float("nan"), float("inf"), "0.1", None, True])
def test_garbled_reading_fails(reading):
    with pytest.raises(trim.TrimError, match="unusable"):
        trim.trim(Die(garble=reading))


@pytest.mark.parametrize("cutoff, code", [(10e3, 8), (10e3 / 1.04 ** 3, 11), (10e3 * 1.04 ** 2, 6)])
def test_cutoff_code(cutoff, code):
    result = trim.trim(Die(cutoff_hz=cutoff))
    assert result.fc_code == code
    assert abs(result.gain_db - trim.TARGET_DB) < 0.1


def test_cutoff_nearest_of_two():
    # halfway in log between codes 8 and 9 leans to 9 by a hair
    result = trim.trim(Die(cutoff_hz=10e3 / 1.04 ** 0.6))
    assert result.fc_code == 9


def placed(place, fc_step=0.04):
    """A die whose 10 kHz point lies at a code, which may be a fraction or beyond the range."""
    return Die(cutoff_hz=10e3 / (1 + fc_step) ** (place - trim.FC_MID), fc_step=fc_step)


@pytest.mark.parametrize("place, code", [(14.8, 15), (15.2, 15), (0.2, 0), (-0.2, 0)])
def test_cutoff_rail_code_within_half_a_step(place, code):
    result = trim.trim(placed(place))
    assert result.fc_code == code
    assert abs(result.gain_db - trim.TARGET_DB) < 0.1


@pytest.mark.parametrize("place, code", [(15.7, 15), (-0.7, 0)])
def test_cutoff_rail_code_within_tolerance(place, code):
    # 0.7 of a 4 % step beyond the rail leaves the cutoff 2.8 % from 10 kHz
    assert trim.trim(placed(place)).fc_code == code


@pytest.mark.parametrize("place, rail", [(15.9, 15), (-0.9, 0)])
def test_cutoff_beyond_tolerance_past_the_rail_fails(place, rail):
    # 0.9 of a step leaves 3.6 %
    with pytest.raises(trim.TrimError, match=f"rail code {rail}") as error:
        trim.trim(placed(place))
    assert error.value.fc_code == rail


def test_cutoff_rail_rules_apart():
    # 10 % steps: 0.4 of a step past the crossing is 3.9 % but still the nearer code
    assert trim.trim(placed(14.6, fc_step=0.10)).fc_code == 15
    # 1 % steps: two steps beyond the rail are within 3 %, four are not
    assert trim.trim(placed(17, fc_step=0.01)).fc_code == 15
    with pytest.raises(trim.TrimError, match="rail code 15"):
        trim.trim(placed(19, fc_step=0.01))
    assert trim.trim(placed(-2, fc_step=0.01)).fc_code == 0
    with pytest.raises(trim.TrimError, match="rail code 0"):
        trim.trim(placed(-4, fc_step=0.01))


@pytest.mark.parametrize("cutoff", [10e3, 12.5e3, 7.7e3])
def test_butterworth_cutoff_known_answers(cutoff):
    gain = -10 * math.log10(1 + (trim.TONE_HZ / cutoff) ** 4)
    assert trim.butterworth_cutoff(gain) == pytest.approx(cutoff, rel=1e-9)


@pytest.mark.parametrize("gain", [0.0, 0.5])
def test_butterworth_cutoff_without_a_cutoff(gain):
    assert trim.butterworth_cutoff(gain) is None


def test_butterworth_cutoff_far_down_the_slope():
    # 80 dB a decade: 4000 dB down puts the cutoff 50 decades below the tone
    assert trim.butterworth_cutoff(-4000.0) == pytest.approx(trim.TONE_HZ * 1e-50, rel=1e-6)


def test_cutoff_rail_with_an_absurd_reading_fails():
    class Deep(Die):
        def gain_db(self, frequency):
            return -4000.0 + self.codes[1]

    with pytest.raises(trim.TrimError, match="rail code 15"):
        trim.trim(Deep())


def test_cutoff_out_of_range_fails():
    with pytest.raises(trim.TrimError, match="rail"):
        trim.trim(Die(cutoff_hz=20e3))
    with pytest.raises(trim.TrimError, match="rail"):
        trim.trim(Die(cutoff_hz=5e3))


class Counter:
    """A rising value with its crossing at a given place, counting its readings."""

    def __init__(self, crossing, shape=lambda x: x):
        self.crossing, self.shape, self.readings = crossing, shape, []

    def __call__(self, code):
        self.readings.append(code)
        return self.shape(code - self.crossing)


CROSSINGS = [0.5, 1.5, 17.2, 31.7, 32.4, 46.9, 62.5]


@pytest.mark.parametrize("crossing", CROSSINGS)
@pytest.mark.parametrize("shape, most", [(lambda x: x, 4), (lambda x: x + 0.0001 * x ** 3, 5)])
def test_secant_crossing_near_linear(crossing, shape, most):
    value = Counter(crossing, shape)
    assert trim.secant_crossing(value, 63, 32, "value") == math.floor(crossing)
    print(f"crossing {crossing}: {len(set(value.readings))} readings")
    assert len(set(value.readings)) <= most


@pytest.mark.parametrize("crossing", CROSSINGS)
@pytest.mark.parametrize("shape", [lambda x: x + 0.004 * x ** 3, lambda x: math.sinh(x / 20),
                                   lambda x: x ** 3])
def test_secant_crossing_bowed(crossing, shape):
    # a zero slope at the crossing costs up to two readings a bit
    value = Counter(crossing, shape)
    assert trim.secant_crossing(value, 63, 32, "value") == math.floor(crossing)
    print(f"crossing {crossing}: {len(set(value.readings))} readings")
    assert len(set(value.readings)) <= 2 * 6


def test_secant_crossing_outside_the_range():
    assert trim.secant_crossing(Counter(-3.5), 63, 32, "value") == 0
    assert trim.secant_crossing(Counter(70.5), 63, 32, "value") == 63


def test_secant_crossing_falling_value_fails():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.secant_crossing(lambda code: 20.5 - code, 63, 32, "value")


def test_trim_takes_fewer_readings_than_a_binary_search():
    # a binary search takes six offset and four cutoff readings before its neighbours
    result = trim.trim(Die(raw_codes=-11.3, cutoff_hz=10e3 * 1.04 ** 2.3))
    assert (result.os_code, result.fc_code) == (43, 6)
    assert result.readings <= 9
