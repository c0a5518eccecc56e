"""Small-signal capacitance of the core's devices at their operating point, from ngspice on the kit."""

import math

from mostrix.lo import spice

FREQUENCY = 2e9

# the junction sizes that xschem's kit symbols give every nfet_01v8
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'")


def _admittance_deck(kit, corner, body, nodes):
    """A deck that prints the capacitance seen at each node with the others held, and between each pair."""
    lines = ["* capacitance at the operating point", spice.header(kit, corner), body]
    for node in nodes:
        lines.append(f"V{node} {node} {node}_dc dc 0 ac 0")
    lines += [".control", "set num_threads=1", "op"]
    omega = 2 * math.pi * FREQUENCY
    for drive in nodes:
        for node in nodes:
            lines.append(f"alter @v{node}[acmag] = {1 if node == drive else 0}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for node in nodes:
            lines.append(f"let c_{drive}_{node} = -imag(i(v{node})) / {omega:.8g}")
            lines.append(f"print c_{drive}_{node}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(kit, corner, body, nodes, folder):
    """{(drive, node): F} of the circuit BODY: the current into node per volt at drive, over omega.

    BODY ties each node named in NODES to a bias source node NAME_dc. A node's own entry is its
    total capacitance with the others held, and an entry between two nodes is minus the
    capacitance between them.
    """
    values = spice.run(_admittance_deck(kit, corner, body, nodes), folder)
    found = {}
    for drive in nodes:
        for node in nodes:
            key = f"c_{drive}_{node}"
            if key not in values:
                raise spice.SpiceError(f"ngspice printed no {key} in {folder}")
            found[(drive, node)] = values[key]
    return found


def nfet(kit, corner, w, l, fingers, drain, gate, source, folder):
    """Drain, gate and drain-to-gate capacitance (F) of an nfet_01v8 of total width W at the given terminal voltages."""
    body = "\n".join([
        f"Vd_src d_dc 0 {drain}",
        f"Vg_src g_dc 0 {gate}",
        f"Vs_src s 0 {source}",
        f"XM d g s 0 sky130_fd_pr__nfet_01v8 L={l} W={w:g} nf={fingers} {JUNCTIONS}",
    ])
    found = capacitances(kit, corner, body, ["d", "g"], folder)
    bridge = -found[("d", "g")]
    return {"drain": found[("d", "d")] - bridge, "gate": found[("g", "g")] - bridge, "bridge": bridge}


def pair(kit, corner, design, vb, tail, folder):
    """Drain, gate and drain-to-gate capacitance (F) of one pair device at the given gate and tail voltages."""
    return nfet(kit, corner, design.pair_w * design.pair_fingers, design.pair_l, design.pair_fingers, corner["params"]["vcore"], vb, tail, folder)


def bank_unit(kit, corner, capacitance, w, fingers, on, folder):
    """Capacitance (F) and series resistance (ohm) of one bank unit from its tank node at FREQUENCY."""
    from mostrix.cells import mim_cap

    side = mim_cap.square_side(kit, capacitance)
    gate = corner["vdd"] if on else 0
    body = "\n".join([
        "Vt_src t_dc 0 0",
        f"Vgate g 0 {gate}",
        f"Vbias vb 0 {corner['params']['vcore']}",
        f"XC t x sky130_fd_pr__cap_mim_m3_1 W={side} L={side} m=1",
        f"XM x g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W={w * fingers:g} nf={fingers} {JUNCTIONS}",
        "XRa m x 0 sky130_fd_pr__res_xhigh_po_0p35 L=8.5 mult=1",
        "XRb vb m 0 sky130_fd_pr__res_xhigh_po_0p35 L=8.5 mult=1",
    ])
    deck = "\n".join(["* bank unit at its tank node", spice.header(kit, corner), body,
                      "Vt t t_dc dc 0 ac 1", ".control", "set num_threads=1", "op",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      "let y = -i(vt)", "let yre = real(y)", "let yim = imag(y)", "print yre yim", ".endc", ".end"]) + "\n"
    values = spice.run(deck, folder)
    admittance = complex(values["yre"], values["yim"])
    impedance = 1 / admittance
    omega = 2 * math.pi * FREQUENCY
    return {"capacitance": -1 / (omega * impedance.imag), "resistance": impedance.real}
