"""Cases of the second plan review"""

import logging
import math
from pathlib import Path

from khn import spice

log = logging.getLogger(__name__)

CASES = Path(__file__).resolve().parent / "cases"


def test_bp_and_hp_outputs_reject_dc_only_with_the_extra_groups(tmp_path):
    log.info("running the signal-flow graph with ideal lossy integrators")
    figures = spice.run((CASES / "sfg_outputs.sp").read_text(), 60, tmp_path,
                        expect=("hp_rejection_db", "bp_rejection_db", "hpz_rejection_db", "bpz_rejection_db"))
    log.info(figures)

    # Outputs as the plan takes them: HP flattens at 1/8, BP is 6.5 dB down
    assert abs(figures["hp_rejection_db"] - 20 * math.log10(8)) < 0.5
    assert figures["bp_rejection_db"] < 10

    # Outputs formed as u - 2 y1 + y2/HBP and y1 - y2/HBP
    assert figures["hpz_rejection_db"] > 50
    assert figures["bpz_rejection_db"] > 20
