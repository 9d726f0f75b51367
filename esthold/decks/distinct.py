from esthold.decks.findings import Finding, Result


def check(context, rule):
    groups = (context.stick or {}).get("groups") or {}
    if not groups:
        return Result(rule, [], "the cell declares no groups")
    nets = context.nets()
    written = {net.upper(): net for group in groups.values() for member in group["members"] for net in member}
    findings = []
    seen = set()
    for key, net in written.items():
        found = nets.layout_net(net, shared=True)
        if found is None:
            findings.append(Finding(rule, context.cell, net, "no layout net"))
            continue
        for other in nets.schematic_nets(found):
            pair = frozenset((key, other.upper()))
            if other.upper() == key or pair in seen:
                continue
            seen.add(pair)
            other = written.get(other.upper(), other)
            findings.append(Finding(rule, context.cell, f"{net} {other}",
                                    relation(groups, net, other),
                                    markers(nets, net, context.dbu)))
    return Result(rule, findings)


def relation(groups, first, second):
    for name, group in groups.items():
        index = {net.upper(): number for number, member in enumerate(group["members"]) for net in member}
        a, b = index.get(first.upper()), index.get(second.upper())
        if a is not None and b is not None and a != b:
            return f"one layout net, members {min(a, b) + 1} and {max(a, b) + 1} of group {name}"
    return "one layout net"


def markers(nets, net, dbu):
    shapes = nets.drains(net)
    return tuple(polygon.to_dtype(dbu) for kind in ("n", "p") for polygon in shapes[kind].each_merged())
