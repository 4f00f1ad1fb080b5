"""EUCSAR sampler layout, one side: cells/bootstrap.spice from IHP SG13G2 PCells, one GDS.

Run with the KLayout Python ($PYTHON_EXE):  python layout/bootstrap.py build/gds/bootstrap.gds

Floor plan: the 1 pF boost capacitor XCB on the left; beside it, bottom to top, X's capacitor
XCX, channel S, the switch row (its NMOS, the boost PMOS in a well at T, XP7 in one at VDD),
channel AB, the clock NMOS with their small capacitors, channel CD, the clock PMOS. A row's
terminals meet their net's Metal3 track in the channel next to it: a row below a channel rises
on Metal2, a row above comes down on Metal4. G, B, T and P have the tracks of channel AB next
to the switch row and XCB's plates; VIN and X leave the switch row downwards, into channel S.
VOUT, the top plate, rises from XS2's inner strips to a short track of channel AB instead, so no
strip, drop or track of X runs beside one of VOUT's outside XS2's own fingers. The clock nets
that reach the switch row come down Metal4 columns at the ends of the rows, and in channel CD a
supply track stands between each gate's input and output.
"""
import os
import sys

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ.setdefault('KLAYOUT_PATH', KIT)
sys.path += [os.path.join(KIT, 'python'), os.path.join(KIT, 'python', 'pycell4klayout-api', 'source', 'python')]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

# Sizes (um) as in cells/bootstrap.spice; a size change is one edit here and one there.
CB = 26                            # XCB boost capacitor, square
CX = 7                             # XCX on X, square
XMI_W, XMI_L = 0.15, 1             # the weak bottom-plate switch

# Placement map, rows bottom to top. A device is (d, g, s, w, l[, ng]) as in the netlist, a PMOS
# inside ('well', net) ... ('end',); 'tie' is a ptap (VSS), ('ntap', net) a well tie,
# ('cap', plus, minus, side[, where the plus via stands, which side the minus]) a cap_cmim;
# ('gap', um) space (1.8 um between wells of two nets, NW.b1).
SWITCH = ['tie',
          ('cap', 'P', 'VSS', 2, 'beside'),         # XCP
          ('B', 'BH', 'VSS', 8, 0.13, 4),           # XMB
          ('P', 'TRKI', 'B', 0.5, 0.13),            # XN5
          ('well', 'VDD'), ('ntap', 'VDD'),
          ('P', 'TRKI', 'VDD', 0.5, 0.13),          # XP7
          ('end',), ('gap', 1.3), ('well', 'T'), ('ntap', 'T'),
          ('T', 'G', 'VDD', 1, 0.13),               # XMT, bulk T
          ('G', 'P', 'T', 4, 0.13, 2),              # XM4, bulk T
          ('end',),
          ('P', 'G', 'B', 0.5, 0.13),               # XN6
          ('VIN', 'G', 'B', XMI_W, XMI_L),          # XMI
          ('G', 'VDD', 'Y', 4, 0.13, 2),            # XMC
          ('VOUT', 'G', 'X', 8, 0.13, 4),           # XS2, X's strips outermost
          ('VIN', 'G', 'X', 24, 0.13, 12),          # XS1
          ('VDD', 'XN', 'X', 0.5, 0.13),            # XMX
          ('Y', 'HOLD', 'VSS', 4, 0.13, 2),         # XMD
          'tie']
CLOCK_N = ['tie',
           ('HOLD', 'TRK', 'VSS', 2, 0.13, 2),      # XIHN
           ('TRKI', 'HOLD', 'VSS', 1, 0.13),        # XITN
           ('HOLDD', 'TRKI', 'VSS', 0.3, 0.3),      # XID1N
           ('cap', 'HOLDD', 'VSS', 2),              # XCD1
           ('TRKD', 'HOLDD', 'VSS', 0.3, 0.3),      # XID2N
           ('cap', 'TRKD', 'VSS', 2),               # XCD2
           ('BH', 'TRKI', 'BHM', 1, 0.13),          # XBHN1
           ('BHM', 'TRKD', 'VSS', 1, 0.13),         # XBHN2
           ('cap', 'BH', 'VSS', 3),                 # XCBH
           ('XN', 'TRKI', 'VSS', 0.5, 0.13),        # XXN1
           ('XN', 'TRKD', 'VSS', 0.5, 0.13),        # XXN2
           ('cap', 'XN', 'VSS', 2),                 # XCXN
           'tie']
CLOCK_P = [('well', 'VDD'), ('ntap', 'VDD'),
           ('HOLD', 'TRK', 'VDD', 4, 0.13, 2),      # XIHP
           ('TRKI', 'HOLD', 'VDD', 2, 0.13),        # XITP
           ('HOLDD', 'TRKI', 'VDD', 0.6, 0.3),      # XID1P
           ('TRKD', 'HOLDD', 'VDD', 0.6, 0.3),      # XID2P
           ('BH', 'TRKI', 'VDD', 1, 0.13),          # XBHP1
           ('BH', 'TRKD', 'VDD', 1, 0.13),          # XBHP2
           ('XN', 'TRKI', 'XNM', 1, 0.13),          # XXP1
           ('XNM', 'TRKD', 'VDD', 1, 0.13),         # XXP2
           ('ntap', 'VDD'), ('end',)]
XCAP = [('cap', 'X', 'VSS', CX, 'above', 'right')]  # XCX, under XS2 and XS1
# rows: name, map, pins facing up or down, drops on Metal2 or Metal4
ROWS = [('E', XCAP, 'up', 'Metal4'),
        ('A', SWITCH, 'up', 'Metal2'),
        ('C', CLOCK_N, 'up', 'Metal2'),
        ('D', CLOCK_P, 'down', 'Metal4')]
DOWN = {'VIN', 'X'}                # the switch row's nets that leave it downwards
# Channels: (row below, row above, tracks bottom to top). Nets on one track lie apart; NET#
# is a shield of NET as long as the channel. G lowest, beside B and T, which it moves with;
# VOUT on T's track, right of T's end, two tracks above G's.
CHANNELS = [('E', 'A', ['VSS', 'VIN', 'X']),
            ('A', None, ['G', 'B', ('T', 'VOUT'), 'P', 'Y', 'VDD', ('TRKI', 'XN'), 'VSS', ('BH', 'HOLD')]),
            ('C', 'D', ['VSS', 'TRK', 'VDD#', 'HOLD', 'VSS#', 'TRKI', 'VDD#', 'HOLDD', 'VSS#', 'TRKD',
                        'VDD#', 'BHM', 'BH', 'VSS#', 'XNM', 'XN', 'VDD'])]
# Metal4 columns beside the rows, nets of several channels; a supply between two clocks
LEFT = ['BH', 'VSS', 'TRKI']       # outwards from the rows
RIGHT = ['VDD', 'XN', 'VSS', 'HOLD']
PORTS = ['VIN', 'VOUT', 'TRK', 'VDD', 'VSS']
PROBED = ['HOLD', 'TRKI', 'HOLDD', 'TRKD', 'BH', 'BHM', 'XN', 'XNM', 'X', 'G', 'T', 'B', 'P', 'Y']

TRACK, DROP, PITCH = 0.30, 0.26, 0.60
GAP = 0.5

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell('bootstrap')
L = {n: ly.layer(a, b) for n, (a, b) in dict(
    Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0),
    Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), NWell=(31, 0), TopMetal1=(126, 0),
    Metal3pin=(30, 2), Metal3txt=(30, 25)).items()}
cur = top


def box(layer, x0, y0, x1, y1):
    cur.shapes(L[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def sq(layer, x, y, h):
    box(layer, x - h, y - h, x + h, y + h)


def pads(x, y):
    """Landing pads on a via stack's Metal2 to Metal4 (M2.d, M3.d, M4.d)."""
    for layer in ('Metal2', 'Metal3', 'Metal4'):
        sq(layer, x, y, 0.21)


def pcell(name, x, y, **params):
    cell = ly.create_cell(name, 'SG13_dev', params)
    cur.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes(cell, layer, x, y):
    reg = db.Region(cell.begin_shapes_rec(ly.layer(*layer))).merged()
    return sorted((p.bbox().to_dtype(ly.dbu).moved(x, y) for p in reg.each()), key=lambda b: b.left)


class Row:
    def __init__(self, face, layer):
        self.face, self.layer, self.x, self.pins, self.lo, self.hi = face, layer, 0.0, [], 0.0, 0.0
        self.kind, self.dx, self.y = 'nmos', 0.0, 0.0

    def pin(self, net, x, y, stacked=False, down=None):
        self.pins.append((net, x, y, stacked, self.face == 'down' if down is None else down))

    def mos(self, d, g, s, w, l, ng=1):
        """Strips S D S ...; the gates joined by a poly bar on the side the pins face, contacted
        left of the first strip. A strip of a DOWN net in an upward row takes its pin at its foot."""
        x = self.x + 0.6 + (0.35 if self.kind == 'pmos' else 0)
        c = pcell(self.kind, x, 0, w=f'{w}u', l=f'{l}u', ng=str(ng))
        act = shapes(c, (1, 0), x, 0)[0]
        for i, m in enumerate(shapes(c, (8, 0), x, 0)):
            net = d if i % 2 else s
            down = self.face == 'down' or net in DOWN
            yv = min(m.bottom + 0.2, m.center().y) if down else max(m.top - 0.2, m.center().y)
            box('Metal1', m.center().x - 0.105, yv - 0.225, m.center().x + 0.105, yv + 0.225)
            self.pin(net, m.center().x, yv, down=down)
        fingers = shapes(c, (5, 0), x, 0)
        ybar, xg = (act.bottom - 0.27 if self.face == 'down' else act.top + 0.27), x - 0.45
        for f in fingers:
            box('GatPoly', f.left, ybar, f.right, f.bottom + 0.01 if self.face == 'down' else f.top - 0.01)
        box('GatPoly', xg - 0.15, ybar - 0.15, fingers[-1].right, ybar + 0.15)
        sq('Cont', xg, ybar, 0.08)
        box('Metal1', xg - 0.13, ybar - 0.18, xg + 0.13, ybar + 0.18)
        self.pin(g, xg, ybar)
        self.lo, self.hi = min(self.lo, act.bottom - 0.6), max(self.hi, act.top + 0.6)
        self.x = act.right + GAP + (0.35 if self.kind == 'pmos' else 0)
        return act

    def tap(self, kind, net):
        c = pcell(kind, self.x + 0.3, 0, w='1u', l='0.78u')
        m = shapes(c, (8, 0), self.x + 0.3, 0)[0]
        self.pin(net, m.center().x, m.center().y)
        self.x = m.right + 0.3 + GAP
        self.hi = max(self.hi, 1.3)

    def cap(self, plus, minus, side, where='above', minus_side='left'):
        """cap_cmim; the top plate (plus) strapped in TopMetal1 to a via stack above it or beside
        it, the Metal5 bottom plate (minus) to a via stack in its margin, both down to Metal2."""
        x = self.x + 0.9
        pcell('cmim', x, 0, w=f'{side}u', l=f'{side}u')
        xm = x - 0.35 if minus_side == 'left' else x + side + 0.35
        pcell('via_stack', xm, side / 2, b_layer='Metal2', t_layer='Metal5', vn_columns=1, vn_rows=1)
        self.pin(minus, xm, side / 2, stacked=True)
        xp, yp = (x + side / 2, side + 1.3) if where == 'above' else (x + side + 2.2, side / 2)
        pcell('via_stack', xp, yp, b_layer='Metal2', t_layer='TopMetal1', vn_columns=1, vn_rows=1,
              vt1_columns=1, vt1_rows=1)
        if where == 'above':
            box('TopMetal1', xp - 0.82, side / 2 - 0.82, xp + 0.82, yp + 0.82)
        else:                                               # over the whole plate (TM1.a)
            box('TopMetal1', x + 0.07, side / 2 - 0.82, xp + 0.82, side / 2 + 0.82)
        for xs, ys in ((xm, side / 2), (xp, yp)):
            pads(xs, ys)
        self.pin(plus, xp, yp, stacked=True)
        self.hi, self.lo = max(self.hi, yp + 1.0, side + 0.8), min(self.lo, -0.8)
        self.x = max(xp + 0.82, x + side + 0.6 + (0.6 if minus_side == 'right' else 0)) + 0.6

    def draw(self, items):
        wells = []
        for it in items:
            if it == 'tie':
                self.tap('ptap1', 'VSS')
            elif it[0] == 'ntap':
                self.tap('ntap1', it[1])
            elif it[0] == 'well':
                wells.append([self.x, None])
                self.kind = 'pmos'
            elif it[0] == 'end':
                wells[-1][1] = self.x - GAP + 0.3
                self.kind, self.x = 'nmos', self.x + 0.3
            elif it[0] == 'gap':
                self.x += it[1]
            elif it[0] == 'cap':
                self.cap(*it[1:])
            else:
                self.mos(*it)
        for x0, x1 in wells:    # under 3 um tall: no nBuLay grows in it (NBL.a)
            box('NWell', x0, -0.4, x1, 2.4)


def via_up(x, y):
    """From a Metal1 pin up to Metal4, with landing pads on Metal2 and Metal3."""
    for via in ('Via1', 'Via2', 'Via3'):
        sq(via, x, y, 0.095)
    for layer in ('Metal2', 'Metal3'):
        box(layer, x - DROP / 2, y - 0.3, x + DROP / 2, y + 0.3)


def build():
    global cur
    rows = {}
    for name, items, face, layer in ROWS:
        cur = ly.create_cell(f'row{name}')
        rows[name] = Row(face, layer)
        rows[name].draw(items)
        rows[name].cell_index = cur.cell_index()
    cur = top
    x0 = CB + 3.4 + PITCH * len(LEFT)          # the rows, right of XCB's via stacks and the columns
    rows['E'].dx = min(p[1] for p in rows['A'].pins if p[0] == 'X') - 1.9
    # rows and channels, bottom to top
    starts = []
    for below, above, order in CHANNELS:
        lo = rows[below]
        start = lo.y + lo.hi + 0.4
        starts.append(start)
        end = start + (len(order) - 1) * PITCH + 0.9
        nxt = rows[above] if above else rows['C']
        nxt.y = end - nxt.lo + (0 if above else 0.6)
    for r in rows.values():
        top.insert(db.DCellInstArray(r.cell_index, db.DTrans(x0 + r.dx, r.y)))
    # XCB beside channel AB, its plates' via stacks on B's and T's tracks
    yab = {net: starts[1] + k * PITCH for k, entry in enumerate(CHANNELS[1][2])
           for net in ((entry,) if isinstance(entry, str) else entry)}
    pcell('cmim', 0, (yab['B'] + yab['T'] - CB) / 2, w=f'{CB}u', l=f'{CB}u')
    xt = CB + 2.2
    pcell('via_stack', CB + 0.35, yab['B'], b_layer='Metal2', t_layer='Metal5', vn_columns=1, vn_rows=1)
    pcell('via_stack', xt, yab['T'], b_layer='Metal2', t_layer='TopMetal1', vn_columns=1, vn_rows=1,
          vt1_columns=1, vt1_rows=1)
    box('TopMetal1', CB - 1.0, yab['T'] - 0.82, xt + 0.82, yab['T'] + 0.82)
    pads(CB + 0.35, yab['B'])
    pads(xt, yab['T'])
    ends = {('B', 1): CB + 0.35, ('T', 1): xt}
    right = max(x0 + r.dx + r.x for r in rows.values()) + 0.3
    colx = {n: x0 - PITCH * (k + 1) for k, n in enumerate(LEFT)}
    colx.update({n + '>': right + PITCH * k for k, n in enumerate(RIGHT)})
    tracks = {}
    for k, ((below, above, order), start) in enumerate(zip(CHANNELS, starts)):
        for j, entry in enumerate(order):
            yk = start + j * PITCH
            for net in (entry,) if isinstance(entry, str) else entry:
                name = net.rstrip('#')
                xs = [ends[name, k]] if (name, k) in ends else []
                for r, rising in ((rows[below], True), (rows[above] if above else None, False)):
                    for n, x, yp, stacked, down in (r.pins if r and name == net else []):
                        if n != name or down == rising:
                            continue
                        x, yp = x + x0 + r.dx, yp + r.y
                        if r.layer == 'Metal4' and not stacked:
                            via_up(x, yp)
                        elif not stacked:
                            sq('Via1', x, yp, 0.095)
                        box(r.layer, x - DROP / 2, min(yp, yk) - 0.145, x + DROP / 2, max(yp, yk) + 0.145)
                        sq('Via3' if r.layer == 'Metal4' else 'Via2', x, yk, 0.095)
                        xs.append(x)
                if net != name:                 # a shield, as long as the channel
                    xs += [x0, right - 0.3]
                if not xs:
                    continue
                for c in (name, name + '>'):    # to its columns (channel S: the right one only)
                    if c in colx and not (k == 0 and c == name):
                        xs.append(colx[c])
                        sq('Via3', colx[c], yk, 0.095)
                box('Metal3', min(xs) - 0.15, yk - TRACK / 2, max(xs) + 0.15, yk + TRACK / 2)
                tracks.setdefault(name, []).append((yk, min(xs), max(xs)))
    for c, xc in colx.items():
        ys = [t[0] for t in tracks[c.rstrip('>')]]
        box('Metal4', xc - TRACK / 2, min(ys) - 0.15, xc + TRACK / 2, max(ys) + 0.15)
    for n in PORTS + PROBED:
        yk, xa, xb = tracks[n][0]
        if n in PORTS:
            box('Metal3pin', xa - 0.15, yk - TRACK / 2, xb + 0.15, yk + TRACK / 2)
        top.shapes(L['Metal3pin' if n in PORTS else 'Metal3txt']).insert(db.DText(n, db.DTrans(xa, yk)))
    missing = [n for n in PORTS + PROBED if n not in tracks]
    if missing:
        raise RuntimeError(f'nets with no track: {missing}')


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/bootstrap.gds'
    build()
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    ly.write(out)
    b = top.dbbox()
    print(f'{out}: {b.width():.1f} x {b.height():.1f} um')
