"""Walking a SPICE netlist for every npn13G2 and its terminal nodes."""

import re

DEVICE = re.compile(r"^npn13g2", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that can't be walked."""


def logical_lines(text):
    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def positional(tokens):
    # Tokens before the first parameter assignment
    words = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        words.append(token)
    return words


def parse(text):
    """Return the subcircuits {name: (ports, lines)}, the top-level lines and the global nodes."""
    subcircuits, top, globals_ = {}, [], {"0"}
    current = None
    for line in logical_lines(text):
        tokens = re.sub(r"\s*=\s*", "=", line).split()
        keyword = tokens[0]
        if keyword == ".subckt":
            words = positional(tokens[1:])
            if current is not None or not words:
                raise NetlistError(f"bad or nested .subckt: {line}")
            current = words[0]
            subcircuits[current] = (words[1:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword == ".global":
            globals_.update(tokens[1:])
        elif keyword.startswith("."):
            continue
        elif current is not None:
            subcircuits[current][1].append(tokens)
        else:
            top.append(tokens)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subcircuits, top, globals_


def devices(text, top_instance):
    """Every npn13G2 below the named top-level instance, as (path, collector, emitter)."""
    return [(path, collector, emitter) for path, collector, _, emitter in terminals(text, top_instance)]


def terminals(text, top_instance):
    """Every npn13G2 below the named top-level instance, as (path, collector, base, emitter)."""
    return [(path, *nodes[:3]) for path, nodes, _ in walk(text, top_instance)]


def thermal_nodes(text, top_instance):
    """The self-heating node of every npn13G2 below the named instance, as (node, Nx)."""
    found = []
    for path, nodes, params in walk(text, top_instance):
        if path.rsplit(".", 1)[-1].startswith("x"):
            node = f"{path}.t"
        elif len(nodes) >= 5:
            node = nodes[4]
        else:
            raise NetlistError(f"{path}: a bare npn13G2 needs its thermal node")
        try:
            nx = float(params.get("nx", "1"))
        except ValueError as error:
            raise NetlistError(f"{path}: Nx is not a number") from error
        found.append((node, nx))
    return found


def walk(text, top_instance):
    """Every npn13G2 below the named top-level instance, as (path, nodes, parameters)."""
    subcircuits, top, globals_ = parse(text)
    found = []

    def visit(tokens, prefix, mapping):
        name = tokens[0]
        path = f"{prefix}.{name}" if prefix else name
        words = positional(tokens)
        params = dict(token.split("=", 1) for token in tokens[len(words):] if "=" in token)
        if name.startswith("q"):
            if len(words) < 5 or not DEVICE.match(words[-1]):
                return
            found.append((path, [resolve(node, prefix, mapping) for node in words[1:-1]], params))
            return
        if not name.startswith("x"):
            return
        cell = words[-1]
        nodes = words[1:-1]
        if DEVICE.match(cell):
            if len(nodes) < 3:
                raise NetlistError(f"{path}: an npn13G2 needs collector, base and emitter")
            found.append((path, [resolve(node, prefix, mapping) for node in nodes], params))
            return
        if cell not in subcircuits:
            return
        ports, body = subcircuits[cell]
        if len(ports) != len(nodes):
            raise NetlistError(f"{path}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
        inner = {port: resolve(node, prefix, mapping) for port, node in zip(ports, nodes)}
        for line in body:
            visit(line, path, inner)

    def resolve(node, prefix, mapping):
        if node in globals_:
            return node
        if node in mapping:
            return mapping[node]
        return f"{prefix}.{node}" if prefix else node

    matches = [tokens for tokens in top if tokens[0] == top_instance.lower()]
    if len(matches) != 1:
        raise NetlistError(f"top instance {top_instance} found {len(matches)} times")
    visit(matches[0], "", {})
    if not found:
        raise NetlistError(f"no npn13G2 below {top_instance}")
    return found
