import math
import re
import sys
from pathlib import Path

import klayout.db as db

from measure.waves import MeasureError, print_figures

TOP = "integrator_core"

# layers that hold each device's value: the MIM dielectric, the poly resistor's body
CAPACITOR = (89, 44)
RESISTOR = (66, 13)

# Each pair is a device against its partner; a partner of None is the
# centre of the trim array, the centroid of all its units with the dummies.
PAIRS = (
    ("resistor", RESISTOR, "integrator_core_res_a", "integrator_core_res_b"),
    ("main", CAPACITOR, "integrator_core_cap_a", "integrator_core_cap_b"),
    ("b16", CAPACITOR, "integrator_core_trim_b16", "integrator_core_trim_a"),
    ("b8", CAPACITOR, "integrator_core_trim_b8", None),
    ("b4", CAPACITOR, "integrator_core_trim_b4", None),
    ("b2", CAPACITOR, "integrator_core_trim_b2", None),
    ("b1", CAPACITOR, "integrator_core_trim_b1", None),
)
TRIM_CELLS = tuple(f"integrator_core_trim_{role}" for role in ("a", "b16", "b8", "b4", "b2", "b1", "dummy"))
# Offsets are rounded to the GDS grid, so that a common centroid prints as 0.
GRID_UM = 0.001

# nets of each capacitor role in the extracted netlist: width, top plate, bottom plate
CAPACITOR_ROLES = {
    "integrator_core_cap_a": (11, "sum_a", "out_a"),
    "integrator_core_cap_b": (11, "sum_b", "out_b"),
    "integrator_core_trim_a": (2, "trim_a", "out_a"),
    **{f"integrator_core_trim_b{weight}": (2, f"trim_b{weight}", "out_b") for weight in (16, 8, 4, 2, 1)},
}
# each resistor's strips run in series between these ports
RESISTOR_ROLES = {"integrator_core_res_a": ("x_a", "in"), "integrator_core_res_b": ("x_b", "in")}
MIM = "sky130_fd_pr__cap_mim_m3_1"


def contour_moments(points):
    """Area and first moments of a closed contour, by the shoelace formula, whichever way it runs."""
    area = moment_x = moment_y = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross / 2
        moment_x += (x1 + x2) * cross / 6
        moment_y += (y1 + y2) * cross / 6
    sign = 1 if area >= 0 else -1
    return sign * area, sign * moment_x, sign * moment_y


def layer_index(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        raise MeasureError(f"the GDS has no layer {layer[0]}/{layer[1]}")
    return index


def cell_index(layout, name):
    cell = layout.cell(name)
    if cell is None:
        raise MeasureError(f"the GDS has no cell {name}")
    return cell.cell_index()


def moments(layout, top, names, layer):
    """Area in um2 and first moments in um3 of a layer's shapes in the named cells, placed in the top cell."""
    shapes = top.begin_shapes_rec(layer_index(layout, layer))
    shapes.unselect_all_cells()
    shapes.select_cells([cell_index(layout, name) for name in names])
    area = moment_x = moment_y = 0.0
    for polygon in db.Region(shapes).each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for number, contour in enumerate(contours):
            sign = 1 if number == 0 else -1
            part = contour_moments([(point.x * layout.dbu, point.y * layout.dbu) for point in contour])
            area += sign * part[0]
            moment_x += sign * part[1]
            moment_y += sign * part[2]
    if area <= 0:
        raise MeasureError(f"{', '.join(names)} hold nothing on layer {layer[0]}/{layer[1]} in {top.name}")
    return area, moment_x, moment_y


def read_netlist(path):
    """Kit devices of an extracted netlist, each as its model, nets and parameters."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path} could not be read: {error}") from None
    devices = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split()
        models = [index for index, token in enumerate(tokens) if token.startswith("sky130_fd_pr__")]
        if not tokens or not tokens[0].upper().startswith("X") or not models:
            continue
        model = models[0]
        parameters = dict(token.split("=", 1) for token in tokens[model + 1:] if "=" in token)
        devices.append((tokens[model], tokens[1:model], parameters))
    if not devices:
        raise MeasureError(f"{path} holds no kit devices")
    return devices


def strips_between(devices, start, end):
    """Number of resistor strips in series from one port to another."""
    strips = [nets[:2] for model, nets, _ in devices if model.startswith("sky130_fd_pr__res")]
    used = set()
    net = start
    while net != end:
        found = [index for index, pair in enumerate(strips) if net in pair and index not in used]
        if len(found) != 1:
            raise MeasureError(f"the path from {start} meets {len(found)} strips at {net}, not one")
        used.add(found[0])
        first, second = strips[found[0]]
        net = second if first == net else first
    return len(used)


def width(parameters):
    text = parameters.get("w", "")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"a capacitor's width reads '{text}', not a number") from None


def netlist_counts(devices):
    """Devices of each role in the extracted netlist, found by their nets."""
    counts = {}
    for name, (unit_width, top_plate, bottom_plate) in CAPACITOR_ROLES.items():
        counts[name] = sum(1 for model, nets, parameters in devices
                           if model == MIM and nets == [top_plate, bottom_plate]
                           and width(parameters) == unit_width)
    for name, (start, end) in RESISTOR_ROLES.items():
        counts[name] = strips_between(devices, start, end)
    return counts


def placed(layout, top, name):
    index = cell_index(layout, name)
    return sum(instance.size() for instance in top.each_inst() if instance.cell_index == index)


def centroid(layout, top, names, layer):
    area, moment_x, moment_y = moments(layout, top, names, layer)
    return area, moment_x / area, moment_y / area


def offsets(path, netlist):
    """Centroid of each device against its partner's, in um, from the built GDS.

    The GDS must place as many units of each role as the extracted netlist
    holds, or it is not the layout that was extracted."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path} could not be read: {error}") from None
    top = layout.cell(TOP)
    if top is None:
        raise MeasureError(f"{path} has no cell {TOP}")
    for name, count in netlist_counts(read_netlist(netlist)).items():
        units = placed(layout, top, name)
        if units != count:
            raise MeasureError(f"{path} places {units} of {name}, the netlist holds {count}")
    figures = {}
    for name, layer, device, partner in PAIRS:
        area, x, y = centroid(layout, top, [device], layer)
        if partner is None:
            _, partner_x, partner_y = centroid(layout, top, TRIM_CELLS, CAPACITOR)
        else:
            partner_area, partner_x, partner_y = centroid(layout, top, [partner], layer)
            if not math.isclose(area, partner_area, rel_tol=1e-9):
                raise MeasureError(f"{device} holds {area:.4g} um2 and {partner} {partner_area:.4g} um2")
        dx = round((x - partner_x) / GRID_UM) * GRID_UM
        dy = round((y - partner_y) / GRID_UM) * GRID_UM
        figures[f"{name}_dx_um"] = dx
        figures[f"{name}_dy_um"] = dy
        figures[f"{name}_offset_um"] = round(math.hypot(dx, dy) / GRID_UM) * GRID_UM
    return figures


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.centroids GDS EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        print_figures(offsets(*arguments))
    except MeasureError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
