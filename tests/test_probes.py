"""Hierarchical names against the simulated netlist."""

import pytest

from firkick import probes
from firkick.waveform import MeasurementError

CELLS = """\
.subckt firkick_pump VIN PH1 PH2 GA GB OUT VSS
XM2A QA P2A P1A VA sg13_lv_pmos w=100u l=0.5u ng=10 ; comment
XC1A P1A PH1 cap_cmim w=57.7u l=57.7u
.ends firkick_pump
"""

DECK = """\
* run
.include cells.spice
.subckt firkick_loads VA VSS
Cj_VA VA VSS 39f
.ends firkick_loads
.subckt firkick VIN OUT VSS
xpump VIN PH1 PH2 GA GB OUT VSS firkick_pump
xloads xpump.{inner} VSS firkick_loads
.ends firkick
xtop vin out 0 firkick
xpnp substrate xtop.xpump.{well} xtop.xpump.p1a pnpMPA a=34p p=200u
Cprobe xtop.xpump.p2a 0 1f
.ic v(xtop.xpump.xc1a.1)=0.3
.save v(out) v(xtop.xpump.p2a)
+ v(xtop.ga)
"""


def write(tmp_path, well="va", inner="va"):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.format(well=well, inner=inner))
    return deck


def test_every_name_found_in_its_scope(tmp_path):
    assert probes.check_probes(write(tmp_path)) == 5


def test_probe_of_a_missing_net_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"xtop\.xpump\.p2x"):
        probes.check_probes(write(tmp_path, well="p2x"))


def test_load_on_a_missing_inner_net_fails(tmp_path):
    with pytest.raises(MeasurementError, match=r"firkick: xpump\.wa"):
        probes.check_probes(write(tmp_path, inner="wa"))


def test_name_through_a_missing_instance_fails(tmp_path):
    deck = write(tmp_path)
    deck.write_text(deck.read_text() + ".save v(xtop.xbooster.xa)\n")
    with pytest.raises(MeasurementError, match=r"xtop\.xbooster\.xa"):
        probes.check_probes(deck)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such netlist"):
        probes.check_probes(tmp_path / "run.sp")


@pytest.mark.parametrize("net, count", [("qa", 6), ("p2x", None)])
def test_measure_in_a_control_block_is_read_as_a_probe(tmp_path, net, count):
    deck = write(tmp_path)
    deck.write_text(deck.read_text() + f".control\nmeas tran peak max v(xtop.xpump.{net}) from=1u to=2u\n.endc\n")
    if count is None:
        with pytest.raises(MeasurementError, match=r"xtop\.xpump\.p2x"):
            probes.check_probes(deck)
    else:
        assert probes.check_probes(deck) == count
