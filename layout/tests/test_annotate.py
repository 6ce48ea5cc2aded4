import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from annotate import (AnnotateError, annotate, junction_ff, merge_parallel_capacitors,  # noqa: E402
                      merge_parallel_fingers, merge_resistor_chains,
                      read_pockets)

NETLIST = """* extracted
.subckt block rfp rfn vout vss
X0 x1_a rfp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 x1_b rfn
+ sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 x1_a g s1 s1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 x2_a rfp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 rfp vss 1.2f
.ends
"""
BLOCKS = {"x1": "x1_", "x2": "x2_"}
# each capacitor on a port needs its route
TRUNKS = {"rfp.x2": 1.5, "rfp.x1": 0.5, "rfn.x1": 2.5,
          "rfp.x1.a": 0.4, "rfp.x2.a": 0.7, "rfn.x1.b": 0.6}


def lines_of(text, start):
    return [line for line in text.splitlines() if line.lower().startswith(start)]


def test_junction_known_answer():
    # 30 um2 and 23 um at 0.33 V: 0.389*30/1.5612^0.34 + 0.374*23/1.6168^0.234
    assert junction_ff(30, 23, 0.33) == pytest.approx(10.029 + 7.687, rel=1e-3)
    assert junction_ff(30, 23, 0.0) == pytest.approx(0.389 * 30 + 0.374 * 23)


def test_trunk_taps_are_chained_in_record_order():
    text = annotate(NETLIST, "block", TRUNKS, ["rfp", "rfn"], BLOCKS, [])
    assert lines_of(text, "rtrunk") == ["rtrunk_rfn_x1 rfn rfn_x1_tap 2.5",
                                        "rtrunk_rfp_x2 rfp rfp_x2_tap 1.5",
                                        "rtrunk_rfp_x1 rfp_x2_tap rfp_x1_tap 0.5"]
    assert lines_of(text, "rbranch_x2_a") == ["rbranch_x2_a_rfp rfp_x2_tap x2_a_rfp_feed 0.7"]
    assert lines_of(text, "rbranch_x1_a") == ["rbranch_x1_a_rfp rfp_x1_tap x1_a_rfp_feed 0.4"]
    # wiring capacitance stays on the port
    assert lines_of(text, "c0") == ["C0 rfp vss 1.2e-15"]
    assert lines_of(text, ".subckt") == [".subckt block rfp rfn vout vss"]


def test_branch_and_plate_sit_on_their_own_capacitor():
    routes = dict(TRUNKS, **{"a.x1.xm1": 2.0, "a.x1.xm3": 3.0, "a.x1.xr1": 20.0})
    text = annotate(NETLIST, "block", routes, ["rfp", "rfn"], BLOCKS, [])
    assert lines_of(text, "x0") == ["X0 x1_a_rfp_plate x1_a_rfp_feed sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]
    # the largest plate route of the net to a device, not the first, the sum or a bias resistor
    assert lines_of(text, "rplate") == ["rplate_x1_a_rfp x1_a_rfp_plate x1_a 3"]
    assert lines_of(text, "x1 ") == ["X1 x1_b x1_b_rfn_feed sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]
    assert lines_of(text, "x2") == ["X2 x1_a g s1 s1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1"]


def test_pocket_capacitance_between_its_nets():
    pocket = {"devices": "m1", "pwell": "s1", "dnwell": "vout", "area": 30, "perimeter": 23}
    text = annotate(NETLIST, "block", TRUNKS, ["rfp", "rfn"], BLOCKS, [pocket])
    (line,) = lines_of(text, "cpocket")
    name, pwell, dnwell, value = line.split()
    assert (pwell, dnwell) == ("s1", "vout")
    assert float(value.rstrip("f")) == pytest.approx(junction_ff(30, 23, 0.33), rel=1e-3)
    assert text.index(line) < text.index(".ends")


@pytest.mark.parametrize("routes", [
    {key: value for key, value in TRUNKS.items() if key != "rfn.x1"},     # no trunk for rfn
    {key: value for key, value in TRUNKS.items() if key != "rfp.x2.a"},   # capacitor with no route
    dict(TRUNKS, **{"rfp.x1.b": 0.4}),             # no capacitor between rfp and x1_b
    dict(TRUNKS, **{"rfp.x1.q": 0.4}),             # no net x1_q
    dict(TRUNKS, **{"rfp.x9.a": 0.4}),             # unknown block
    dict(TRUNKS, **{"rfn.x2.a": 0.4}),             # no trunk tap for x2 on rfn
    dict(TRUNKS, **{"b.x2.xm2": 0.4}),             # plate route with no branch
    dict(TRUNKS, **{"rfp.a": 0.4}),                # neither form
])
def test_routes_that_do_not_fit_the_netlist_fail(routes):
    with pytest.raises(AnnotateError):
        annotate(NETLIST, "block", routes, ["rfp", "rfn"], BLOCKS, [])


def test_pocket_on_a_missing_net_fails():
    pocket = {"devices": "m1", "pwell": "s2", "dnwell": "vout", "area": 30, "perimeter": 23}
    with pytest.raises(AnnotateError):
        annotate(NETLIST, "block", TRUNKS, ["rfp", "rfn"], BLOCKS, [pocket])


def test_junction_device_in_the_extraction_fails():
    with pytest.raises(AnnotateError):
        annotate(NETLIST.replace("C0 rfp", "D0 rfp"), "block", TRUNKS, ["rfp", "rfn"], BLOCKS, [])


def test_cut_netlist_fails():
    with pytest.raises(AnnotateError):
        annotate(NETLIST.replace(".ends", ""), "block", TRUNKS, ["rfp", "rfn"], BLOCKS, [])


@pytest.mark.parametrize("text", ["pocket m1 s1 vout 30 23 40\n", "pocket m1 s1 vout x 23 40 30\n",
                                  "well m1 s1 vout 30 23 40 30\n", ""])
def test_garbled_pocket_records_fail(tmp_path, text):
    path = tmp_path / "cell.pockets"
    path.write_text(text)
    with pytest.raises(AnnotateError):
        read_pockets(path)


CHAIN = """X0 g rfp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 g n1 vss sky130_fd_pr__res_high_po_0p35 l=20
X2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=20
X3 n3 n2 vss sky130_fd_pr__res_high_po_0p35 l=20
X4 n3 bias vss sky130_fd_pr__res_high_po_0p35 l=20
X5 bias m1 vss sky130_fd_pr__res_high_po_0p35 l=1k
X6 m1 dc vss sky130_fd_pr__res_high_po_0p35 l=1000
X7 dc s vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X8 bias m2 vss sky130_fd_pr__res_high_po_1p41 l=7
C1 n1 vss 1f
C2 n3 vss 2f
""".splitlines()


def resistors(lines):
    return sorted(line.split()[1:3] + [line.split()[-1]] for line in lines if "res_high" in line)


def test_rf_chain_is_tapered_from_its_rf_end_and_dc_chain_becomes_one():
    merged = merge_resistor_chains(CHAIN, ["rfp"], sections=2)
    assert resistors(merged) == [["bias", "dc", "l=2000"], ["bias", "m2", "l=7"],
                                 ["g", "n1", "l=20"], ["n1", "bias", "l=60"]]
    # the capacitance of merged-away nets moves to the nearer section end
    assert "C1 n1 vss 1f" in merged and "C2 bias vss 2f" in merged


def test_taper_doubles_up_to_the_section_count():
    segments = [f"X{i} n{i} n{i + 1} vss sky130_fd_pr__res_high_po_0p35 l=20" for i in range(20)]
    lines = ["X99 n0 rfp sky130_fd_pr__cap_mim_m3_1 l=5 w=5"] + segments
    lengths = [line.split()[-1] for line in merge_resistor_chains(lines, ["rfp"], sections=4)[1:]]
    assert lengths == ["l=20", "l=40", "l=80", "l=260"]


def test_taper_starts_at_the_rf_end_whichever_end_that_is():
    lines = [line.replace("X0 g rfp", "X0 g vss") for line in CHAIN] + \
        ["X9 bias rfp sky130_fd_pr__cap_mim_m3_1 l=5 w=5"]
    merged = merge_resistor_chains(lines, ["rfp"], sections=2)
    assert ["bias", "n3", "l=20"] in resistors(merged) or ["n3", "bias", "l=20"] in resistors(merged)


def test_chain_order_does_not_matter():
    reordered = [CHAIN[0]] + CHAIN[1:5][::-1] + CHAIN[5:]
    assert resistors(merge_resistor_chains(reordered, ["rfp"], sections=2)) == \
        resistors(merge_resistor_chains(CHAIN, ["rfp"], sections=2))


def test_storage_capacitor_does_not_make_an_rf_chain():
    lines = [line.replace(" rfp ", " vss ") for line in CHAIN]
    assert ["g", "bias", "l=80"] in resistors(merge_resistor_chains(lines, ["rfp"], sections=2))


def test_loop_of_segments_fails():
    loop = ["X1 a b vss sky130_fd_pr__res_high_po_0p35 l=20",
            "X2 b a vss sky130_fd_pr__res_high_po_0p35 l=20"]
    with pytest.raises(AnnotateError):
        merge_resistor_chains(loop, ["rfp"])


def test_parallel_capacitors_become_one_in_either_order():
    lines = ["C1 a b 1e-15", "C2 b a 2f", "C3 a vss 0.5f", "X1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1",
             "C4 a a 1f"]
    merged = merge_parallel_capacitors(lines)
    assert merged == ["C1 a b 3e-15", "C3 a vss 5e-16", "X1 a b vss sky130_fd_pr__nfet_01v8 w=1 l=1"]


def test_unreadable_capacitance_fails():
    with pytest.raises(AnnotateError):
        merge_parallel_capacitors(["C1 a b 1e-15", "C2 a b one"])


def test_fingers_of_one_transistor_become_one_device():
    lines = ["X1 pa g pb vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12 l=0.15",
             "X2 pb g pa vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12 l=0.15",
             "X3 pa g pb vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12 l=0.3",
             "X4 pa h pb vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=12 l=0.15",
             "C1 pa pb 1f"]
    merged = merge_parallel_fingers(lines)
    assert merged[0] == "X1 pa g pb vss sky130_fd_pr__nfet_01v8 ad=4 pd=24 as=4 ps=24 w=24 l=0.15 nf=2"
    # another length or another gate is another transistor
    assert len(merged) == 4 and merged[-1] == "C1 pa pb 1f"


def test_unreadable_transistor_fails():
    with pytest.raises(AnnotateError):
        merge_parallel_fingers(["X1 a g b vss sky130_fd_pr__nfet_01v8 w=one l=0.15"])


def test_lengths_and_values_read_as_spice_numbers():
    lines = ["X1 g n1 vss sky130_fd_pr__res_high_po_0p35 l=1.5k",
             "X2 n1 bias vss sky130_fd_pr__res_high_po_0p35 l=500",
             "X3 g rfp sky130_fd_pr__cap_mim_m3_1 l=5 w=5"]
    assert resistors(merge_resistor_chains(lines, ["rfp"], sections=1)) == [["g", "bias", "l=2000"]]
    with pytest.raises(AnnotateError):
        merge_parallel_capacitors(["C1 a b 1e-15", "C2 a b 2x"])
