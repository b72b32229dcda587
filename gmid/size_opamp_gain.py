# ----------------------------------------------------------------------------
# size_opamp_gain.py -- device sizes of the gain-stage op-amp
# ----------------------------------------------------------------------------

import math

import numpy as np

import tables

# ============================================================================
# Targets
# ============================================================================

UNIT_CURRENT   = 10e-6       # A sunk from the bias pin
TAIL_UNITS     = 4
OUTPUT_UNITS   = 8
BIAS_GMID      = 8.0
BIAS_LENGTH    = 1.0         # um

PAIR_AREA      = 250.0       # um2 per device, 1.2 mV offset at 3 sigma
PAIR_LENGTH    = 1.0
MIRROR_GMID    = 5.0
MIRROR_LENGTH  = 6.0
OUTPUT_GMID    = 11.0
OUTPUT_LENGTH  = 1.0

CLOSED_GAIN    = 8.0
CLOSED_BW      = 11.6e6      # Hz at 27 C, so that 125 C keeps 8 MHz
ZERO_FREQUENCY = 30e6        # Hz, left-half-plane zero of the nulling resistor

# The clamps compare a 1/8 replica of the output device against two currents:
# below MIN_CURRENT the first-stage output is pulled up, above MAX_CURRENT down.
# The sink mirrors the replica's excess with SINK_GAIN. A gain of 4 held the
# output device closer to MAX_CURRENT but left the clamp loop 24 deg of
# phase margin at slow_hot.
REPLICA_RATIO  = 8
MIN_CURRENT    = 30e-6
MAX_CURRENT    = 200e-6
CLAMP_GMID     = 6.0         # MF carries the whole tail current
CLAMP_LENGTH   = 0.45
SINK_GAIN      = 2
EXCESS_GMID    = 5.0         # MKHD and MKHM, fast diode pole on senseh
EXCESS_LENGTH  = 0.45
SINK_GMID      = 10.0        # MSD and MS
SINK_LENGTH    = 0.45        # small gate on sinkgate for a quick release
RELEASE        = 200e3       # Ohm from sinkgate to vss
RELEASE_WIDTH  = 0.5         # um

# MC, a follower from the output onto senseh, holds the output near
# FLOOR_VOLTAGE at the lower rail, where the gate replica alone let it sink
# to 0.07 V. MR, its copy, carries FLOOR_CURRENT on an rppd of FLOOR_VOLTAGE.
# Weak inversion gives the steepest turn-on, so MC is off at the linear edge.
FLOOR_CURRENT  = 3.75e-6     # A, one MKP unit
FLOOR_VOLTAGE  = 0.283       # V at typ, 0.32 V at slow_hot
FLOOR_GMID     = 22.8        # MR and MC at FLOOR_CURRENT
FLOOR_LENGTH   = 1.0
LINEAR_EDGE    = 0.30        # V, vcm - 1.2 V
SLOPE_FACTOR   = 1.35        # weak-inversion n
THERMAL_HOT    = 0.0343      # V, kT/q at 125 C

CMIM_DENSITY   = 1.5e-15     # F/um2
RPPD_SHEET     = 260.0       # Ohm/sq
RPPD_WIDTH     = 2.0         # um
PMOS_AVT       = 4.5         # mV um
NMOS_AVT       = 7.0         # mV um

# ============================================================================
# Lookups
# ============================================================================

nmos = tables.nmos()
pmos = tables.pmos()
GRID = np.arange(3.0, 25.0, 0.05)


def gmid_at(device, current_density, length, vds):
    density = device.look_up("ID_W", GM_ID=GRID, L=length, VDS=vds)
    return float(np.interp(-current_density, -density, GRID))


def width(device, current, gmid, length, vds):
    return current / float(device.look_up("ID_W", GM_ID=gmid, L=length, VDS=vds))


# ============================================================================
# Currents and mirrors
# ============================================================================

tail_current   = TAIL_UNITS * UNIT_CURRENT
output_current = OUTPUT_UNITS * UNIT_CURRENT
bias_width     = width(pmos, UNIT_CURRENT, BIAS_GMID, BIAS_LENGTH, 0.85)

# ============================================================================
# Input pair and load mirror
# ============================================================================

pair_width = PAIR_AREA / PAIR_LENGTH
pair_gmid  = gmid_at(pmos, tail_current / 2 / pair_width, PAIR_LENGTH, 1.0)
pair_gm    = pair_gmid * tail_current / 2

mirror_width  = width(nmos, tail_current / 2, MIRROR_GMID, MIRROR_LENGTH, 1.0)
mirror_vgs    = float(nmos.look_upVGS(GM_ID=MIRROR_GMID, L=MIRROR_LENGTH, VDS=1.0))
pair_offset   = 3 * PMOS_AVT * math.sqrt(2 / PAIR_AREA)
mirror_offset = (3 * NMOS_AVT * math.sqrt(2 / (mirror_width * MIRROR_LENGTH))
                 * MIRROR_GMID / pair_gmid)

# ============================================================================
# Output stage and compensation
# ============================================================================

output_width = width(nmos, output_current, OUTPUT_GMID, OUTPUT_LENGTH, 1.5)
output_vgs   = float(nmos.look_upVGS(GM_ID=OUTPUT_GMID, L=OUTPUT_LENGTH, VDS=1.5))
output_gm    = OUTPUT_GMID * output_current

miller         = pair_gm / (2 * math.pi * CLOSED_GAIN * CLOSED_BW)
miller_side    = math.sqrt(miller / CMIM_DENSITY)
nulling        = 1 / output_gm + 1 / (2 * math.pi * ZERO_FREQUENCY * miller)
nulling_length = nulling / RPPD_SHEET * RPPD_WIDTH

# ============================================================================
# Clamps
# ============================================================================

replica_width  = output_width / REPLICA_RATIO
low_reference  = bias_width * MIN_CURRENT / REPLICA_RATIO / UNIT_CURRENT
high_reference = bias_width * MAX_CURRENT / REPLICA_RATIO / UNIT_CURRENT
source_width   = width(nmos, tail_current, CLAMP_GMID, CLAMP_LENGTH, 1.5)

diode_current  = tail_current / SINK_GAIN
diode_width    = width(nmos, diode_current, SINK_GMID, SINK_LENGTH, 0.8)
diode_vgs      = float(nmos.look_upVGS(GM_ID=SINK_GMID, L=SINK_LENGTH, VDS=0.8))
sink_width     = SINK_GAIN * diode_width
excess_current = diode_current + diode_vgs / RELEASE
excess_width   = width(pmos, excess_current, EXCESS_GMID, EXCESS_LENGTH, 0.9)
clamp_ceiling  = MAX_CURRENT + REPLICA_RATIO * excess_current
release_length = RELEASE / RPPD_SHEET * RELEASE_WIDTH

floor_width    = width(nmos, FLOOR_CURRENT, FLOOR_GMID, FLOOR_LENGTH, 0.6)
floor_length   = FLOOR_VOLTAGE / FLOOR_CURRENT / RPPD_SHEET * RELEASE_WIDTH
edge_current   = FLOOR_CURRENT * math.exp(-(LINEAR_EDGE - FLOOR_VOLTAGE)
                                          / (SLOPE_FACTOR * THERMAL_HOT))

# ============================================================================
# Report
# ============================================================================

rows = [
    ("bias diode MB",        f"W = {bias_width:6.1f} um  L = {BIAS_LENGTH} um"),
    ("tail MT",              f"W = {TAIL_UNITS * bias_width:6.1f} um  ({tail_current * 1e6:.0f} uA)"),
    ("output load M7",       f"W = {OUTPUT_UNITS * bias_width:6.1f} um  ({output_current * 1e6:.0f} uA)"),
    ("input pair M1 M2",     f"W = {pair_width:6.1f} um  L = {PAIR_LENGTH} um  gm/ID = {pair_gmid:.1f}  gm = {pair_gm * 1e6:.0f} uS"),
    ("load mirror M3 M4",    f"W = {mirror_width:6.1f} um  L = {MIRROR_LENGTH} um  VGS = {mirror_vgs:.2f} V"),
    ("output M6",            f"W = {output_width:6.1f} um  L = {OUTPUT_LENGTH} um  VGS = {output_vgs:.2f} V  gm = {output_gm * 1e6:.0f} uS"),
    ("Miller Cc",            f"{miller * 1e15:.0f} fF, cap_cmim {miller_side:.1f} um square"),
    ("nulling Rz",           f"{nulling / 1e3:.1f} kOhm, rppd W = {RPPD_WIDTH} um  L = {nulling_length:.0f} um"),
    ("replicas MK MKH",      f"W = {replica_width:6.1f} um  L = {OUTPUT_LENGTH} um"),
    ("low reference MKP",    f"W = {low_reference:6.1f} um  ({MIN_CURRENT / REPLICA_RATIO * 1e6:.2f} uA)"),
    ("high reference MKHP",  f"W = {high_reference:6.1f} um  ({MAX_CURRENT / REPLICA_RATIO * 1e6:.2f} uA)"),
    ("clamp source MF",      f"W = {source_width:6.1f} um  L = {CLAMP_LENGTH} um"),
    ("excess MKHD MKHM",     f"W = {excess_width:6.1f} um  L = {EXCESS_LENGTH} um  ({excess_current * 1e6:.0f} uA)"),
    ("sink diode MSD",       f"W = {diode_width:6.1f} um  L = {SINK_LENGTH} um  VGS = {diode_vgs:.2f} V"),
    ("clamp sink MS",        f"W = {sink_width:6.1f} um  L = {SINK_LENGTH} um  (M6 held under {clamp_ceiling * 1e6:.0f} uA)"),
    ("release RSG",          f"{RELEASE / 1e3:.0f} kOhm, rppd W = {RELEASE_WIDTH} um  L = {release_length:.0f} um"),
    ("floor MR MC",          f"W = {floor_width:6.1f} um  L = {FLOOR_LENGTH} um  (MC {edge_current * 1e6:.1f} uA at {LINEAR_EDGE} V, 125 C)"),
    ("floor RF",             f"{FLOOR_VOLTAGE / FLOOR_CURRENT / 1e3:.0f} kOhm, rppd W = {RELEASE_WIDTH} um  L = {floor_length:.0f} um"),
    ("offset, 3 sigma",      f"pair {pair_offset:.2f} mV, mirror {mirror_offset:.2f} mV"),
]
for name, text in rows:
    print(f"{name:22s} {text}")
