# ============================================================================
# test_spicelib.py  netlist reading of the bench library
# ============================================================================
import pytest

from benches import spicelib


def test_subckts_through_includes(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "summer.sp").write_text("* summer\n.SUBCKT summer inp inn\n.ends\n")
    (tmp_path / "cells" / "bias.sp").write_text(".subckt bias iref vbn\n.ends\n.subckt   strongarm a b\n.ends\n")
    top = tmp_path / "top.sp"
    top.write_text('* cells\n.include "cells/summer.sp"\n.include cells/bias.sp\n.subckt local x\n.ends\n')
    assert spicelib.netlist_subckts(top) == {"summer", "bias", "strongarm", "local"}


def test_subckts_of_an_include_loop_read_once(tmp_path):
    (tmp_path / "a.sp").write_text('.include "b.sp"\n.subckt ca x\n.ends\n')
    (tmp_path / "b.sp").write_text('.include "a.sp"\n.subckt cb x\n.ends\n')
    assert spicelib.netlist_subckts(tmp_path / "a.sp") == {"ca", "cb"}


def test_subckts_missing_include_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text('.include "nothing.sp"\n')
    with pytest.raises(spicelib.SimulationError):
        spicelib.netlist_subckts(top)
    with pytest.raises(spicelib.SimulationError):
        spicelib.netlist_subckts(tmp_path / "absent.sp")
