import pytest

from rfmeas.bench import Hierarchy, selft_lines
from rfmeas.netlist import NetlistError, devices, probe_emitter, read_subckts

PASSIVES = """* passives
.subckt lq a b l=100p
L1 a x {l}
R1 x b {2*3.14159*79e9*l/15}
.ends lq
.subckt cq a b c=40f
C1 a x {c}
R1 x b 1
.ends cq
.subckt inverter car node_a feed gnd
Xfeed car feed lq l=200p
Xc1 car gnd cq c=20f
Xl car node_a lq
+ l=101p
.ends inverter
"""

# Both sides' emitters on one pin ve, one wiring estimate to ground
DOHERTY_SHARED = """.include passives.sp
.subckt doherty rf_in rf_outp rf_outn vbias vcc gnd en
Xcarrier in_p in_n col_p col_n vcc car_ve gnd en car_cb car_vcasc carrier_core
Xaux ain_p ain_n aux_p aux_n vbias vcc aux_ve gnd aux_cb aux_vcasc aux_core
Xle_car car_ve gnd lq l=8p     $ emitter wiring estimate
Xle_aux gnd aux_ve lq l=8p
Xinv_p col_p node_p feed gnd inverter
Xinv_n col_n node_n feed gnd inverter
{extra}.ends doherty
"""

# Each side's emitters on their own pin, a wiring estimate a side and a shared return
DOHERTY_SIDES = """.include passives.sp
.subckt doherty rf_in rf_outp rf_outn vbias vcc gnd en
Xcarrier in_p in_n col_p col_n vcc car_ve_p car_ve_n gnd en car_cb car_vcasc carrier_core
Xaux ain_p ain_n aux_p aux_n vbias vcc aux_ve_p aux_ve_n gnd aux_cb aux_vcasc aux_core
Xle_car_p car_ve_p car_ve lq l=3p
Xle_car_n car_ve_n car_ve lq l=3p
Xle_car car_ve gnd lq l=5p
Xle_aux_p aux_ve_p aux_ve lq l=3p
Xle_aux_n aux_ve_n aux_ve lq l=3p
Xle_aux aux_ve gnd lq l=5p
Cw_aux_ve aux_ve gnd 2f
Xinv_p col_p node_p feed gnd inverter
Xinv_n col_n node_n feed gnd inverter
{extra}.ends doherty
"""

TOP = """.include doherty.sp
.subckt molvane_analog rf_in rf_outp rf_outn vcc vdd gnd iref en_d code5_d code4_d code3_d
+ code2_d code1_d code0_d cmp_clk_d cmp
Xrf rf_in rf_outp rf_outn vbias vcc gnd en doherty
Xrep vbias sense ref iref vdd gnd replica
XMen en en_d gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends molvane_analog
"""

CELLS_SHARED = """.subckt carrier_core inp inn outp outn vcc ve gnd en cb vcasc
XQce_p1 mid_p base_p ve gnd npn13G2 Nx=10
XQcb_p1 outp cb mid_p gnd npn13G2 Nx=10
XQce_n1 mid_n base_n ve gnd npn13G2 Nx=10
XQcb_n1 outn cb mid_n gnd npn13G2 Nx=10
XRfeed_p bias base_p gnd rppd w=1u l=5u m=1 b=0
XQbuffer vcc ref bias gnd npn13G2 Nx=1
.ends
.subckt aux_core inp inn outp outn vbias vcc ve gnd cb vcasc
xunit_1_ mid_p base_1_ vbias ve gnd aux_unit
xunit_0_ mid_p base_0_ vbias ve gnd aux_unit
XQcb_p1 outp cb mid_p gnd npn13G2 Nx=8
XQcasc vcc casc_ref vcasc gnd npn13G2 Nx=6
.ends
.subckt aux_unit col base vbias ve gnd
XQunit col base ve gnd npn13G2 Nx=1
XRfeed vbias base gnd rppd w=0.5u l=20u
.ends
.subckt replica vbias sense ref iref vdd gnd
XQr1 rc vbias gnd gnd npn13G2
XMdiode rc rc vdd vdd sg13_lv_pmos w=40u l=0.5u
.ends
"""

CELLS_SIDES = (CELLS_SHARED
               .replace("outn vcc ve gnd en cb vcasc", "outn vcc ve_p ve_n gnd en cb vcasc")
               .replace("base_n ve gnd npn13G2 Nx=10", "base_n ve_n gnd npn13G2 Nx=10")
               .replace("base_p ve gnd npn13G2 Nx=10", "base_p ve_p gnd npn13G2 Nx=10")
               .replace("vbias vcc ve gnd cb vcasc", "vbias vcc ve_p ve_n gnd cb vcasc")
               .replace("vbias ve gnd aux_unit", "vbias ve_p gnd aux_unit"))


def write(folder, doherty=DOHERTY_SHARED, cells=CELLS_SHARED, extra=""):
    (folder / "passives.sp").write_text(PASSIVES)
    (folder / "doherty.sp").write_text(doherty.format(extra=extra))
    (folder / "molvane.sp").write_text(TOP)
    (folder / "cells.spice").write_text(cells)
    return folder / "molvane.sp", [folder / "cells.spice"]


def hierarchy(folder, **kwargs):
    top, cells = write(folder, **kwargs)
    return Hierarchy(top, cells=cells)


# READING
def test_subckts_follow_includes_and_continuations(tmp_path):
    top, cells = write(tmp_path)
    subckts = read_subckts(top)
    assert set(subckts) == {"lq", "cq", "inverter", "doherty", "molvane_analog"}
    element = subckts["inverter"][1][2]
    assert (element.name, element.nodes, element.cell, element.params) == \
        ("xl", ["car", "node_a"], "lq", {"l": "101p"})
    assert len(subckts["molvane_analog"][0]) == 16
    assert set(read_subckts(*cells, top)) > {"carrier_core", "aux_unit", "doherty"}


def test_flattened_names_of_bus_unit_cells(tmp_path):
    top, cells = write(tmp_path)
    subckts = read_subckts(*cells, top)
    found = {device.path: device for device in devices(subckts, "aux_core", "xa", ["i", "j", "op", "on",
                                                                                "vb", "vcc", "e", "0",
                                                                                "c", "vc"])}
    unit = found["xa.xunit_1_.xqunit"]
    assert unit.terminals == {"c": "xa.mid_p", "b": "xa.base_1_", "e": "e", "bn": "0"}
    assert unit.params == {"nx": "1"}
    assert "xa.xunit_1_.xrfeed" not in found


def test_port_count_and_unknown_cell_are_refused(tmp_path):
    top, cells = write(tmp_path, cells=CELLS_SHARED.replace("ve gnd aux_unit", "gnd aux_unit", 1))
    with pytest.raises(NetlistError, match="aux_unit"):
        Hierarchy(top, cells=cells)
    top, cells = write(tmp_path, cells=CELLS_SHARED.replace("npn13G2 Nx=6", "npn13G2v Nx=6"))
    with pytest.raises(NetlistError, match="npn13g2v"):
        Hierarchy(top, cells=cells)


# PROBES AND DEVICES
@pytest.mark.parametrize("doherty, cells", [(DOHERTY_SHARED, CELLS_SHARED), (DOHERTY_SIDES, CELLS_SIDES)])
def test_nets_found_by_port_name(tmp_path, doherty, cells):
    names = hierarchy(tmp_path, doherty=doherty, cells=cells)
    assert names.vbias == "xdut.vbias"
    assert (names.sense, names.ref) == ("xdut.sense", "xdut.ref")
    assert names.carrier_nodes == ["xdut.xrf.col_p", "xdut.xrf.col_n"]
    assert names.cascode_bases == ["xdut.xrf.car_cb", "xdut.xrf.aux_cb"]
    assert names.carrier_currents[1] == [("@r.xdut.xrf.xinv_n.xfeed.r1[i]", 1),
                                         ("@r.xdut.xrf.xinv_n.xc1.r1[i]", 1),
                                         ("@r.xdut.xrf.xinv_n.xl.r1[i]", 1)]
    assert names.carrier_bases == ["xdut.xrf.xcarrier.base_n", "xdut.xrf.xcarrier.base_p"]


def test_auxiliary_current_is_the_shared_return(tmp_path):
    # aux_ve sits on the far end of its inductor, so the resistor current runs into the node
    assert hierarchy(tmp_path).aux_emitter == [("@r.xdut.xrf.xle_aux.r1[i]", -1)]
    sides = hierarchy(tmp_path, doherty=DOHERTY_SIDES, cells=CELLS_SIDES)
    assert sides.aux_emitter == [("@r.xdut.xrf.xle_aux.r1[i]", 1)]


def test_two_returns_are_refused(tmp_path):
    with pytest.raises(NetlistError, match="found 2"):
        hierarchy(tmp_path, doherty=DOHERTY_SIDES, cells=CELLS_SIDES,
                  extra="Xle_extra aux_ve_n gnd lq l=1p\n")


def test_unprobed_element_at_the_carrier_output_is_refused(tmp_path):
    with pytest.raises(NetlistError, match="cw_p"):
        hierarchy(tmp_path, extra="Cw_p col_p gnd 5f\n")


@pytest.mark.parametrize("doherty, cells", [(DOHERTY_SHARED, CELLS_SHARED), (DOHERTY_SIDES, CELLS_SIDES)])
def test_device_groups(tmp_path, doherty, cells):
    names = hierarchy(tmp_path, doherty=doherty, cells=cells)
    paths = lambda group: sorted(device.path.split(".", 2)[2] for device in group)
    assert len(names.hbts) == 10
    assert paths(names.carrier_ce) == ["xcarrier.xqce_n1", "xcarrier.xqce_p1"]
    assert paths(names.carrier_cb) == ["xcarrier.xqcb_n1", "xcarrier.xqcb_p1"]
    assert paths(names.aux_ce) == ["xaux.xunit_0_.xqunit", "xaux.xunit_1_.xqunit"]
    assert paths(names.aux_cb) == ["xaux.xqcb_p1"]
    assert sorted(device.path for device in names.lv_mos) == ["xdut.xmen", "xdut.xrep.xmdiode"]
    mos = next(device for device in names.lv_mos if device.path == "xdut.xmen")
    assert mos.terminals == {"d": "xdut.en", "g": "en_d", "s": "0", "b": "0"}


# SELF-HEATING SWITCH
def test_selft_on_every_npn13g2_instance(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cell\n.subckt unit c b e gnd\nXQ1 c b e gnd npn13G2 Nx=10 selft=1\n"
                    "XQ2 c b\n+ e gnd npn13g2\nXR1 c b gnd rppd w=1u l=2u\n"
                    "XQ3 c b e gnd npn13G2v Nx=1\n.ends\n")
    lines = list(selft_lines([path], "hbt_selft"))
    assert lines == [".subckt unit c b e gnd",
                     "XQ1 c b e gnd npn13G2 Nx=10 selft={hbt_selft}",
                     "XQ2 c b e gnd npn13g2 selft={hbt_selft}",
                     "XR1 c b gnd rppd w=1u l=2u",
                     "XQ3 c b e gnd npn13G2v Nx=1",
                     ".ends"]


# LOOP PROBES
FOLLOWERS = """* two cells with a follower each
.subckt core vcc ref bias gnd
XQbuffer vcc ref
+ bias gnd npn13G2 Nx=1
XQref ref bias gnd gnd npn13g2 nx=1
.ends
.subckt other vcc ref bias gnd
XQbuffer vcc ref bias gnd npn13G2 Nx=1
.ends
"""


def test_probe_splits_only_the_named_emitter():
    text = probe_emitter(FOLLOWERS, "core", "xqbuffer", "buffer", "mirror")
    lines = text.splitlines()
    assert "XQbuffer vcc ref buffer gnd npn13G2 Nx=1" in lines
    assert "XQref ref bias gnd gnd npn13g2 nx=1" in lines
    assert lines.index("vprobe_mirror buffer bias 0") < lines.index(".ends")
    assert lines.index("iprobe_mirror bias gnd 0") < lines.index(".ends")
    assert lines.count("vprobe_mirror buffer bias 0") == 1
    assert lines[-2] == "XQbuffer vcc ref bias gnd npn13G2 Nx=1"


@pytest.mark.parametrize("cell, device", [("core", "xqcasc"), ("none", "xqbuffer"), ("core", "xqref")])
def test_probe_refuses_a_missing_or_wrong_device(cell, device):
    text = FOLLOWERS.replace("XQref ref bias gnd gnd npn13g2", "XQref ref bias gnd gnd rppd")
    with pytest.raises(NetlistError):
        probe_emitter(text, cell, device, "buffer", "mirror")


def test_probe_refuses_a_cell_without_gnd():
    with pytest.raises(NetlistError):
        probe_emitter(FOLLOWERS.replace(" gnd\n", " vss\n", 1), "core", "xqbuffer", "buffer", "mirror")
