# ----------------------------------------------------------------------------
# size_clkgen.py -- clock phases, switch drivers and level shifters
# ----------------------------------------------------------------------------

import math

import numpy as np

import tables

# ============================================================================
# Process
# ============================================================================
# The tables are tt at 27 C. SLOW scales their drive to ss, 3.0 V and 125 C,
# where transistor runs of a full-on 3.3 V device give 0.65 (NMOS) and
# 0.59 (PMOS) of the typical current.

VDD       = 3.3
VDDD_MIN  = 1.08
SLOW      = 0.6
GRID      = 0.5        # um, width step
NMOS_L    = 0.45
PMOS_L    = 0.4

SHEET     = 260.0      # Ohm/sq, rppd
HEAD      = 35e-6      # Ohm m, each contact head of rppd
GROWTH    = 0.006      # um, rppd width bias
POLY_AREA = 90e-18     # F/um2, rppd to substrate
POLY_EDGE = 25e-18     # F/um
CMIM      = 1.5e-15    # F/um2
WIRE      = 3e-15

nmos = tables.nmos()
pmos = tables.pmos()


def per_um(table, vgs, vds, length):
    return float(table.look_up("ID_W", VGS=vgs, VDS=vds, L=length))


def snap(width):
    return max(GRID, round(width / GRID) * GRID)


N_DRIVE = per_um(nmos, VDD, VDD / 2, NMOS_L)
P_DRIVE = per_um(pmos, VDD, VDD / 2, PMOS_L)

# ============================================================================
# Drivers
# ============================================================================
# Each driver moves its load by VDD/2 in the given time at the slow corner,
# fast on the edge that matters and relaxed on the other. A 2 um
# bottom-plate unit is about 5 fF of gate, a track finger with half a
# dummy finger about 20 fF on each of phi1 and phi1_n, and a comparator
# clock pin 10 fF. A stack of two takes twice the width on its side.

DRIVERS = [
    # name                    load     fall    rise    n stack  p stack
    ("clkgen phi1e",          230e-15, 0.1e-9, 0.5e-9, 1,       1),   # falls at the sampling instant
    ("clkgen phi1e_drive",    40e-15,  0.5e-9, 0.1e-9, 2,       1),
    ("clkgen phi1e_n",        85e-15,  0.5e-9, 0.1e-9, 1,       1),   # bottom-plate dummies close
    ("clkgen phic",           80e-15,  0.5e-9, 0.2e-9, 1,       2),   # comparators fire on its rise
    ("clkgen sampled",        10e-15,  0.5e-9, 0.5e-9, 1,       1),
    ("clkgen phi1",           360e-15, 0.35e-9, 0.5e-9, 1,      1),   # top plates open on its fall
    ("clkgen phi1_n",         440e-15, 0.5e-9, 0.4e-9, 1,       1),
    ("clkgen phi2",           30e-15,  0.3e-9, 0.3e-9, 1,       1),
    ("clkgen phi2_n",         5e-15,   0.3e-9, 0.3e-9, 2,       1),
    ("clkgen phir fall",      15e-15,  0.2e-9, 0.2e-9, 1,       1),   # S/H reset opens
    ("clkgen clk_sel",        15e-15,  0.5e-9, 0.3e-9, 1,       1),
    ("swdrv select_n",        5e-15,   0.3e-9, 0.3e-9, 2,       1),
    ("swdrv on fall",         25e-15,  0.3e-9, 0.3e-9, 1,       1),   # flip switches off
    ("swdrv on_n rise",       20e-15,  0.3e-9, 0.3e-9, 1,       1),
    ("lvl_up out and out_n",  20e-15,  0.3e-9, 0.3e-9, 1,       1),
]

print("== drivers (W in um at minimum L)")
print(f"{'':24s} {'load fF':>8s} {'NMOS':>6s} {'PMOS':>6s}")
for name, load, fall, rise, n_stack, p_stack in DRIVERS:
    charge = load * VDD / 2 / SLOW
    n_width = snap(n_stack * charge / (fall * N_DRIVE))
    p_width = snap(p_stack * charge / (rise * P_DRIVE))
    print(f"{name:24s} {load * 1e15:8.0f} {n_width:6.1f} {p_width:6.1f}")

# ============================================================================
# Ramp delays
# ============================================================================
# A resistor in series with a 1 um NMOS discharges a cap_cmim ramp node, and
# a minimum inverter reads it at its threshold. The gates on either side of
# the ramp add GATES, taken from the clkgen transient at typ.

RAMP_N, RAMP_P = 0.5, 1.0
SWITCH_WIDTH   = 1.0
GATES          = 0.5e-9


def threshold():
    levels = np.linspace(0.5, VDD - 0.5, 561)
    pull_down = np.array([per_um(nmos, v, VDD / 2, NMOS_L) for v in levels]) * RAMP_N
    pull_up = np.array([per_um(pmos, VDD - v, VDD / 2, PMOS_L) for v in levels]) * RAMP_P
    return float(levels[np.argmin(abs(pull_down - pull_up))])


SWITCH = 0.1 / (per_um(nmos, VDD, 0.1, NMOS_L) * SWITCH_WIDTH)


def poly(ohms, width=0.5):
    squares = (ohms - 2 * HEAD / (width * 1e-6)) / SHEET
    length = squares * (width + GROWTH)
    capacitance = POLY_AREA * length * width + POLY_EDGE * 2 * (length + width)
    return length, capacitance


VM = threshold()
GATE = float(nmos.look_up("CGG", VGS=VM, VDS=VDD / 2, L=NMOS_L)) / 10 * RAMP_N \
     + float(pmos.look_up("CGG", VGS=VDD - VM, VDS=VDD / 2, L=PMOS_L)) / 10 * RAMP_P

RAMPS = [
    # name      delay    resistor
    ("late",    8.5e-9,  100e3),
    ("track",   8e-9,    100e3),
    ("phi1",    8e-9,    150e3),
    ("select",  25e-9,   200e3),
    ("hold",    16.5e-9, 200e3),
]

print(f"\n== ramp delays (inverter threshold {VM:.2f} V, gate load {GATE * 1e15:.1f} fF)")
print(f"{'':8s} {'delay ns':>8s} {'R kOhm':>7s} {'L um':>6s} {'C fF':>6s} {'cmim fF':>8s} {'side um':>8s}")
for name, delay, ohms in RAMPS:
    total = (delay - GATES) / ((ohms + SWITCH) * math.log(VDD / VM))
    length, poly_cap = poly(ohms)
    cmim = total - GATE - WIRE - poly_cap / 2
    edge = math.sqrt(cmim / CMIM)
    print(f"{name:8s} {delay * 1e9:8.1f} {ohms / 1e3:7.0f} {length:6.0f} {total * 1e15:6.0f} {cmim * 1e15:8.0f} {edge:8.1f}")

# ============================================================================
# Slow edges
# ============================================================================
# The flip switches turn on, and the S/H reset closes, through long-channel
# devices of minimum width. Each edge is the time to move its load by VDD/2
# at the typical current of a fully-on device. on_n follows on through a
# 4 um NMOS, whose gate the slow rise of on drives.

SLOW_EDGES = [
    # name                    device  W um  L um  load
    ("swdrv on rise",         "p",    0.5,  10.0, 25e-15),
    ("clkgen phir rise",      "p",    0.5,  6.0,  15e-15),
]

print("\n== slow edges (typ)")
for name, kind, width, length, load in SLOW_EDGES:
    table = nmos if kind == "n" else pmos
    current = per_um(table, VDD, VDD / 2, length) * width
    print(f"{name:24s} W = {width} um  L = {length} um  {current * 1e6:5.1f} uA  {load * VDD / 2 / current * 1e9:5.1f} ns")

# ============================================================================
# Level shifters
# ============================================================================
# Up: the pull-down sees vddd on its gate and must beat the full-on, long
# pull-up by RATIO at mid-swing. Down: the PMOS of the vddd inverter sees
# vddd on its gate and drives one 1.2 V inverter and its wire.

RATIO      = 2.5
UP_PMOS    = (0.5, 1.0)      # W, L in um
DOWN_LOAD  = 5e-15
DOWN_TIME  = 0.1e-9          # at tt

pull_up   = per_um(pmos, VDD, VDD / 2, UP_PMOS[1]) * UP_PMOS[0]
pull_down = RATIO * pull_up / per_um(nmos, VDDD_MIN, VDD / 2, NMOS_L)
down_pmos = DOWN_LOAD * VDDD_MIN / 2 / (DOWN_TIME * per_um(pmos, VDDD_MIN, VDDD_MIN / 2, PMOS_L))

print("\n== level shifters")
print(f"{'lvl_up pull-up':24s} W = {UP_PMOS[0]:.1f} um  L = {UP_PMOS[1]} um  {pull_up * 1e6:.0f} uA")
print(f"{'lvl_up pull-down':24s} W = {snap(pull_down):.1f} um  L = {NMOS_L} um  at {VDDD_MIN} V on the gate")
print(f"{'lvl_down PMOS':24s} W = {snap(down_pmos):.1f} um  L = {PMOS_L} um  at {VDDD_MIN} V on the gate")
