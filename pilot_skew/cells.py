"""Cell netlists and logic"""

import itertools
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from pilot_skew.kits import get_kit

RAIL_LEVELS = {"primary_power": 1, "nwell": 1, "primary_ground": 0, "pwell": 0}

# Refuse wide cells because the cover search below is exhaustive.
MAX_INPUTS = 6


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    polarity: str
    params: dict = field(default_factory=dict, hash=False)
    line: str = ""


@dataclass(frozen=True)
class Arc:
    input: str
    output: str
    side: tuple
    sense: str
    when: str
    sdf_cond: str


@dataclass
class Cell:
    name: str
    kit: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    supplies: dict
    devices: tuple
    functions: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    arcs: tuple = ()

    def vectors(self):
        return list(itertools.product((0, 1), repeat=len(self.inputs)))

    def index(self, vector):
        missing = [pin for pin in self.inputs if pin not in vector]
        if missing:
            raise CellError(f"{self.name}: vector has no level for {', '.join(missing)}")
        position = 0
        for pin in self.inputs:
            level = vector[pin]
            if level not in (0, 1):
                raise CellError(f"{self.name}: level {level!r} on {pin} is not 0 or 1")
            position = position * 2 + int(level)
        return position

    def output_of(self, vector, output=None):
        if output is None:
            if len(self.outputs) != 1:
                raise CellError(f"{self.name} has outputs {', '.join(self.outputs)}, name one")
            output = self.outputs[0]
        if output not in self.tables:
            raise CellError(f"{self.name} has no output {output}")
        return self.tables[output][self.index(vector)]

    def states(self):
        return [(dict(zip(self.inputs, bits)), liberty_condition(zip(self.inputs, bits)))
                for bits in self.vectors()]

    def arcs_of(self, input=None, output=None):
        return [arc for arc in self.arcs
                if (input is None or arc.input == input) and (output is None or arc.output == output)]


# Conditions

def liberty_condition(pairs):
    return "&".join(pin if level else "!" + pin for pin, level in pairs)


def sdf_condition(pairs):
    return " && ".join(f"{pin}==1'b{level}" for pin, level in pairs)


def vector_text(pairs):
    return " ".join(f"{pin}={level}" for pin, level in pairs)


# Netlist reading

def _logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue

        # strip inline comments
        line = re.sub(r"\s+[$;].*$", "", line)

        if line.startswith("+"):
            if not lines:
                raise CellError(f"{source}:{number}: continuation line with nothing before it")
            first, previous = lines[-1]
            lines[-1] = (first, previous + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _find_subckt(lines, name, source):
    found = None
    opened = None
    body = []
    count = 0
    for number, line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise CellError(f"{source}:{number}: .subckt has no name")
            if opened:
                raise CellError(f"{source}:{opened[0]}: subckt {opened[1]} has no .ends "
                                f"before the next .subckt on line {number}")
            opened = (number, tokens[1], tokens[2:])
            body = []
            count += 1
        elif keyword == ".ends":
            if not opened:
                raise CellError(f"{source}:{number}: .ends outside any subckt")
            if len(tokens) > 1 and tokens[1] != opened[1]:
                raise CellError(f"{source}:{number}: .ends {tokens[1]} closes subckt {opened[1]}")
            if opened[1] == name:
                if found:
                    raise CellError(f"{source}:{opened[0]}: subckt {name} is defined twice")
                found = (opened, body)
            opened = None
        elif keyword == ".end":
            break
        elif opened:
            body.append((number, line))

    if opened:
        raise CellError(f"{source}:{opened[0]}: subckt {opened[1]} has no .ends")
    if count == 0:
        raise CellError(f"{source}: no .subckt found, the netlist is empty or not SPICE")
    if not found:
        raise CellError(f"cell {name} is not in {source}")
    return found


def _ports(header, name, where):
    ports = []
    for token in header:
        if token.lower() == "params:":
            break
        if "=" in token:
            continue
        ports.append(token)
    if not ports:
        raise CellError(f"{where}: subckt {name} has no ports")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise CellError(f"{where}: subckt {name} repeats port {', '.join(repeated)}")
    return tuple(ports)


def polarity(model):
    lowered = model.lower()
    is_n = "nfet" in lowered or "nmos" in lowered
    is_p = "pfet" in lowered or "pmos" in lowered
    if is_n == is_p:
        raise CellError(f"model {model} is neither clearly n-type nor p-type")
    return "n" if is_n else "p"


def _device(line, where):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    name = tokens[0]
    if name.startswith("."):
        raise CellError(f"{where}: card {name} inside a cell is not supported: {line}")
    if name[0].upper() not in "XM":
        raise CellError(f"{where}: element {name} is not a transistor: {line}")

    # split nodes and model from parameters
    fields = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if not key or not value:
                raise CellError(f"{where}: device {name} has a broken parameter '{token}'")
            params[key] = value
        elif params:
            raise CellError(f"{where}: device {name} has '{token}' after its parameters")
        else:
            fields.append(token)
    if len(fields) != 5:
        raise CellError(f"{where}: device {name} needs drain, gate, source, bulk and model, "
                        f"found {len(fields)} fields: {line}")

    drain, gate, source, bulk, model = fields
    try:
        kind = polarity(model)
    except CellError as error:
        raise CellError(f"{where}: device {name}: {error}") from None
    return Device(name, drain, gate, source, bulk, model, kind, params, line)


def parse_cell(text, name, source="netlist"):
    lines = _logical_lines(text, source)
    (start, _, header), body = _find_subckt(lines, name, source)
    ports = _ports(header, name, f"{source}:{start}")

    devices = []
    names = set()
    for number, line in body:
        device = _device(line, f"{source}:{number}")
        if device.name in names:
            raise CellError(f"{source}:{number}: device {device.name} appears twice in {name}")
        names.add(device.name)
        devices.append(device)
    if not devices:
        raise CellError(f"{source}:{start}: subckt {name} contains no devices")
    return ports, tuple(devices)


# Pin classes

def _classify(name, ports, devices, kit_supplies):
    supplies = {pin: kit_supplies[pin] for pin in ports if pin in kit_supplies}
    for pin, kind in supplies.items():
        if kind not in RAIL_LEVELS:
            raise CellError(f"{name}: supply {pin} has pg_type {kind}, which has no fixed level")
    levels = {RAIL_LEVELS[kind] for kind in supplies.values()}
    if levels != {0, 1}:
        raise CellError(f"{name}: ports {' '.join(ports)} do not include both a power and a ground supply")

    gates = {device.gate for device in devices}
    channels = {device.drain for device in devices} | {device.source for device in devices}
    inputs = tuple(pin for pin in ports if pin not in supplies and pin in gates)
    outputs = []
    for pin in ports:
        if pin in supplies or pin in inputs:
            continue
        if pin not in channels:
            raise CellError(f"{name}: port {pin} neither drives a gate nor is driven by a device")
        outputs.append(pin)

    if not outputs:
        raise CellError(f"{name}: no output port")
    if len(inputs) > MAX_INPUTS:
        raise CellError(f"{name}: {len(inputs)} inputs, at most {MAX_INPUTS} are handled")
    return inputs, tuple(outputs), supplies


# Switch-level evaluation

def settle(name, devices, rails, vector, outputs=()):
    fixed = dict(rails)
    fixed.update(vector)
    where = vector_text(vector.items()) or "the only input state"
    settled = {}
    while True:
        known = {**fixed, **settled}

        # collect conducting channels
        graph = defaultdict(list)
        for device in devices:
            gate = known.get(device.gate)
            if gate is None:
                continue
            if gate == (1 if device.polarity == "n" else 0):
                graph[device.drain].append(device.source)
                graph[device.source].append(device.drain)

        # flood from every driven node
        reached = {0: set(), 1: set()}
        shorts = []
        for start, level in fixed.items():
            stack = list(graph.get(start, ()))
            seen = reached[level]
            while stack:
                node = stack.pop()
                if node in fixed:
                    if fixed[node] != level:
                        shorts.append((start, node))
                    continue
                if node in seen:
                    continue
                seen.add(node)
                stack.extend(graph.get(node, ()))

        fights = reached[0] & reached[1]
        if fights:
            node = sorted(fights, key=lambda item: (item not in outputs, item))[0]
            label = "output" if node in outputs else "node"
            raise CellError(f"{name}: {label} {node} sees contention for {where}")
        if shorts:
            start, node = sorted(shorts)[0]
            raise CellError(f"{name}: {start} is shorted to {node} for {where}")

        update = {node: level for level in (0, 1) for node in reached[level]}
        if update == settled:
            break
        settled = update

    known = {**fixed, **settled}
    for output in outputs:
        if output not in known:
            raise CellError(f"{name}: output {output} floats for {where}")
    for device in devices:
        if device.gate not in known:
            raise CellError(f"{name}: gate node {device.gate} of {device.name} "
                            f"is undetermined for {where}")
    return known


def truth_tables(name, inputs, outputs, supplies, devices):
    rails = {pin: RAIL_LEVELS[kind] for pin, kind in supplies.items()}
    tables = {output: [] for output in outputs}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        levels = settle(name, devices, rails, dict(zip(inputs, bits)), outputs)
        for output in outputs:
            tables[output].append(levels[output])
    return {output: tuple(table) for output, table in tables.items()}


# Minimisation

def _primes(minterms):
    current = {(term, 0) for term in minterms}
    primes = set()
    while current:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(current), 2):
            if first[1] != second[1]:
                continue
            difference = first[0] ^ second[0]
            if difference & (difference - 1) == 0:
                merged.add((first[0] & ~difference, first[1] | difference))
                used.update((first, second))
        primes |= current - used
        current = merged
    return primes


def _covered(implicant, minterms):
    bits, mask = implicant
    return frozenset(term for term in minterms if term & ~mask == bits)


def _literals(implicant, width):
    return width - bin(implicant[1]).count("1")


def _order(implicant, width):
    bits, mask = implicant
    key = []
    for position in range(width):
        bit = 1 << (width - 1 - position)
        key.append(2 if mask & bit else (0 if bits & bit else 1))
    return tuple(key)


def minimal_cover(minterms, width):
    minterms = set(minterms)
    if not minterms:
        return []
    primes = sorted(_primes(minterms), key=lambda item: _order(item, width))
    covers = {prime: _covered(prime, minterms) for prime in primes}

    # take essential primes first
    chosen = []
    for term in sorted(minterms):
        holders = [prime for prime in primes if term in covers[prime]]
        if len(holders) == 1 and holders[0] not in chosen:
            chosen.append(holders[0])
    left = minterms.difference(*[covers[prime] for prime in chosen])
    spare = [prime for prime in primes if prime not in chosen and covers[prime] & left]

    # search the rest by size
    best = None
    if left:
        for size in range(1, len(spare) + 1):
            for group in itertools.combinations(spare, size):
                if left <= set().union(*[covers[prime] for prime in group]):
                    cost = sum(_literals(prime, width) for prime in group)
                    if best is None or cost < best[0]:
                        best = (cost, group)
            if best:
                break
        if best is None:
            raise CellError("prime implicants do not cover the function")
        chosen.extend(best[1])
    return sorted(chosen, key=lambda item: _order(item, width))


def _term_literals(implicant, inputs):
    bits, mask = implicant
    width = len(inputs)
    literals = []
    for position, pin in enumerate(inputs):
        bit = 1 << (width - 1 - position)
        if not mask & bit:
            literals.append(pin if bits & bit else "!" + pin)
    return literals


def _sum_text(cover, inputs):
    terms = [_term_literals(implicant, inputs) for implicant in cover]
    if len(terms) == 1:
        return "&".join(terms[0])
    return "|".join("(" + "&".join(term) + ")" if len(term) > 1 else term[0] for term in terms)


def _weight(cover, inputs):
    literals = [literal for implicant in cover for literal in _term_literals(implicant, inputs)]
    return len(literals) + sum(literal.startswith("!") for literal in literals)


def liberty_function(inputs, table):
    width = len(inputs)
    if len(table) != 1 << width:
        raise CellError(f"truth table of {len(table)} rows does not match {width} inputs")
    ones = [index for index, level in enumerate(table) if level]
    zeros = [index for index, level in enumerate(table) if not level]
    if not zeros:
        return "1"
    if not ones:
        return "0"

    # Weigh literals and inversions together and keep the true form on a tie, so that
    # nand3 is written !(A&B&C) while xor2 keeps its plain sum of products.
    direct = minimal_cover(ones, width)
    inverse = minimal_cover(zeros, width)
    if _weight(inverse, inputs) + 1 < _weight(direct, inputs):
        return "!(" + _sum_text(inverse, inputs) + ")"
    return _sum_text(direct, inputs)


# Expression evaluation

def evaluate(expression, levels):
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!&|*+()']|\S", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        if token is None:
            raise CellError(f"expression '{expression}' ends early")
        position += 1
        return token

    def factor():
        token = take()
        if token == "!":
            value = 1 - factor()
        elif token == "(":
            value = either()
            if take() != ")":
                raise CellError(f"expression '{expression}' has an unclosed parenthesis")
        elif token in ("0", "1"):
            value = int(token)
        elif re.match(r"[A-Za-z_]", token):
            if token not in levels:
                raise CellError(f"expression '{expression}' uses {token}, which has no level")
            value = int(levels[token])
        else:
            raise CellError(f"expression '{expression}' has an unexpected '{token}'")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def both():
        value = factor()
        while peek() in ("&", "*"):
            take()
            value &= factor()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if peek() is not None:
        raise CellError(f"expression '{expression}' has trailing '{peek()}'")
    return result


# Arcs

def sensitised_arcs(inputs, outputs, tables):
    arcs = []
    for output in outputs:
        table = tables[output]
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, bits))
                levels = []
                for level in (0, 1):
                    vector = dict(side)
                    vector[pin] = level
                    index = 0
                    for name in inputs:
                        index = index * 2 + vector[name]
                    levels.append(table[index])
                if levels[0] == levels[1]:
                    continue
                sense = "positive_unate" if levels[1] == 1 else "negative_unate"
                arcs.append(Arc(pin, output, side, sense,
                                liberty_condition(side), sdf_condition(side)))
    return tuple(arcs)


# Cell assembly

def read_cell(kit, name, netlist=None):
    if isinstance(kit, str):
        kit = get_kit(kit)
    full = kit.cell_name(name)

    if netlist is None:
        path = kit.path(kit.netlist)
    else:
        path = Path(netlist)
        if not path.is_file():
            raise CellError(f"netlist {path} does not exist")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise CellError(f"{path} is not a text netlist: {error}") from None

    ports, devices = parse_cell(text, full, str(path))
    inputs, outputs, supplies = _classify(full, ports, devices, kit.supplies)
    tables = truth_tables(full, inputs, outputs, supplies, devices)
    functions = {output: liberty_function(inputs, tables[output]) for output in outputs}

    # check the written functions against the switch-level result
    for output in outputs:
        for index, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
            vector = dict(zip(inputs, bits))
            if evaluate(functions[output], vector) != tables[output][index]:
                raise CellError(f"{full}: function {functions[output]} of {output} "
                                f"is wrong for {vector_text(vector.items())}")

    return Cell(
        name=full,
        kit=kit.short,
        ports=ports,
        inputs=inputs,
        outputs=outputs,
        supplies=supplies,
        devices=devices,
        functions=functions,
        tables=tables,
        arcs=sensitised_arcs(inputs, outputs, tables),
    )
