"""RHOTA divider netlist"""

import os

HEAD_OHM = 277.9
BODY_OHM_PER_UM = 230.31
UNIT_LENGTH = 3.14
SWITCH_OHM = 164.0
STEP_V = 0.004
W_SW = 15
COUNT = [1, 1, 2, 2, 4]
L_SW = 0.15
RU = "w=1.41 l=3.14"

def mos(name, d, g, s, b, kind, w, l, note=""):
    ad = round(0.29 * w, 4); pd = round(2 * (w + 0.29), 4)
    line = (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w} l={l} "
            f"ad={ad} as={ad} pd={pd} ps={pd}")
    return line + (f" $ {note}" if note else "")

out = []
o = out.append
o("* RHOTA trimmed feedback divider")
o("* Written by circuits/generate_divider.py")
o("")
o(".subckt rhota_divider VIN VSS VOUT FB TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0")
o("")
o("* Complement the trim bits")
o("* Minimum-length inverters on VIN, PMOS at twice the NMOS, each loaded by up to 0.4 pF of switch gates.")
for b in range(4, -1, -1):
    o(mos(f"xinvp{b}", f"trim{b}_b", f"TRIM{b}", "VIN", "VIN", "pfet", 2, 0.15))
    o(mos(f"xinvn{b}", f"trim{b}_b", f"TRIM{b}", "VSS", "VSS", "nfet", 1, 0.15))
o(mos("xinvptest", "test_b", "TEST", "VIN", "VIN", "pfet", 2, 0.15))
o(mos("xinvntest", "test_b", "TEST", "VSS", "VSS", "nfet", 1, 0.15))
o("")
o("* Build the upper leg")
o("* Every resistor is one 1.41/3.14 um unit of 1 kohm, 220 ohm of it in the two heads.")
o("* The 1.41 um width keeps edge variation and mismatch low, and the length sets the value.")
o("* Ten units give 10 kohm from VOUT to FB, so 20 uA flows at 1.2 V.")
node = "VOUT"
for i in range(10):
    nxt = "FB" if i == 9 else f"up{i+1}"
    o(f"xrup{i} {node} {nxt} VSS sky130_fd_pr__res_high_po {RU}")
    node = nxt
o("")
unit_ohm = HEAD_OHM + BODY_OHM_PER_UM * UNIT_LENGTH
upper_ohm = 10 * unit_ohm


def lower_ohm(index):
    """Lower leg that puts tap index at 1.2 V + 4 mV per step from tap 16."""
    return upper_ohm / (0.2 + STEP_V / 1.0 * (index - 16))


def length_of(ohm):
    return round((ohm - HEAD_OHM) / BODY_OHM_PER_UM, 2)


fixed_ohm = lower_ohm(31) - SWITCH_OHM
fixed_units = int((fixed_ohm - unit_ohm) // unit_ohm)
fixed_rest = length_of(fixed_ohm - fixed_units * unit_ohm)
o("* Build the fixed part of the lower leg")
o(f"* {fixed_units} units and one of {fixed_rest} um from FB to tap 31, less the switch path, set tap 31 at 1.260 V.")
node = "FB"
for i in range(fixed_units):
    nxt = f"low{i+1}"
    o(f"xrlow{i} {node} {nxt} VSS sky130_fd_pr__res_high_po {RU}")
    node = nxt
o(f"xrlow{fixed_units} {node} tap31 VSS sky130_fd_pr__res_high_po w=1.41 l={fixed_rest} $ remainder to tap 31")
o("")
o("* Lay the trim string")
o("* Each step is graded so the output moves by 4 mV a code, since VOUT goes as 1/R of the lower leg.")
o("* Lengths run from 7.9 um next to tap 0 to 1.4 um next to tap 31, 277.9 ohm of each in the heads.")
for k in range(31, 0, -1):
    step = length_of(lower_ohm(k - 1) - lower_ohm(k))
    step_mv_text = f"{lower_ohm(k - 1) - lower_ohm(k):.0f} ohm for 4 mV from tap {k - 1} to {k}"
    o(f"xrtrim{k} tap{k} tap{k-1} VSS sky130_fd_pr__res_high_po w=1.41 l={step} $ {step_mv_text}")
o("")
o("* Ground the chosen tap")
o(f"* Every path has one switch a level. Levels near VSS have fewer branches, so they")
o(f"* take 1, 1, 2, 2 and 4 parallel {W_SW}/{L_SW} um devices, which keeps a path below 0.7% of the lower leg.")
o("* The tap index is TRIM xor 10000, so the bit 4 level takes its gates in reverse.")
levels = 5
prev = [f"tap{k}" for k in range(32)]
for b in range(levels):
    o("")
    o(f"* Switch on bit {b}")
    nodes = []
    for j, n in enumerate(prev):
        parent = "foot" if b == levels - 1 else f"sel{b}_{j >> 1}"
        odd = j & 1
        if b == 4:
            gate = f"trim{b}_b" if odd else f"TRIM{b}"
        else:
            gate = f"TRIM{b}" if odd else f"trim{b}_b"
        for p in range(COUNT[b]):
            suffix = "" if COUNT[b] == 1 else chr(ord("a") + p)
            o(mos(f"xsw{b}_{j}{suffix}", n, gate, parent, "VSS", "nfet", W_SW, L_SW))
        if parent not in nodes:
            nodes.append(parent)
    prev = nodes
o("")
o("* Lower the output by half a code in test mode")
o("* Two units in parallel add 0.05 of the upper leg to the lower leg, which moves VOUT by half of")
o("* the 4 mV step at 1.200 V. The search keeps the largest code whose shifted output is at most the")
o("* target, and that is the code nearest the target once TEST falls and the segment is shorted.")
o(f"xrhalfa foot VSS VSS sky130_fd_pr__res_high_po {RU}")
o(f"xrhalfb foot VSS VSS sky130_fd_pr__res_high_po {RU}")
o("")
o("* Short the segment in normal mode")
o(f"* Four {W_SW}/{L_SW} um devices, as on bit 4, leave about 40 ohm in the leg.")
for p in range(COUNT[levels - 1]):
    o(mos(f"xswtest{chr(ord('a') + p)}", "foot", "test_b", "VSS", "VSS", "nfet", W_SW, L_SW))
o("")
o("* Add the wire loads")
o("* These capacitors are estimates before layout, 20 fF for the FB route and 5 fF for each tap line.")
o("cwirefb FB VSS 20f")
for k in range(32):
    o(f"cwiretap{k} tap{k} VSS 5f")
o("")
o(".ends rhota_divider")
with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "rhota_divider.spice"), "w") as handle:
    handle.write("\n".join(out) + "\n")
