import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = {
    "chasp_pfd": ROOT / "netlist" / "chasp_pfd.sp",
    "chasp_drv": ROOT / "netlist" / "chasp_drv.sp",
}
GATE_LENGTH = 0.13
DIFFUSION = 0.3
GRID = 0.005

# name, netlist, instances, lower and upper bound (um)
# devices that set an edge of the up or down pulse keep 2 um nmos and 4 um pmos
# for random timing. those that switch only at the falling input edge, the latch
# and the shared reset path go down towards the kit minimum.
GROUPS = [
    ("input_n", "chasp_pfd", ["xin_ref_n", "xin_fb_n"], 2.0, 5.0),
    ("input_p", "chasp_pfd", ["xin_ref_p", "xin_fb_p"], 0.5, 10.0),
    ("edge_p", "chasp_pfd", ["xa_up_p1", "xa_dn_p1"], 4.0, 10.0),
    ("edge_n", "chasp_pfd", ["xa_up_n1", "xa_up_n2", "xa_dn_n1", "xa_dn_n2"], 0.5, 6.0),
    ("feedback_p", "chasp_pfd", ["xa_up_p2", "xa_dn_p2"], 0.5, 10.0),
    ("latch_n", "chasp_pfd", ["xb_up_n1", "xb_up_n2", "xc_up_n1", "xc_up_n2",
                              "xb_dn_n1", "xb_dn_n2", "xc_dn_n1", "xc_dn_n2"], 1.0, 4.0),
    ("latch_p", "chasp_pfd", ["xb_up_p1", "xb_up_p2", "xc_up_p1", "xc_up_p2",
                              "xb_dn_p1", "xb_dn_p2", "xc_dn_p1", "xc_dn_p2"], 1.0, 4.0),
    ("output_n", "chasp_pfd", ["xu_n1", "xu_n2", "xu_n3", "xd_n1", "xd_n2", "xd_n3"], 2.0, 10.0),
    ("hold_p", "chasp_pfd", ["xu_p1", "xu_p2", "xd_p1", "xd_p2"], 0.5, 8.0),
    ("release_p", "chasp_pfd", ["xu_p3", "xd_p3"], 4.0, 16.0),
    ("reset_n", "chasp_pfd", ["xr_n1", "xr_n2", "xr_n3", "xr_n4",
                              "xr_n5", "xr_n6", "xr_n7", "xr_n8"], 1.0, 10.0),
    ("reset_p", "chasp_pfd", ["xr_p1", "xr_p2", "xr_p3", "xr_p4"], 0.5, 3.0),
    ("delay_n", "chasp_pfd", ["xdl1_n"], 0.5, 8.0),
    ("delay_p", "chasp_pfd", ["xdl1_p"], 0.5, 10.0),
    ("rst_n", "chasp_pfd", ["xdl2_n"], 1.0, 16.0),
    ("rst_p", "chasp_pfd", ["xdl2_p"], 0.5, 8.0),
    ("up_in_n", "chasp_drv", ["xup_in_n"], 2.0, 5.0),
    ("up_in_p", "chasp_drv", ["xup_in_p"], 4.0, 12.0),
    ("up_x_n", "chasp_drv", ["xup_x_n"], 2.0, 8.0),
    ("up_x_p", "chasp_drv", ["xup_x_p"], 4.0, 10.0),
    ("up_y_n", "chasp_drv", ["xup_y_n"], 2.0, 6.0),
    ("up_y_p", "chasp_drv", ["xup_y_p"], 4.0, 12.0),
    ("up_mid_n", "chasp_drv", ["xup_mid_n"], 2.0, 8.0),
    ("up_mid_p", "chasp_drv", ["xup_mid_p"], 4.0, 10.0),
    ("up_tg_n", "chasp_drv", ["xup_tg_n"], 2.0, 5.0),
    ("up_tg_p", "chasp_drv", ["xup_tg_p"], 4.0, 10.0),
    ("gp_out_n", "chasp_drv", ["xgp_out_n"], 2.0, 10.0),
    ("gp_out_p", "chasp_drv", ["xgp_out_p"], 4.0, 10.0),
    ("gp_dum_n", "chasp_drv", ["xgp_dum_n"], 2.0, 10.0),
    ("gp_dum_p", "chasp_drv", ["xgp_dum_p"], 4.0, 12.0),
    ("dn_in_n", "chasp_drv", ["xdn_in_n"], 2.0, 5.0),
    ("dn_in_p", "chasp_drv", ["xdn_in_p"], 4.0, 12.0),
    ("dn_x_n", "chasp_drv", ["xdn_x_n"], 2.0, 8.0),
    ("dn_x_p", "chasp_drv", ["xdn_x_p"], 4.0, 10.0),
    ("dn_y_n", "chasp_drv", ["xdn_y_n"], 2.0, 6.0),
    ("dn_y_p", "chasp_drv", ["xdn_y_p"], 4.0, 12.0),
    ("dn_mid_n", "chasp_drv", ["xdn_mid_n"], 2.0, 8.0),
    ("dn_mid_p", "chasp_drv", ["xdn_mid_p"], 4.0, 10.0),
    ("dn_tg_n", "chasp_drv", ["xdn_tg_n"], 2.0, 5.0),
    ("dn_tg_p", "chasp_drv", ["xdn_tg_p"], 4.0, 10.0),
    ("gn_dum_n", "chasp_drv", ["xgn_dum_n"], 2.0, 10.0),
    ("gn_dum_p", "chasp_drv", ["xgn_dum_p"], 4.0, 10.0),
    ("gn_out_n", "chasp_drv", ["xgn_out_n"], 2.0, 10.0),
    ("gn_out_p", "chasp_drv", ["xgn_out_p"], 4.0, 12.0),
]

NAMES = [group[0] for group in GROUPS]
LOWER = [group[3] for group in GROUPS]
UPPER = [group[4] for group in GROUPS]


def instance_widths(widths):
    if len(widths) != len(GROUPS):
        raise ValueError(f"expected {len(GROUPS)} widths, got {len(widths)}")
    table = {}
    for (name, _, instances, lower, upper), width in zip(GROUPS, widths):
        width = float(width)
        if not lower - 1e-9 <= width <= upper + 1e-9:
            raise ValueError(f"{name} width {width} outside {lower} to {upper} um")
        for instance in instances:
            table[instance] = width
    return table


def snap(widths, grid=GRID):
    """Widths on the kit's grid, kept inside the box."""
    snapped = []
    for width, lower, upper in zip(widths, LOWER, UPPER):
        value = round(round(float(width) / grid) * grid, 3)
        snapped.append(min(max(value, lower), upper))
    return snapped


def gate_area(widths):
    total = 0.0
    for (_, _, instances, *_), width in zip(GROUPS, widths):
        total += len(instances) * float(width) * GATE_LENGTH
    return total


def maximum_area():
    return gate_area(UPPER)


def _um(value):
    return f"{value:.6g}"


def geometry(width):
    return {
        "w": f"{_um(width)}u",
        "as": f"{_um(width * DIFFUSION)}p",
        "ad": f"{_um(width * DIFFUSION)}p",
        "ps": f"{_um(2 * (width + DIFFUSION))}u",
        "pd": f"{_um(2 * (width + DIFFUSION))}u",
    }


def rewrite(text, table):
    """Set w and the width-derived junction geometry of the listed instances."""
    seen = set()
    lines = []
    for line in text.splitlines():
        name = line.split(maxsplit=1)[0].lower() if line.strip() else ""
        if name in table:
            device, _, comment = line.partition(" $ ")
            for key, value in geometry(table[name]).items():
                device, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", device)
                if count != 1:
                    raise ValueError(f"{name}: no single {key}= to rewrite")
            line = f"{device} $ {comment}" if comment else device
            seen.add(name)
        lines.append(line)
    missing = set(table) - seen
    if missing:
        raise ValueError(f"instances not found: {sorted(missing)}")
    return "\n".join(lines) + "\n"


def read_widths(netlists=None):
    """Widths of every group as they stand in the netlists."""
    netlists = netlists or NETLISTS
    found = {}
    for path in netlists.values():
        for line in Path(path).read_text().splitlines():
            fields = line.split()
            if fields and fields[0].lower().startswith("x"):
                match = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
                if match:
                    found[fields[0].lower()] = float(match.group(1))
    widths = []
    for name, _, instances, *_ in GROUPS:
        values = {found[instance] for instance in instances}
        if len(values) != 1:
            raise ValueError(f"group {name} has unequal widths {sorted(values)}")
        widths.append(values.pop())
    return widths
