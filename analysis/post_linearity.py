# ==============================================================================
# post_linearity.py: DNL and INL from the linearity bench's currents
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.figures import need, read_figures  # noqa: E402
from analysis.linearity import MeasurementError, dnl_inl_from_currents  # noqa: E402


def main(folder):
    log = os.path.join(folder, "run.log")
    figures = read_figures(log)
    lsb = need(figures, [f"i_lsb{k}" for k in range(1, 16)], log)
    seg = need(figures, [f"i_seg{k}" for k in range(1, 16)], log)
    dnl, inl = dnl_inl_from_currents(lsb, seg)
    print(f"dnl_lsb = {dnl:.5f}")
    print(f"inl_lsb = {inl:.5f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    except MeasurementError as error:
        print(f"post_linearity: {error}", file=sys.stderr)
        sys.exit(1)
