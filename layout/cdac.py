"""EUCSAR capacitor array, one side: places IHP SG13G2 PCells and wires them, writes one GDS.

Run with the KLayout Python ($PYTHON_EXE):  python layout/cdac.py build/gds/cdac.gds
Schematic: cells/cdac_array.spice, cells/dac_switch.spice, cells/cdac.spice.

Floor plan, bottom to top: the 17 switches in one row of slots (VDD rail, buffer PMOS, buffer
NMOS, VSS rail, final NMOS, final PMOS in a well at VREF, VREF rail); the channel, one Metal3
track a group; the array of 512 cap_cmim units of 2 x 2 um on a 3.44 um pitch, 16 rows of 30
over a row of 32, inside a ring of dummy units. The map below places the groups: b7 to b4 of
each bank in quarters, point-symmetric about the centre of the upper 16 rows, each v-bank
quarter beside its g-bank twin; the small groups in the row next to the channel.
Top plate: a TopMetal1 mesh, a strip over every row and every column of units, so that every
unit has the same metal over its plate; led out at the left edge.
Bottom plates: a Via4 from each unit's Metal5 plate to a Metal4 track under its own column, one
track a block (a group's units in one band of a column), running down under the units, whose
plates shield it from the mesh, to the group's channel track, which the switch's output joins.
"""
import math
import os
import sys

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', KIT)
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# Array (um)
SIDE = 2.0              # unit cap_cmim, square (cells/cdac_array.spice)
P = 3.44                # pitch: Metal5 plates 3.2 wide, 0.24 apart (wide Metal5 space)
TM = 1.64               # TopMetal1 strip width (TM1.a), over each unit's centre
EDGE = 1.2              # mesh beyond the outer units' MIM (see the note in draw)
HALO = 9.32             # mesh edge to a dummy's MIM, so the dummies' metal stays 8.7 um from TOP's
CLEAR = 8.0             # mesh edge to the channel
# 8 um is the extraction's side halo (Magic's sidehalo), beyond which it finds no coupling; a ring
# at the array's pitch would have put VSS's TopMetal1 1.8 um from TOP's, about 25 fF.
TRACK_PITCH = 0.6       # Metal4 tracks under a column (0.51 the least, for more than five)

# The map, row 16 at the top, row 0 next to the channel, '.' no unit. Upper case the v-bank,
# lower case the g-bank: A/a b7, B/b b6, C/c b5, D/d b4, E/e b3, F/f b2, G/g b1, H/h b0; U is
# C0, Z is Z. Rows 1 to 16 are four bands of four rows, each holding one quarter of every group
# from b7 to b4, the bands alternately the pattern and its mirror image, which makes the whole
# point-symmetric about the centre of rows 1 to 16. Every block of a quarter is four rows tall:
# a block's track then passes as many gaps between plates (where the mesh above reaches it)
# per unit in every group, 2.75 on average.
MAP = """
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.dDccCCbbbbBBBBaaaaaaaaAAAAAAAA.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
.AAAAAAAAaaaaaaaaBBBBbbbbCCccDd.
EEEEEEEEFFFFGGHUZhggffffeeeeeeee
"""
BAND = 4                # rows a band
NET = {c: f'V{7 - k}' for k, c in enumerate('ABCDEFGH')}
NET.update({c: f'G{7 - k}' for k, c in enumerate('abcdefgh')})
NET.update(U='C0', Z='VSS')

# Switches, left to right (cells/cdac.spice): group, input, kind, final wn, wp, ng, buffer wbn, wbp
SWITCHES = [
    ('V7', 'DN7', 'v', 2, 6, 2, 0.6, 1.2), ('V6', 'DN6', 'v', 1, 3, 1, 0.3, 0.6),
    ('V5', 'DN5', 'v', 0.5, 1.5, 1, 0.3, 0.6), ('V4', 'DN4', 'v', 0.3, 0.8, 1, 0.2, 0.4),
    ('V3', 'DN3', 'v', 0.2, 0.5, 1, 0.2, 0.4), ('V2', 'DN2', 'v', 0.2, 0.5, 1, 0.2, 0.4),
    ('V1', 'DN1', 'v', 0.2, 0.5, 1, 0.2, 0.4), ('V0', 'DN0', 'v', 0.2, 0.5, 1, 0.2, 0.4),
    ('C0', 'DNU', 'v', 0.2, 0.5, 1, 0.2, 0.4),
    ('G0', 'UP0', 'g', 0.2, 0.5, 1, 0.2, 0.4), ('G1', 'UP1', 'g', 0.2, 0.5, 1, 0.2, 0.4),
    ('G2', 'UP2', 'g', 0.2, 0.5, 1, 0.2, 0.4), ('G3', 'UP3', 'g', 0.2, 0.5, 1, 0.2, 0.4),
    ('G4', 'UP4', 'g', 0.3, 0.8, 1, 0.2, 0.4), ('G5', 'UP5', 'g', 0.5, 1.5, 1, 0.3, 0.6),
    ('G6', 'UP6', 'g', 1, 3, 1, 0.3, 0.6), ('G7', 'UP7', 'g', 2, 6, 2, 0.6, 1.2),
]
B1N, B1P = 0.3, 0.6     # dac_switch_v's first buffer inverter
L_MOS = 0.13
WS = 6.4                # switch slot width

# Switch row heights (um, from the cell's bottom): rails, rows and the gaps where gates meet
VDD_RAIL = (1.0, 2.6)
ROW_A = 3.0             # buffer PMOS, bottom of the active
GATE_AB = 5.0           # buffer gates' contacts
ROW_B = 6.4             # buffer NMOS, top of the active
VSS_RAIL = (6.8, 8.4)
ROW_C = 8.8             # final NMOS, bottom of the active
GATE_CD = 10.4          # final gates' contacts
ROW_D = 14.0            # final PMOS, top of the active
VREF_RAIL = (14.4, 16.0)
WELL_VDD = (0.0, 4.51)
WELL_VREF = (10.69, 17.0)
CH0, CH_PITCH = 17.8, 0.6   # channel: lowest Metal3 track, pitch

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('cdac')
L = {n: ly.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0),
    Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
    TopVia1=(125, 0), TopMetal1=(126, 0), NWell=(31, 0),
    Metal2pin=(10, 2), Metal3pin=(30, 2), TopMetal1pin=(126, 2)).items()}


def box(layer, x0, y0, x1, y1):
    top.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, h):
    box(layer, x - h, y - h, x + h, y + h)


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, 'SG13_dev', params)   # sizes as strings ('2u')
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def label(layer, net, x0, y0, x1, y1):
    box(layer + 'pin', x0, y0, x1, y1)
    top.shapes(L[layer + 'pin']).insert(db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


def via(kind, x, y):
    """One cut with landing pads on both its metals (0.3 x 0.52: minimum areas)."""
    lower, upper = {'Via1': ('Metal1', 'Metal2'), 'Via2': ('Metal2', 'Metal3'),
                    'Via3': ('Metal3', 'Metal4'), 'Via4': ('Metal4', 'Metal5')}[kind]
    sq(kind, x, y, 0.095)
    for layer in (lower, upper):
        box(layer, x - 0.15, y - 0.26, x + 0.15, y + 0.26)


def grid():
    rows = [r for r in MAP.split() if r]
    return {(c, len(rows) - 1 - k): ch for k, r in enumerate(rows) for c, ch in enumerate(r) if ch != '.'}


def draw(x0, y0):
    """Everything, the array's unit (0, 0) with its MIM's corner at (x0, y0)."""
    units = grid()
    ncol, nrow = 1 + max(c for c, _ in units), 1 + max(r for _, r in units)
    at = lambda c, r: (x0 + c * P, y0 + r * P)
    for c, r in units:
        pcell('cmim', *at(c, r), w=f'{SIDE}u', l=f'{SIDE}u')
    # The mesh: a strip over each row and each column, EDGE beyond the outer units' MIM, 0.6 um
    # past their plates. An inner unit's plate edge sees the mesh over the gap and over its
    # neighbour's plate; with the mesh only half a gap past the outer units (0.72 um), each of
    # them had about 0.02 fF less coupling than an inner one, 0.06 LSB on the g-bank's b7. A
    # column with a unit in row 0 alone gets no more than its strip down from row 0.
    inset = (SIDE - TM) / 2
    ends = {}
    for r in range(nrow):
        cs = [c for c, rr in units if rr == r]
        ends[r] = at(min(cs), 0)[0] - EDGE, at(max(cs), 0)[0] + SIDE + EDGE
        box('TopMetal1', ends[r][0], at(0, r)[1] + inset, ends[r][1], at(0, r)[1] + inset + TM)
    for c in range(ncol):
        rs = [r for cc, r in units if cc == c]
        hi = at(0, max(rs))[1] + (SIDE + EDGE if max(rs) else inset + TM)
        box('TopMetal1', at(c, 0)[0] + inset, y0 - EDGE, at(c, 0)[0] + inset + TM, hi)
    xa, xb = x0 - EDGE, at(ncol - 1, 0)[0] + SIDE + EDGE
    ya, yb = y0 - EDGE, at(0, nrow - 1)[1] + SIDE + EDGE
    # TOP led out at the left edge, on the middle row's strip, past the ring's gap
    lead_y = at(0, nrow // 2)[1] + inset
    left = xa - HALO - SIDE - 0.6
    box('TopMetal1', left, lead_y, ends[nrow // 2][0], lead_y + TM)
    label('TopMetal1', 'TOP', left, lead_y, left + TM, lead_y + TM)

    # the channel's tracks, one a switch, the v-bank's b7 highest
    groups = [sw[0] for sw in SWITCHES]
    chan = {g: CH0 + CH_PITCH * (len(groups) - 1 - k) for k, g in enumerate(groups)}
    spans = {g: [] for g in groups}

    # bottom plates: one Metal4 track a block (a group's units in one band of one column), from
    # its highest unit down to the channel; the tracks spread under the column's plates, the
    # highest block's outermost
    for c in range(ncol):
        blocks = {}
        for (cc, r), ch in units.items():
            if cc == c:
                blocks.setdefault((NET[ch], (r + BAND - 1) // BAND), []).append(r)
        order = sorted(blocks, key=lambda k: -max(blocks[k]))
        pitch = min(TRACK_PITCH, 2.55 / max(len(order) - 1, 1))
        if pitch < 0.51:
            raise RuntimeError(f'column {c}: {len(order)} blocks, no room for their tracks')
        places = [(k - (len(order) - 1) / 2) * pitch for k in range(len(order))]
        places.sort(key=lambda dx: (-abs(dx), dx))   # outermost first, left of right
        for (g, _), dx in zip(order, places):
            xt = at(c, 0)[0] + SIDE / 2 + dx
            rows = blocks[(g, _)]
            for r in rows:
                sq('Via4', xt, at(0, r)[1] + SIDE / 2, 0.095)
            yend = chan[g] if g in chan else VSS_RAIL[0] + 0.8     # Z straight down to VSS
            box('Metal4', xt - 0.15, yend - 0.26, xt + 0.15, at(0, max(rows))[1] + SIDE / 2 + 0.26)
            sq('Via3', xt, yend, 0.095)
            if g in chan:
                spans[g].append(xt)

    # the switches, a slot each, under the array's middle
    xs0 = x0 + ((ncol - 1) * P + SIDE - WS * len(SWITCHES)) / 2
    for k, sw in enumerate(SWITCHES):
        spans[sw[0]].append(switch(xs0 + k * WS, *sw, chan[sw[0]]))
    for g, xs in spans.items():
        box('Metal3', min(xs) - 0.15, chan[g] - 0.15, max(xs) + 0.15, chan[g] + 0.15)

    # the ring on the array's pitch, at least HALO from the mesh all round
    ring_l, ring_b = xa - HALO - SIDE, ya - HALO - SIDE
    ring_r = ring_l + P * math.ceil((xb + HALO - ring_l) / P - 1e-6)
    ring_t = ring_b + P * math.ceil((yb + HALO - ring_b) / P - 1e-6)

    # rails and wells across the row, out to the ring's bottom corners
    for (lo, hi), net in ((VDD_RAIL, 'VDD'), (VSS_RAIL, 'VSS'), (VREF_RAIL, 'VREF')):
        box('Metal1', xs0 - 0.6, lo, xs0 + WS * len(SWITCHES) + 0.6, hi)
        box('Metal3', ring_l - 0.6, lo, ring_r + SIDE + 0.6, hi)
        label('Metal3', net, ring_l - 0.6, lo, ring_l + 1.0, hi)
        for k in range(len(SWITCHES) + 1):          # Metal1 to Metal3 at each slot's edge
            xv = xs0 + k * WS - 0.25
            via('Via1', xv, (lo + hi) / 2)
            via('Via2', xv, (lo + hi) / 2)
    for (lo, hi) in (WELL_VDD, WELL_VREF):
        box('NWell', xs0 - 1.6, lo, xs0 + WS * len(SWITCHES) + 1.6, hi)

    ring(ring_l, ring_r, ring_b, ring_t, lead_y)


def ring(xl, xr, yb, yt, lead_y):
    """Dummy units on a ring around the mesh, corners (xl, yb) and (xr, yt), both plates on VSS: their
    Metal5 plates run on as one strip, their TopMetal1 as another, joined at the corners and
    taken down to the VSS rail at the bottom corners. A gap on the left lets TOP's lead pass."""
    nx, ny = round((xr - xl) / P), round((yt - yb) / P)
    keep = HALO - 0.6                     # from the lead's TopMetal1 to a dummy's Metal5
    clear = lambda y: y + SIDE + 0.6 <= lead_y - keep or y - 0.6 >= lead_y + TM + keep
    left = [yb + j * P for j in range(ny + 1) if clear(yb + j * P)]
    runs = [[left[0], left[0]]]
    for y in left[1:]:
        if y - runs[-1][1] > P + 0.01:
            runs.append([y, y])
        runs[-1][1] = y
    strips = [((xl, yb), (xr, yb)), ((xl, yt), (xr, yt)), ((xr, yb), (xr, yt))]
    strips += [((xl, lo), (xl, hi)) for lo, hi in runs]
    sites = {(xl + i * P, y) for i in range(nx + 1) for y in (yb, yt)}
    sites |= {(xr, yb + j * P) for j in range(ny + 1)} | {(xl, y) for y in left}
    for x, y in sorted(sites):
        pcell('cmim', x, y, w=f'{SIDE}u', l=f'{SIDE}u')
    inset = (SIDE - TM) / 2
    for (x0, y0), (x1, y1) in strips:
        box('Metal5', x0 - 0.6, y0 - 0.6, x1 + SIDE + 0.6, y1 + SIDE + 0.6)
        box('TopMetal1', x0 + inset, y0 + inset, x1 + inset + TM, y1 + inset + TM)
    for x in (xl, xr):                     # at each corner the two plates' strips meet
        for y, dy in ((yb, P / 2), (yt, -P / 2)):
            pcell('via_stack', x + SIDE / 2, y + SIDE / 2 + dy, b_layer='Metal5', t_layer='TopMetal1',
                  vn_columns=1, vn_rows=1, vt1_columns=1, vt1_rows=1)
    for x in (xl, xr):                     # the bottom corners down to the VSS rail
        xc, yc = x + SIDE / 2, yb + SIDE / 2 + P / 2
        sq('Via4', xc, yc, 0.095)
        box('Metal4', xc - 0.15, VSS_RAIL[0] + 0.5, xc + 0.15, yc + 0.26)
        sq('Via3', xc, VSS_RAIL[0] + 0.8, 0.095)


def mos(kind, x, edge, w, ng, face):
    """One kit MOS, its active's left edge at x, its bottom (face 'up') or top (face 'down') at
    edge. Returns its Metal1 strips (S D S ...) and poly fingers as boxes, and its active's box.
    Under 0.3 um the kit draws a dogbone, its contacts' active taller than the channel."""
    cell = ly.create_cell(kind, 'SG13_dev', dict(w=f'{w}u', l=f'{L_MOS}u', ng=str(ng)))
    found = lambda layer: sorted((p.bbox().to_dtype(ly.dbu) for p in
                                  db.Region(cell.begin_shapes_rec(L[layer])).merged().each()), key=lambda b: b.left)
    act = found('Activ')[0]
    y = edge - act.bottom if face == 'up' else edge - act.top
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return [b.moved(x, y) for b in found('Metal1')], [b.moved(x, y) for b in found('GatPoly')], act.moved(x, y)


def inverter(x, wn, wp, ng, n_edge, p_edge, rail_n, rail_p, gate_y, nmos_below):
    """NMOS and PMOS of one inverter, one above the other, their actives' outer edges at n_edge
    and p_edge: sources out to their rails in Metal1, drains joined across the gap between the
    two in Metal1, fingers joined across it in poly and contacted left of the actives at gate_y.
    Returns the drain's x, the gate contact's x and the PMOS drain's middle."""
    sn, fn, an = mos('nmos', x, n_edge, wn, ng, 'up' if nmos_below else 'down')
    sp, fp, ap = mos('pmos', x, p_edge, wp, ng, 'down' if nmos_below else 'up')
    for f in fn + fp:                                 # each finger on to the gate's bar
        box('GatPoly', f.left, f.center().y, f.right, gate_y)
    left = min(an.left, ap.left)
    box('GatPoly', left - 0.45, gate_y - 0.075, max(f.right for f in fn + fp), gate_y + 0.075)
    box('GatPoly', left - 0.45, gate_y - 0.15, left - 0.15, gate_y + 0.15)
    sq('Cont', left - 0.3, gate_y, 0.08)
    box('Metal1', left - 0.43, gate_y - 0.18, left - 0.17, gate_y + 0.18)
    for k, (a, b) in enumerate(zip(sn, sp)):
        if k % 2:                                     # drains across the gap
            lo, hi = (a.top, b.bottom) if nmos_below else (b.top, a.bottom)
            box('Metal1', min(a.left, b.left), lo, max(a.right, b.right), hi)
        else:                                         # sources to the rails
            box('Metal1', a.left, a.bottom if nmos_below else a.top, a.right, rail_n)
            box('Metal1', b.left, b.top if nmos_below else b.bottom, b.right, rail_p)
    return (max(sn[1].right, sp[1].right) + min(sn[1].left, sp[1].left)) / 2, left - 0.3, sp[1].center().y


def switch(xs, group, pin, kind, wn, wp, ng, wbn, wbp, y_out):
    """One switch in its slot: its buffer (two inverters for the v-bank, one for the g-bank) in
    rows A and B, the final inverter in rows C and D, OUT up to its channel track at y_out.
    Returns OUT's x."""
    x = xs + 0.8
    if kind == 'v':
        d1, xin, _ = inverter(x, B1N, B1P, 1, ROW_B, ROW_A, VSS_RAIL[0], VDD_RAIL[1], GATE_AB, False)
        x += 1.6
        d2, g2, _ = inverter(x, wbn, wbp, 1, ROW_B, ROW_A, VSS_RAIL[0], VDD_RAIL[1], GATE_AB, False)
        box('Metal1', d1, GATE_AB - 0.18, g2, GATE_AB + 0.18)              # INB to the next gate
    else:
        d2, xin, _ = inverter(x, wbn, wbp, 1, ROW_B, ROW_A, VSS_RAIL[0], VDD_RAIL[1], GATE_AB, False)
    # the final gate's contact right above the buffer's drain
    xo, _, yo = inverter(d2 + 0.3, wn, wp, ng, ROW_C, ROW_D, VSS_RAIL[1], VREF_RAIL[0], GATE_CD, True)
    via('Via1', d2, GATE_AB)           # D: the buffer's drain up to the final gate
    via('Via1', d2, GATE_CD)
    box('Metal2', d2 - 0.15, GATE_AB, d2 + 0.15, GATE_CD)
    # OUT: the final drain up to the channel
    via('Via1', xo, yo)
    box('Metal2', xo - 0.15, yo, xo + 0.15, y_out + 0.2)
    sq('Via2', xo, y_out, 0.095)
    via('Via1', xin, GATE_AB)          # IN from the bottom edge
    box('Metal2', xin - 0.15, 0.0, xin + 0.15, GATE_AB)
    label('Metal2', pin, xin - 0.15, 0.0, xin + 0.15, 0.6)
    # ties: a ptap on the VSS rail, an ntap on each well's rail
    pcell('ptap1', xs + WS - 1.6, (VSS_RAIL[0] + VSS_RAIL[1]) / 2 - 0.39, w='1u', l='0.78u')
    for lo, hi in (VDD_RAIL, VREF_RAIL):
        pcell('ntap1', xs + WS - 1.6, (lo + hi) / 2 - 0.39, w='1u', l='0.78u')
    return xo


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/cdac.gds'
    draw(0.0, round(CH0 + 16 * CH_PITCH + 0.15 + CLEAR + EDGE + 0.05, 1))
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f'{out}: {b.width():.1f} x {b.height():.1f} um')
