# ----------------------------------------------------------------------------
# size_cmp.py -- gm/ID sizing of the overrange comparators
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables

# ============================================================================
# Targets
# ============================================================================

VDD             = 3.3        # V, typical supply
OFFSET_PAIR_N   = 2.0e-3     # V, 1 sigma, input pair of cmp_hi
OFFSET_PAIR_P   = 1.6e-3     # V, 1 sigma, input pair of cmp_lo
AVT_N           = 7.0e-3     # V um, sg13_hv_nmos delvto mismatch
AVT_P           = 4.5e-3     # V um, sg13_hv_pmos delvto mismatch
L_PAIR          = 1.0        # um
FINGERS_PAIR    = 4
I_TAIL_N        = 80e-6      # A at typ, strong tail of cmp_hi
I_TAIL_P        = 100e-6     # A at typ, strong tail of cmp_lo, for the same slow-corner speed
L_TAIL_N        = 3.0        # um
L_TAIL_P        = 1.5        # um
I_KEEP          = 3e-6       # A, keep-alive current in reset
L_KEEP          = 8.0        # um
VDS_TAIL        = 1.3        # V across the clocked tail while integrating
TAU_REGEN       = 100e-12    # s, regeneration time constant at typ
C_WIRE          = 3e-15      # F per latch node
C_INVERTER      = 2e-15      # F, buffer inverter gate
TAU_FILTER      = 65e-9      # s, threshold filter
C_FILTER        = 1.3e-12    # F, nulls the self-kick offset against 1 kOhm, 1 pF
RSH_RPPD        = 260.0      # ohm/sq
W_FILTER        = 0.5        # um
CMIM            = 1.5e-15    # F/um2

nmos = tables.nmos()
pmos = tables.pmos()


def rounded(value, step):
    return step * max(1, round(value / step))


# ============================================================================
# Input pairs
# ============================================================================
# A difference of two devices has sigma AVT * sqrt(2 / (W L)).

print("input pairs")
for name, avt, target, device, current in (("cmp_hi", AVT_N, OFFSET_PAIR_N, nmos, I_TAIL_N),
                                           ("cmp_lo", AVT_P, OFFSET_PAIR_P, pmos, I_TAIL_P)):
    area = 2 * (avt / target) ** 2
    width = rounded(area / L_PAIR, FINGERS_PAIR)
    density = current / 2 / width
    gm_id = float(device.look_up("GM_ID", ID_W=density, L=L_PAIR, VDS=1.0))
    print(f"  {name:8s} W*L = {area:5.1f} um2 -> W = {width:g} u, L = {L_PAIR:g} u, "
          f"ng = {FINGERS_PAIR}, gm/ID = {gm_id:4.1f} /V at {current / 2 * 1e6:.0f} uA")

# ============================================================================
# Tails
# ============================================================================

print("tails")
strong_n = I_TAIL_N / float(nmos.look_up("ID_W", VGS=VDD, L=L_TAIL_N, VDS=VDS_TAIL))
strong_p = I_TAIL_P / float(pmos.look_up("ID_W", VGS=VDD, L=L_TAIL_P, VDS=VDS_TAIL))
keep_n = I_KEEP / float(nmos.look_up("ID_W", VGS=VDD, L=L_KEEP, VDS=VDS_TAIL))
keep_p = I_KEEP / float(pmos.look_up("ID_W", VGS=VDD, L=L_KEEP, VDS=VDS_TAIL))
print(f"  cmp_hi  XMT W = {rounded(strong_n, 0.1):.1f} u, L = {L_TAIL_N:g} u   "
      f"XMK W = {max(0.15, keep_n):.2f} u, L = {L_KEEP:g} u")
print(f"  cmp_lo  XMT W = {rounded(strong_p, 0.5):.1f} u, L = {L_TAIL_P:g} u   "
      f"XMK W = {rounded(keep_p, 0.1):.1f} u, L = {L_KEEP:g} u")

# ============================================================================
# Latches
# ============================================================================
# Each pair gets a mismatch target of its own, looser where the integration
# gain of the input pair divides it. Each cross-coupled device carries half
# the tail current at the metastable point, and the node holds both gates,
# the buffer inverter and a wire.

LATCH = {
    # comparator: (inner device, AVT, sigma, L), (outer device, AVT, sigma, L), tail
    "cmp_hi": ((nmos, AVT_N, 7.0e-3, 0.45), (pmos, AVT_P, 7.0e-3, 0.4), I_TAIL_N),
    "cmp_lo": ((pmos, AVT_P, 3.35e-3, 0.6), (nmos, AVT_N, 8.0e-3, 0.45), I_TAIL_P),
}

print("latches")
for name, (inner, outer, current) in LATCH.items():
    gm = 0.0
    capacitance = C_WIRE + C_INVERTER
    sizes = []
    for device, avt, sigma, length in (inner, outer):
        width = rounded(2 * (avt / sigma) ** 2 / length, 0.1)
        sizes.append(f"{width:.1f}/{length:g} u")
        density = current / 2 / width
        gm += float(device.look_up("GM_ID", ID_W=density, L=length, VDS=1.0)) * current / 2
        vgs = float(device.look_upVGS(ID_W=density, L=length, VDS=1.0))
        capacitance += float(device.look_up("CGG", VGS=vgs, L=length, VDS=1.0)) / 10 * width * 1.5
    print(f"  {name:8s} inner {sizes[0]}, outer {sizes[1]}: C = {capacitance * 1e15:4.1f} fF, "
          f"gm = {gm * 1e3:4.2f} mS, tau = {capacitance / gm * 1e12:3.0f} ps against {TAU_REGEN * 1e12:.0f} ps")

# ============================================================================
# Threshold filter
# ============================================================================

resistance = TAU_FILTER / C_FILTER
length = resistance / RSH_RPPD * W_FILTER
side = math.sqrt(C_FILTER / CMIM)
print("threshold filter")
print(f"  XRF rppd W = {W_FILTER:g} u, L = {rounded(length, 1):.0f} u ({resistance / 1e3:.0f} kOhm)")
print(f"  XCF cap_cmim {side:.1f} x {side:.1f} u ({C_FILTER * 1e12:.1f} pF)")
