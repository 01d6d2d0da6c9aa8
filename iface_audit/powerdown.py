# Supplies of a cell's outputs

from pathlib import Path

from .cells import subckt_ports
from .schematic import SchematicError, subckt_lines

ROOT = Path(__file__).resolve().parent.parent


class PowerDownError(Exception):
    pass


def channels(path, subckt, schematics=ROOT / "cells"):
    # Give every MOS channel of a schematic as (drain, gate, source), flattening instances of the library's cells
    path = Path(path)
    devices = []
    try:
        lines = list(subckt_lines(path, subckt))
    except SchematicError as error:
        raise PowerDownError(str(error)) from None
    for number, words in lines:
        head = words[0].lower()
        if head.startswith("m"):
            if len(words) < 6:
                raise PowerDownError(f"{path}:{number}: a transistor needs four nodes and a model")
            devices.append((words[1], words[2], words[3]))
        elif head.startswith("x"):
            name, nodes, cell = words[0], words[1:-1], words[-1]
            child = Path(schematics) / cell / f"{cell}.spice"
            ports = subckt_ports(child, cell)
            if len(ports) != len(nodes):
                raise PowerDownError(f"{path}: {name} gives {len(nodes)} nodes to {cell}, which has {len(ports)} ports")
            names = dict(zip(ports, nodes))
            for terminals in channels(child, cell, schematics):
                devices.append(tuple(names.get(net, f"{name}/{net}") for net in terminals))
    if not devices:
        raise PowerDownError(f"{path} has no devices in {subckt}")
    return devices


def drawn(devices, supplies):
    # Supplies that some channel reaches: those the cell draws current from
    return {net for drain, _, source in devices for net in (drain, source) if net in supplies}


class Stages:
    # Channel-connected stages: nets joined drain to source, cut at the supplies

    def __init__(self, devices, supplies):
        self.supplies = set(supplies)
        parent = {}

        def find(net):
            while parent.setdefault(net, net) != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        for drain, _, source in devices:
            if drain not in self.supplies and source not in self.supplies:
                parent[find(drain)] = find(source)
        self.find = find
        self.rails, self.gates = {}, {}
        for drain, gate, source in devices:
            stage = find(source if drain in self.supplies else drain)
            self.rails.setdefault(stage, set()).update(net for net in (drain, source) if net in self.supplies)
            self.gates.setdefault(stage, set()).add(gate)

    def drivers(self, stage, inputs):
        # Stages whose nets drive a gate of this stage
        return {self.find(net) for net in self.gates.get(stage, ()) if net not in inputs and net not in self.supplies}

    def upstream(self, stage, inputs):
        # The stage and every stage that drives a gate on the way to it from the inputs
        seen, todo = {stage}, [stage]
        while todo:
            for driver in self.drivers(todo.pop(), inputs):
                if driver not in seen:
                    seen.add(driver)
                    todo.append(driver)
        return seen

    def before(self, output, inputs):
        # Every stage from the inputs to an output, the output's own included
        start = self.find(output)
        if start not in self.rails:
            raise PowerDownError(f"{output} is driven by no channel")
        return self.upstream(start, inputs)

    def reach(self, stage, inputs, target):
        # Whether a stage's gates lead back to the target input
        return any(target in self.gates.get(found, ()) for found in self.upstream(stage, inputs))


def supplies_of(devices, supplies, inputs, output, enable=None):
    # An output's supplies: its own stage's and every driving stage's, or only the clamp path's when an enable holds it
    stages = Stages(devices, supplies)
    chosen = stages.before(output, set(inputs))
    if enable is not None:
        if enable not in inputs:
            raise PowerDownError(f"the enable {enable} of {output} is no input")
        own = stages.find(output)
        chosen = {stage for stage in chosen if stage == own or stages.reach(stage, set(inputs), enable)}
        if not stages.reach(own, set(inputs), enable):
            raise PowerDownError(f"{enable} does not reach {output}")
    found = set()
    for stage in chosen:
        found |= stages.rails[stage]
    return found


def function_text(found, order, grounds):
    # Liberty's power_down_function: the output is unknown when a power supply is off or a ground is up
    ranked = sorted(found, key=lambda net: (order.index(net) if net in order else len(order), net))
    return " + ".join([f"!{net}" for net in ranked if net not in grounds] + [net for net in ranked if net in grounds])
