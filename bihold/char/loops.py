from dataclasses import dataclass, field


@dataclass
class Stage:
    devices: tuple          # device indices, ascending
    passing: bool           # a transmission gate standing as a stage of its own
    gates: frozenset
    channel: frozenset
    outputs: set = field(default_factory=set)
    pass_input: str = None


@dataclass
class Structure:
    stages: list
    loops: list              # [(stage index, stage index)], each a pair of stages that lead to each other
    loop_nets: list          # [set of nets] a loop
    access: list             # [set of device indices] a loop
    marks: dict              # net -> number of loops whose access devices it controls, for every net on a gate
    kinds: dict              # marked net -> "clock" or "setreset"
    reach: dict              # net -> devices in the stages it touches, through a gate or a channel
    inputs: list
    outputs: list

    @property
    def marked(self):
        return sorted(net for net, count in self.marks.items() if count >= 2)


# STAGES
def _pass_groups(subcircuit, supplies):
    """{(net, net): [device index]} for devices with neither channel terminal on a supply."""
    groups = {}
    for at, device in enumerate(subcircuit.transistors):
        if device.drain in supplies or device.source in supplies or device.drain == device.source:
            continue
        groups.setdefault(tuple(sorted((device.drain, device.source))), []).append(at)
    return groups


def stages_of(subcircuit, supplies):
    """Stages: devices joined through the signal nets of their channels, except that a transmission gate whose
    two sides are both on some gate is a stage of its own. One with a side on no gate belongs to its logic stage."""
    devices = subcircuit.transistors
    on_gate = {device.gate for device in devices}
    alone = {}
    for pair, members in _pass_groups(subcircuit, supplies).items():
        if all(net in on_gate for net in pair):
            for at in members:
                alone[at] = pair
    parent = list(range(len(devices)))

    def root(at):
        while parent[at] != at:
            parent[at] = parent[parent[at]]
            at = parent[at]
        return at

    def join(first, second):
        first, second = root(first), root(second)
        if first != second:
            parent[max(first, second)] = min(first, second)

    first_on = {}
    for at, device in enumerate(devices):
        if at in alone:
            continue
        for net in (device.drain, device.source):
            if net in supplies:
                continue
            if net in first_on:
                join(at, first_on[net])
            else:
                first_on[net] = at
    by_pair = {}
    for at, pair in alone.items():
        if pair in by_pair:
            join(at, by_pair[pair])
        else:
            by_pair[pair] = at

    members = {}
    for at in range(len(devices)):
        members.setdefault(root(at), []).append(at)
    out = []
    for group in sorted(members.values()):
        out.append(Stage(devices=tuple(group), passing=group[0] in alone,
                         gates=frozenset(devices[at].gate for at in group if devices[at].gate not in supplies),
                         channel=frozenset(net for at in group for net in (devices[at].drain, devices[at].source)
                                           if net not in supplies)))
    return out


def ports_by_direction(subcircuit, supplies, roles=None):
    """(inputs, outputs) among the signal ports: by the description's roles where given, else a port is an output
    when a device joins it to a supply through its channel, and an input otherwise."""
    roles = roles or {}
    pulled = {net for device in subcircuit.transistors for net, other in
              ((device.drain, device.source), (device.source, device.drain)) if other in supplies}
    inputs, outputs = [], []
    for port in subcircuit.ports:
        if port in supplies:
            continue
        if port in roles:
            (outputs if roles[port] == "output" else inputs).append(port)
        elif port in pulled:
            outputs.append(port)
        else:
            inputs.append(port)
    return inputs, outputs


# DIRECTION
def direct(stages, inputs, outputs, on_gate):
    """Sets each logic stage's outputs, and directs each transmission gate in rounds from the nets already
    driven. A gate with both sides driven before its round, or neither, stays undirected and leads nowhere."""
    driven = set(inputs)
    for stage in stages:
        if not stage.passing:
            stage.outputs = {net for net in stage.channel if net in on_gate or net in outputs}
            driven |= stage.outputs
    waiting = [stage for stage in stages if stage.passing]
    while True:
        directed = []
        for stage in waiting:
            sides = sorted(stage.channel)
            known = [net for net in sides if net in driven]
            if len(known) == 1:
                stage.pass_input = known[0]
                stage.outputs = set(sides) - {known[0]}
                directed.append(stage)
        if not directed:
            break
        for stage in directed:
            driven |= stage.outputs
            waiting.remove(stage)


def leads(stages):
    """{stage index: set of stage indices it leads to}: a net it drives is on the other's gate or is the other's
    pass input."""
    out = {}
    for at, stage in enumerate(stages):
        out[at] = {other for other, next_stage in enumerate(stages) if other != at and stage.outputs
                   and (stage.outputs & next_stage.gates or next_stage.pass_input in stage.outputs)}
    return out


# LOOPS, ACCESS DEVICES AND MARKS
def analyse(subcircuit, supplies, roles=None):
    """The storage loops of a plain netlist and the nets that control access devices of two or more of them.
    A marked net is of the set/reset kind when one of its access devices has a supply on its channel, so that it
    can force a loop node to a rail, and of the clock kind when it only opens and closes paths between signals."""
    devices = subcircuit.transistors
    on_gate = {device.gate for device in devices}
    inputs, outputs = ports_by_direction(subcircuit, supplies, roles)
    stages = stages_of(subcircuit, supplies)
    direct(stages, inputs, outputs, on_gate)
    edges = leads(stages)
    loops = sorted({tuple(sorted((a, b))) for a in edges for b in edges[a] if a in edges[b]})

    loop_nets, access = [], []
    for a, b in loops:
        nets = set(stages[a].channel) | set(stages[b].channel)
        inside = set(stages[a].devices) | set(stages[b].devices)
        found = {at for at in inside if devices[at].gate not in nets and devices[at].gate not in supplies}
        found |= {at for at, device in enumerate(devices) if at not in inside
                  and (device.drain in nets or device.source in nets)}
        loop_nets.append(nets)
        access.append(found)

    marks = {net: 0 for net in on_gate if net not in supplies}
    for found in access:
        for net in {devices[at].gate for at in found}:
            if net in marks:
                marks[net] += 1
    kinds = {}
    for net, count in marks.items():
        if count < 2:
            continue
        forcing = any(devices[at].gate == net and (devices[at].drain in supplies or devices[at].source in supplies)
                      for found in access for at in found)
        kinds[net] = "setreset" if forcing else "clock"

    reach = {}
    for stage in stages:
        for net in stage.gates | stage.channel:
            reach[net] = reach.get(net, 0) + len(stage.devices)
    return Structure(stages=stages, loops=loops, loop_nets=loop_nets, access=access, marks=marks, kinds=kinds,
                     reach=reach, inputs=inputs, outputs=outputs)
