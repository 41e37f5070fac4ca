"""driver/measure.py without ngspice: the weaker output network sets the window."""
import pytest

from acxpi.driver.measure import Point, output_stage, predicted_t80

# two made-up inverters: in the first the n network is weaker, in the second the p one
N_WEAK = """.subckt inv A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15
.ends"""
P_WEAK = """.subckt inv A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends"""


@pytest.mark.parametrize("text", [N_WEAK, P_WEAK])
def test_output_stage_takes_the_weaker_network(text):
    squares, width = output_stage(text, "Y")
    assert squares == pytest.approx(1 / 0.15)
    assert width == pytest.approx(4.0)


def test_output_stage_without_one_network_raises():
    one = "\n".join(l for l in N_WEAK.splitlines() if "pfet" not in l)
    with pytest.raises(Exception, match="no output devices"):
        output_stage(one, "Y")


def test_window_grows_with_load_and_ramp():
    a = predicted_t80(Point("a", 10e-12, 1e-15), 10, 4, 1.8)
    b = predicted_t80(Point("b", 10e-12, 1e-12), 10, 4, 1.8)
    c = predicted_t80(Point("c", 1.5e-9, 1e-15), 10, 4, 1.8)
    assert b > a and c > a
    assert c - a == pytest.approx((1.5e-9 - 10e-12) / 0.6)
