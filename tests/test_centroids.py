import klayout.db as db
import pytest

from measure import centroids
from measure.waves import MeasureError

# Main units have their dielectric off their origin, as the kit's do, so a
# turned unit's centroid moves; trim units are centred.
MAIN_BOX = (-1.0, -0.5, 0.5, 0.5)
TRIM_BOX = (-1.0, -1.0, 1.0, 1.0)
RESISTOR_BOX = (-0.5, -2.0, 0.5, 2.0)

# cell role: list of (x, y, degrees)
PLACES = {
    "res_a": [(0, 0, 0), (10, 0, 0)],
    "res_b": [(4, 0, 0), (8, 0, 0)],
    "res_dummy": [(-4, 0, 0), (14, 0, 0)],
    "cap_a": [(0, 20, 0), (20, 20, 0)],
    "cap_b": [(10, 22, 180), (10, 18, 180)],
    "cap_dummy": [(-10, 20, 0)],
    "trim_a": [(40, 0, 0), (40, 10, 0)],
    "trim_b16": [(30, 1, 0), (50, 13, 0)],
    "trim_b8": [(20, 5, 0), (60, 5, 0)],
    "trim_b4": [(20, 0, 0)],
    "trim_b2": [(60, 10, 0)],
    "trim_b1": [(45, 5, 0)],
    "trim_dummy": [(60, 0, 0), (20, 10, 0), (35, 5, 0)],
}


def write_core(path, places=PLACES, layers=((89, 44), (66, 13))):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("integrator_core")
    for role, spots in places.items():
        cell = layout.create_cell(f"integrator_core_{role}")
        layer = (66, 13) if role.startswith("res") else (89, 44)
        box = RESISTOR_BOX if role.startswith("res") else MAIN_BOX if role.startswith("cap") else TRIM_BOX
        if layer in layers:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        for x, y, degrees in spots:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, degrees, False, x, y)))
    layout.write(str(path))
    return path


def write_netlist(path, places=PLACES):
    """An extracted netlist with one device for each placed unit of PLACES."""
    lines = [".subckt integrator_core in x_a x_b sum_a sum_b out_a out_b vss"]
    nets = {"cap_a": "sum_a out_a", "cap_b": "sum_b out_b", "trim_a": "trim_a out_a",
            **{f"trim_b{weight}": f"trim_b{weight} out_b" for weight in (16, 8, 4, 2, 1)}}
    for role, spots in places.items():
        if role in nets:
            width = 11 if role.startswith("cap") else 2
            lines += [f"X{role}{index} {nets[role]} sky130_fd_pr__cap_mim_m3_1 l={width} w={width}"
                      for index in range(len(spots))]
    lines += ["Xr1 in link_a vss sky130_fd_pr__res_high_po_5p73 l=7.56",
              "Xr2 x_a link_a vss sky130_fd_pr__res_high_po_5p73 l=7.56",
              "Xr3 in link_b vss sky130_fd_pr__res_high_po_5p73",
              "+ l=7.56",
              "Xr4 link_b x_b vss sky130_fd_pr__res_high_po_5p73 l=7.56",
              "Xr5 vss vss vss sky130_fd_pr__res_high_po_5p73 l=7.56",
              ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


def offsets(tmp_path, places=PLACES, **options):
    return centroids.offsets(write_core(tmp_path / "core.gds", places, **options),
                             write_netlist(tmp_path / "core.spice", places))


def test_known_offsets_of_each_pair(tmp_path):
    figures = offsets(tmp_path)
    # A's strips at 5 against B's at 6
    assert figures["resistor_dx_um"] == pytest.approx(-1.0)
    assert figures["resistor_dy_um"] == pytest.approx(0.0)
    # A's dielectric at 9.75, B's turned at 10.25
    assert figures["main_dx_um"] == pytest.approx(-0.5)
    assert figures["main_offset_um"] == pytest.approx(0.5)
    # B16 two above A
    assert figures["b16_dx_um"] == pytest.approx(0.0)
    assert figures["b16_dy_um"] == pytest.approx(2.0)
    # trim array's centre at (40, 64 / 12)
    assert figures["b8_dx_um"] == pytest.approx(0.0)
    assert figures["b8_dy_um"] == pytest.approx(-0.333)
    assert figures["b4_dx_um"] == pytest.approx(-20.0)
    assert figures["b4_dy_um"] == pytest.approx(-5.333)
    assert figures["b2_dx_um"] == pytest.approx(20.0)
    assert figures["b2_dy_um"] == pytest.approx(4.667)
    assert figures["b1_dx_um"] == pytest.approx(5.0)
    assert figures["b1_offset_um"] == pytest.approx(5.011)


def test_exchanged_partners_change_sign(tmp_path):
    places = dict(PLACES, res_a=PLACES["res_b"], res_b=PLACES["res_a"],
                  trim_a=PLACES["trim_b16"], trim_b16=PLACES["trim_a"])
    figures = offsets(tmp_path, places)
    assert figures["resistor_dx_um"] == pytest.approx(1.0)
    assert figures["b16_dy_um"] == pytest.approx(-2.0)


def test_common_centroid_prints_zero(tmp_path):
    places = dict(PLACES, cap_b=[(0, 20, 0), (20, 20, 0)], cap_a=[(0, 24, 0), (20, 16, 0)])
    figures = offsets(tmp_path, places)
    assert figures["main_offset_um"] == 0


def test_missing_cell_fails(tmp_path):
    places = {role: spots for role, spots in PLACES.items() if role != "trim_b2"}
    with pytest.raises(MeasureError, match="integrator_core_trim_b2"):
        offsets(tmp_path, places)


def test_missing_layer_fails(tmp_path):
    with pytest.raises(MeasureError, match="66/13"):
        offsets(tmp_path, layers=((89, 44),))


def test_unplaced_cell_fails(tmp_path):
    with pytest.raises(MeasureError, match="hold nothing"):
        offsets(tmp_path, dict(PLACES, trim_b1=[]))


def test_unequal_partners_fail(tmp_path):
    with pytest.raises(MeasureError, match="integrator_core_cap_b"):
        offsets(tmp_path, dict(PLACES, cap_b=PLACES["cap_b"][:1]))


def test_layout_unlike_the_netlist_fails(tmp_path):
    gds = write_core(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice", dict(PLACES, trim_b8=PLACES["trim_b8"][:1]))
    with pytest.raises(MeasureError, match="places 2 of integrator_core_trim_b8, the netlist holds 1"):
        centroids.offsets(gds, netlist)


def test_broken_resistor_chain_fails(tmp_path):
    gds = write_core(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice")
    netlist.write_text(netlist.read_text().replace("Xr2 x_a link_a", "Xr2 x_a open_a"))
    with pytest.raises(MeasureError, match="from x_a meets 0 strips at open_a"):
        centroids.offsets(gds, netlist)


def test_garbled_width_fails(tmp_path):
    gds = write_core(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice")
    netlist.write_text(netlist.read_text().replace("w=2", "w=two", 1))
    with pytest.raises(MeasureError, match="'two', not a number"):
        centroids.offsets(gds, netlist)


def test_netlist_without_devices_fails(tmp_path):
    gds = write_core(tmp_path / "core.gds")
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt integrator_core in vss\n.ends\n")
    with pytest.raises(MeasureError, match="no kit devices"):
        centroids.offsets(gds, netlist)


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "core.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(MeasureError, match="could not be read"):
        centroids.offsets(path, write_netlist(tmp_path / "core.spice"))


@pytest.mark.parametrize("absent", ["core.gds", "core.spice"])
def test_missing_input_fails(tmp_path, absent):
    gds = write_core(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice")
    (tmp_path / absent).unlink()
    with pytest.raises(MeasureError, match="could not be read"):
        centroids.offsets(gds, netlist)


def test_main_prints_figures(tmp_path, capsys):
    gds = write_core(tmp_path / "core.gds")
    netlist = write_netlist(tmp_path / "core.spice")
    assert centroids.main([str(gds), str(netlist)]) == 0
    assert "b16_dy_um = 2\n" in capsys.readouterr().out
    assert centroids.main([str(tmp_path / "absent.gds"), str(netlist)]) == 1
    assert centroids.main([str(gds)]) == 2
