import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import supply_shift  # noqa: E402

VDD = 1.2


def ramp_table(rising, falling, points=8001):
    """VIN on the shift ramps and outputs that switch at the given VIN on each ramp."""
    end = supply_shift.RAMP[-1][0]
    time = [end * k / (points - 1) for k in range(points)]
    vin = []
    for moment in time:
        for (t0, v0), (t1, v1) in zip(supply_shift.RAMP, supply_shift.RAMP[1:]):
            if t0 <= moment <= t1:
                vin.append(v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    table = {"time": time, "vin": vin}
    for i, name in enumerate(measure.BITS):
        high, values = False, []
        for moment, level in zip(time, vin):
            if moment <= supply_shift.RISE[1]:
                high = high or level >= rising[i]
            else:
                high = high and level > falling[i]
            values.append(VDD if high else 0.0)
        table[name] = values
    return table


def test_centres_are_the_middle_of_both_edges():
    rising = [0.40 + 0.06 * i for i in range(7)]
    falling = [0.38 + 0.06 * i for i in range(7)]
    found = supply_shift.centres(ramp_table(rising, falling), VDD)
    assert found == pytest.approx([0.39 + 0.06 * i for i in range(7)], abs=2e-4)


def test_slice_that_never_switches_fails():
    rising = [0.40 + 0.06 * i for i in range(6)] + [0.90]
    falling = [0.38 + 0.06 * i for i in range(7)]
    with pytest.raises(supply_shift.ShiftError, match=r"slices \[6\]"):
        supply_shift.centres(ramp_table(rising, falling), VDD)


def test_shift_per_40mv_known_answer_and_sign():
    low = [0.39, 0.45]
    high = [0.39 + 0.012, 0.45 - 0.006]
    # 12 mV over 80 mV of VDD is 6 mV per 40 mV, a tenth of an LSB
    assert supply_shift.shift_per_40mv(low, high, 1.16, 1.24) == pytest.approx([0.1, -0.05])
    assert supply_shift.shift_per_40mv(high, low, 1.16, 1.24) == pytest.approx([-0.1, 0.05])


def test_trim_codes_read_from_the_log(tmp_path):
    (tmp_path / "command.log").write_text("# calibration\n# trim codes 58 59 60 59 61 61 63\nshift_lsb = 0.3\n")
    assert supply_shift.trim_codes(tmp_path) == [58, 59, 60, 59, 61, 61, 63]


@pytest.mark.parametrize("text", [None, "", "# trim codes 58 59 60\n", "# trim codes 58 59 60 59 61 61 130\n",
                                  "# trim codes 58 59 x 59 61 61 63\n"])
def test_missing_or_garbled_codes_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "command.log").write_text(text)
    with pytest.raises(supply_shift.ShiftError):
        supply_shift.trim_codes(tmp_path)


def test_missing_spiceinit_fails(tmp_path, capsys):
    assert supply_shift.main([str(tmp_path), "--spiceinit", str(tmp_path)]) == 1
    assert "no .spiceinit" in capsys.readouterr().err
