import pytest

from sicrx.operating import check_operating_point
from sicrx.waves import MeasurementError


def test_inside_windows_passes():
    check_operating_point(0.45, {"out_i": 0.8, "out_q": 0.78})


@pytest.mark.parametrize("vref, common_modes", [
    (0.39, {"out_i": 0.8, "out_q": 0.8}),
    (0.51, {"out_i": 0.8, "out_q": 0.8}),
    (0.45, {"out_i": 0.8, "out_q": 1.05}),
    (0.45, {"out_i": 0.55, "out_q": 0.8}),
])
def test_outside_a_window_fails(vref, common_modes):
    with pytest.raises(MeasurementError):
        check_operating_point(vref, common_modes)


def test_not_a_number_fails():
    with pytest.raises(MeasurementError):
        check_operating_point(float("nan"), {"out_i": 0.8})
