"""EUCSAR bias layout: the beta multiplier of cells/bias.spice from IHP SG13G2 PCells, one GDS.

Run with the KLayout Python ($PYTHON_EXE):  python layout/bias.py build/gds/bias.gds
It draws with layout/comparator.py's rows, channels and wiring (see that script's header).

Floor plan, bottom to top: the ten rppd legs of R_B, upright, with the K = 8 pair, the
cascodes and the PMOS mirror in rows beside them; the long start-up PMOS above; the start-up
MIM on top. Matching: M1's 2 units and M2's 16 in one row, B B B B A B B B B B B B B A B B B B
with a dummy at each end and the ties where the pattern is symmetric; the cascodes
C2 C2 C1 C2 C2 between dummies; the PMOS mirror P3 P4 side by side between dummies.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import comparator as c  # noqa: E402  (its rows, channels, wiring; its layout is left empty)

# Device sizes (um), as in cells/bias.spice
UNIT_W, UNIT_L = 4, 1          # NMOS unit: XN1a/b, XN2a..p, XC1, XC2a..d, XSD
P_W, P_L = 1, 2                # PMOS mirror XP3, XP4: the reference unit itself
R_W, R_L, R_N = 1, 46, 10      # R_B: ten rppd legs in series
SP_W, SP_L = 0.15, 100         # XSP, the always-on start-up PMOS
SP_DY = 1.5                    # XSP raised over the ntaps under its channel
SS_W, SS_L = 0.5, 2            # XSS, the start-up pull-down on VBP
CK_SIDE = 8                    # XCK cap_cmim, square

c.top.name = 'bias'
c.PORTS = 'VBP VDD VSS'.split()
c.QUIET = set()


def r_b(r):
    """R_B as a meander: the legs' joints alternate between their top and bottom ends."""
    nodes = ['VS'] + [f'R{k}' for k in range(1, R_N)] + ['VSS']
    for k in range(R_N):
        a, b = (nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k])
        r.res(a, b, R_L, w=R_W)
    r.x += 1.0


def k8(r):
    """M1 (A, diode on VN) and M2 (B, source on VS): 2 and 16 units, symmetric about the middle."""
    nmos = lambda d, g, s: r.mos('nmos', d, g, s, UNIT_W, UNIT_L)
    nmos('VSS', 'VSS', 'VSS')                              # dummy
    for i, u in enumerate('BBBBABBBBBBBBABBBB'):
        if i in (4, 9, 14):                                # ties at symmetric places (LU.a)
            r.tie()
        if u == 'A':
            nmos('VN', 'VN', 'VSS')                        # XN1a, XN1b
        else:
            nmos('D2', 'VN', 'VS')                         # XN2a..p
    nmos('VSS', 'VSS', 'VSS')


def cascodes(r):
    """XC1 (diode) and XC2's four units C2 C2 C1 C2 C2, then the start-up NMOS."""
    nmos = lambda d, g, s, w=UNIT_W, l=UNIT_L: r.mos('nmos', d, g, s, w, l)
    nmos('VSS', 'VSS', 'VSS')
    for u in 'BBABB':
        if u == 'A':
            nmos('VC', 'VC', 'VN')                         # XC1
        else:
            nmos('VBP', 'VC', 'D2')                        # XC2a..d
    r.since_tap = 0        # the seven lie between two ties 20 um apart, each within 10 um of one (LU.a)
    nmos('VSS', 'VSS', 'VSS')
    r.tie()
    nmos('X', 'VN', 'VSS')                                 # XSD
    nmos('VBP', 'X', 'VS', SS_W, SS_L)                     # XSS


def mirror(r):
    """The PMOS mirror XP3 XP4 side by side between dummies."""
    pmos = lambda d, g, s: r.mos('pmos', d, g, s, P_W, P_L)
    pmos('VDD', 'VDD', 'VDD')
    pmos('VBP', 'VBP', 'VDD')                              # XP3
    pmos('VC', 'VBP', 'VDD')                               # XP4
    pmos('VDD', 'VDD', 'VDD')


def start_pmos(r):
    """XSP, with the row's ties at its ends; its channel's P+ runs 100 um, so three ntaps
    stand under it, at a sixth, a half and five sixths of its length (LU.a: 20 um)."""
    x0 = r.x
    r.since_tap = -SP_L                                    # no second tie before it
    r.mos('pmos', 'X', 'VSS', 'VDD', SP_W, SP_L, dy=SP_DY)
    for k in (1, 3, 5):
        x, r.x = r.x, x0 + k * (r.x - x0) / 6 - 0.5
        r.tap('ntap1', 'VDD', 0.0)
        r.x = x


MAKERS = [
    ('res', None, r_b, ''),
    ('nmos', None, k8, 'beside'),
    ('nmos', None, cascodes, 'beside'),
    ('pmos', 'VDD', mirror, 'beside'),
    ('pmos', 'VDD', start_pmos, ''),
    ('cap', None, lambda r: r.cap('X', 'VDD', side=CK_SIDE), ''),                  # XCK: top plate on X
]


if __name__ == '__main__':
    out = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/bias.gds'
    c.build(MAKERS)
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    c.ly.write(out)
    b = c.top.dbbox()
    print(f'{out}: {b.width():.1f} x {b.height():.1f} um')
