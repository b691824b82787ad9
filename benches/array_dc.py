"""Compliance and gain error of the trimmed extracted array at full scale, with the drivers' VSWH load.

Run by signoff as a command bench on dacarray, or from the shell:
    SIGNOFF_VDD=1.08 .venv/bin/python benches/array_dc.py NETLIST HEADER FOLDER
"""
import collections
import math
import os
import pathlib
import sys

# the shared modules sit beside this script, and the tests load the script by its path
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from extracted import NetlistError, base, read, tail_of  # noqa: E402
from readings import BenchError, simulate, spiceinit  # noqa: E402
import trimmer  # noqa: E402

CELL = "dacarray"
CLOCK = 6.144e6
ACTIVE_UNITS = 72
OUTA_STEPS = (0.5, 0.6, 0.7)
RAMP = 1e-9


def gate_nets(found):
    """The gate net of every output switch, with its state in each half period at full scale.

    Subcell 1 is on OUTA while CLK is high and subcell 2 while it is low, and
    the other subcell is dumped, so OUTB's gates stay low.
    """
    states = {}
    for tail, sides in found.items():
        first = tail_of(tail)[1] == trimmer.ON_SUBCELL
        for output, devices in sides.items():
            gates = {base(device.g) for device in devices}
            if len(gates) != 1:
                raise BenchError("the %s switches of %s have gates on %s" % (output, tail, ", ".join(sorted(gates))))
            high = {"outa": (first, not first), "dump": (not first, first), "outb": (False, False)}[output]
            states[gates.pop()] = high
    return states


def edge_charge(netlist, states, charges, signatures, vswh):
    """Charge that the drivers draw from VSWH in one period.

    At each clock edge a driver whose gate net ends high sources, from VSWH,
    the charge of every capacitor on that net across the voltage change
    between its two ends: C x VSWH to a quiet net, twice that to a gate net
    that falls, none to one that rises with it. The devices on a net that
    rises add the charge of the charge run. Wiring to nets other than the
    switch gates is taken as quiet.
    """
    total = 0.0
    for edge in (0, 1):
        change = {net: int(high[edge]) - int(high[1 - edge]) for net, high in states.items()}
        for _, first, second, value in netlist.capacitors:
            ends = (base(first), base(second))
            for mine, other in (ends, ends[::-1]):
                if mine in states and states[mine][edge]:
                    total += value * vswh * max(change[mine] - change.get(other, 0), 0)
        total += sum(charges[signatures[net]] for net in states if change[net] > 0)
    return total


def loads(netlist, nets):
    """The devices on each gate net: the switch gates and the drivers' drains, as a signature."""
    wanted = set(nets)
    found = collections.defaultdict(list)
    for device in netlist.devices:
        gate, ends = base(device.g), [base(net) for net in device.channel()]
        if gate in wanted:
            found[gate].append(("gate", device.model, device.w, device.l))
        for end in set(ends) & wanted:
            found[end].append(("drain", device.model, device.w, device.l))
    signatures = {}
    for net in wanted:
        roles = {role for role, *_ in found[net]}
        if roles != {"gate", "drain"}:
            raise BenchError("gate net %s has no %s" % (net, "driver" if "drain" not in roles else "switch"))
        signatures[net] = tuple(sorted(found[net]))
    return signatures


def charge_deck(signatures, header, vdd, vswh):
    """One copy of each kind of gate net, its node ramped from VSS to VSWH; the source's charge is read."""
    lines = ["Charge of the switch-gate loads from 0 V to VSWH", ".include %s" % header,
             "VVDD vdd 0 %g" % vdd, "VOUT out 0 %g" % trimmer.OUTPUT_VOLTAGE]
    kinds = sorted(set(signatures.values()))
    for index, signature in enumerate(kinds):
        lines.append("VG%d g%d 0 pwl(0 0 %g %g)" % (index, index, RAMP, vswh))
        for number, (role, model, w, l) in enumerate(signature):
            name = "X%d_%d" % (index, number)
            size = "w=%gu l=%gu" % (w * 1e6, l * 1e6)
            if role == "gate":
                lines.append("%s out g%d out 0 %s %s" % (name, index, model, size))
            elif "pmos" in model:
                # the driver's pull-up, held off, so that its junction and overlap load the node
                lines.append("%s g%d vdd vswh vdd %s %s" % (name, index, model, size))
            else:
                lines.append("%s g%d 0 0 0 %s %s" % (name, index, model, size))
    lines.append("VSWH vswh 0 %g" % vswh)
    lines += [".control", "set num_threads=1", "tran 10p %g" % (3 * RAMP)]
    lines += ["meas tran q%d integ i(vg%d) from=0 to=%g" % (index, index, 3 * RAMP) for index in range(len(kinds))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", kinds


def read_charges(log, kinds):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower().startswith("q"):
            values[words[0].lower()] = words[2]
    charges = {}
    for index, kind in enumerate(kinds):
        name = "q%d" % index
        if name not in values:
            raise BenchError("the charge run printed no %s" % name)
        try:
            # the source delivers the charge, so its current is negative
            charges[kind] = -float(values[name])
        except ValueError:
            raise BenchError("the charge run printed %s = %r" % (name, values[name]))
        if not math.isfinite(charges[kind]) or charges[kind] <= 0:
            raise BenchError("the charge of gate kind %d is %r, not positive" % (index, charges[kind]))
    return charges


def dc_deck(trimmed, header, vdd, nodeset, load, vswh):
    """The drivers' charge is C x VSWH a period, so their load is a resistor of VSWH / load."""
    lines = ["Trimmed dacarray at full scale: OUTA from 0.5 to 0.7 V", ".include %s" % header]
    lines += trimmed["lines"] + trimmer.supplies(vdd)
    lines += ["RLOAD vswh vss %.6g" % (vswh / load)]
    lines += [".nodeset v(%s)=%.6g" % item for item in sorted(nodeset.items())]
    step = OUTA_STEPS[1] - OUTA_STEPS[0]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc VOUTA %g %g %g" % (OUTA_STEPS[0], OUTA_STEPS[-1] + step / 2, step)]
    lines.append("wrdata dc.dat v(vswh) " + " ".join("i(v%s)" % probe for probe in trimmed["probes"]))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, trimmed):
    """Probe currents at each OUTA step: {probe: [current at each step]}, and VSWH."""
    if not path.exists():
        raise BenchError("ngspice wrote no %s" % path.name)
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise BenchError("%s is empty" % path.name)
    names = [name.lower() for name in rows[0]]
    expected = ["v-sweep", "v(vswh)"] + ["i(v%s)" % probe for probe in trimmed["probes"]]
    if names != expected:
        raise BenchError("%s has the columns %s, not the probes of the deck" % (path.name, " ".join(names[:4])))
    values = []
    for row in rows[1:]:
        if len(row) != len(names):
            raise BenchError("garbled row in %s: %s" % (path.name, " ".join(row[:4])))
        try:
            values.append([float(word) for word in row])
        except ValueError:
            raise BenchError("garbled row in %s: %s" % (path.name, " ".join(row[:4])))
    steps = [row[0] for row in values]
    if len(steps) != len(OUTA_STEPS) or any(abs(a - b) > 1e-6 for a, b in zip(steps, OUTA_STEPS)):
        raise BenchError("the sweep stepped OUTA through %s, not %s" % (steps, list(OUTA_STEPS)))
    currents = {probe: [row[2 + index] for row in values] for index, probe in enumerate(trimmed["probes"])}
    return currents, [row[1] for row in values]


def figures(currents, trimmed):
    """Gain error at OUTA = 0.6 V, and the current change from 0.5 to 0.7 V of every cell and of full scale."""
    middle = OUTA_STEPS.index(0.6)
    on_outa = [probe for probe in trimmed["probes"] if probe.endswith("_outa")]
    steps = [{tail: 0.0 for tail in trimmed["steering"]} for _ in OUTA_STEPS]
    for probe in trimmed["probes"]:
        tail = probe[3:].rsplit("_", 1)[0]
        for index, current in enumerate(currents[probe]):
            steps[index][tail] += current
    full = [sum(currents[probe][index] for probe in on_outa) for index in range(len(OUTA_STEPS))]
    ideal = ACTIVE_UNITS * trimmer.IREF / 4
    result = {"full_scale_ua": 1e6 * full[middle], "gain_error_pct": 100 * (full[middle] / ideal - 1)}

    def change(values):
        return 100 * abs(values[-1] - values[0]) / values[middle]

    worst = {}
    for tail, side in trimmed["steering"].items():
        if side != "outa":
            continue
        kind = trimmer.current_name(tail)[2]
        value = change([step[tail] for step in steps])
        worst[kind] = max(worst.get(kind, 0.0), value)
    for kind in sorted(worst):
        result["%s_compliance_pct" % kind] = worst[kind]
    result["fs_compliance_pct"] = change(full)
    result["compliance_pct"] = max([result["fs_compliance_pct"]] + list(worst.values()))
    return result


def main(argv=None):
    inputs = trimmer.command_inputs("array_dc", sys.argv[1:] if argv is None else argv)
    if inputs is None:
        return 2
    netlist_path, header, folder, vdd = inputs
    try:
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = read(pathlib.Path(netlist_path).read_text(), CELL, wiring=False)
        trimmed = trimmer.trim(netlist, trimmer.full_scale)
        (folder / ".spiceinit").write_text(spiceinit())

        text, nets = trimmer.nodeset_deck(trimmed, header, vdd)
        nodeset = trimmer.read_nodeset(simulate(folder, "array_dc_bias", text), nets)
        nodeset.update(trimmer.unit_nodeset(trimmed, nodeset))

        states = gate_nets(trimmer.switches(netlist))
        signatures = loads(netlist, states)
        text, kinds = charge_deck(signatures, header, vdd, nodeset["vswh"])
        charges = read_charges(simulate(folder, "array_dc_charge", text), kinds)
        load = CLOCK * edge_charge(netlist, states, charges, signatures, nodeset["vswh"])

        simulate(folder, "array_dc", dc_deck(trimmed, header, vdd, nodeset, load, nodeset["vswh"]))
        currents, vswh = read_table(folder / "dc.dat", trimmed)
        result = figures(currents, trimmed)
    except (OSError, NetlistError, BenchError) as error:
        print("array_dc: %s" % error, file=sys.stderr)
        return 1
    result["vswh_load_ua"] = 1e6 * load
    result["vswh_v"] = vswh[OUTA_STEPS.index(0.6)]
    for name, value in result.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
