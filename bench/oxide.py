import argparse
import array
import math
import os
import re
import sys

MOS = re.compile(r'sky130_fd_pr__(?:special_|esd_)?([np])fet', re.IGNORECASE)
PRIMITIVE = 'sky130_fd_pr__'
GROUND = ('0', 'gnd')
TERMINALS = ('drain', 'gate', 'source', 'body')
NUMBER = re.compile(r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?')
INFINITE = re.compile(r'[-+]?(?:nan|inf|infinity)', re.IGNORECASE)

# beyond this a binary value is taken for garbage, not a node voltage
PLAUSIBLE_V = 1e4


class Failure(Exception):
    pass


class Definition:
    def __init__(self, name, ports, where):
        self.name = name
        self.ports = ports
        self.where = where
        self.elements = []

    def signature(self):
        return (self.ports, [words for where, words in self.elements])


class Device:
    def __init__(self, name, polarity, nodes, instance, model):
        self.name = name
        self.polarity = polarity
        self.nodes = dict(zip(TERMINALS, nodes))
        self.instance = instance
        self.model = model


# a value of a deck with its scale, such as 20f or 1.2meg
SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6, 'g': 1e9}
SCALED = re.compile(r'^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$', re.IGNORECASE)


def number(text, where):
    match = SCALED.match(text.strip())
    if not match:
        raise Failure(f'{where}: "{text}" is not a number')
    value = float(match.group(1)) * SCALE.get((match.group(2) or '').lower(), 1.0)
    if not math.isfinite(value):
        raise Failure(f'{where}: "{text}" is not a finite number')
    return value


def values(words, where):
    result = {}
    for word in words:
        key, equal, value = word.partition('=')
        if equal:
            result[key.lower()] = number(value, where)
    return result


# text of a file whose absence or error fails the run

def read(path, what):
    try:
        with open(path, errors='replace') as handle:
            return handle.read()
    except OSError as error:
        raise Failure(f'{what} {path}: {error.strerror or error}')


# netlist text

def read_text(path, origin):
    try:
        with open(path, encoding='utf-8', errors='replace') as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise Failure(f'{origin}: included file {path} does not exist')
    except OSError as error:
        raise Failure(f'{origin}: cannot read {path}: {error.strerror}')


# a deck's lines with continuations joined, blank lines and comments left out
def logical(text):
    lines = []
    for line in text.split('\n'):
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif line.strip() and not line.lstrip().startswith('*'):
            lines.append(line.strip())
    return lines


def logical_lines(path, lines, first):
    joined = []
    for number, line in enumerate(lines[first:], first + 1):
        text = line.strip()
        if not text or text.startswith('*'):
            continue
        if text.startswith('+'):
            if not joined:
                raise Failure(f'{path}:{number}: continuation with no line before it')
            where, before = joined[-1]
            joined[-1] = (where, before + ' ' + text[1:])
            continue
        joined.append((f'{path}:{number}', text))
    return joined


def without_comment(text):
    return re.sub(r'\s[$;].*$', '', text)


def unquote(word):
    return word.strip('"\'')


# ngspice looks beside the including file, then in the run folder, then on
# its source path, which signoff sets to the project root where this runs
def resolve(name, parent, folder):
    name = os.path.expanduser(name)
    if os.path.isabs(name):
        return name
    bases = (os.path.dirname(parent), folder, os.getcwd())
    for base in bases:
        candidate = os.path.join(base, name)
        if os.path.isfile(candidate):
            return candidate
    return os.path.join(bases[0], name)


def expand(path, origin, folder, title=False, section=None, depth=0):
    if depth > 20:
        raise Failure(f'{origin}: includes nested more than 20 deep')
    lines = logical_lines(path, read_text(path, origin), 1 if title else 0)

    result = []
    inside = section is None
    skipping = None
    for where, text in lines:
        words = without_comment(text).split()
        command = words[0].lower()

        if skipping:
            if command == skipping:
                skipping = None
            continue
        if command == '.control':
            skipping = '.endc'
            continue

        if command == '.lib' and len(words) == 2:
            if section is not None and words[1].lower() == section:
                inside = True
            else:
                skipping = '.endl'
            continue
        if command == '.endl':
            if section is not None and inside:
                break
            continue
        if not inside:
            continue

        if command == '.end':
            break
        if command in ('.include', '.inc'):
            if len(words) < 2:
                raise Failure(f'{where}: .include names no file')
            child = resolve(unquote(words[1]), path, folder)
            result += expand(child, where, folder, depth=depth + 1)
        elif command == '.lib':
            if len(words) < 3:
                raise Failure(f'{where}: cannot read "{text}"')
            child = resolve(unquote(words[1]), path, folder)
            result += expand(child, where, folder, section=words[2].lower(), depth=depth + 1)
        else:
            result.append((where, text))

    if section is not None and not inside:
        raise Failure(f'{origin}: no section {section} in {path}')
    return result


def tokens(text):
    text = re.sub(r'\s*=\s*', '=', without_comment(text))
    return re.findall(r'(?:\{[^}]*\}|\'[^\']*\'|"[^"]*"|[^\s{\'"])+', text)


def parse(lines):
    top = []
    definitions = {}
    nets = set()
    stack = []
    for where, text in lines:
        words = tokens(text)
        command = words[0].lower()
        if command == '.subckt':
            if len(words) < 2:
                raise Failure(f'{where}: .subckt has no name')
            ports = []
            for word in words[2:]:
                if '=' in word or word.lower() == 'params:':
                    break
                ports.append(word.lower())
            stack.append(Definition(words[1].lower(), tuple(ports), where))
        elif command == '.ends':
            if not stack:
                raise Failure(f'{where}: .ends with no .subckt open')
            definition = stack.pop()
            definitions.setdefault(definition.name, []).append(definition)
        elif command == '.global':
            nets.update(word.lower() for word in words[1:])
        elif command.startswith('.'):
            continue
        elif command[0].isalpha():
            (stack[-1].elements if stack else top).append((where, words))
        else:
            raise Failure(f'{where}: cannot read "{text}"')
    if stack:
        raise Failure(f'{stack[-1].where}: .subckt {stack[-1].name} has no .ends')
    return top, definitions, nets


# hierarchy

def instance_call(where, words):
    words = words[1:]
    for index, word in enumerate(words):
        if '=' in word or word.lower() == 'params:':
            words = words[:index]
            break
    if len(words) < 2:
        raise Failure(f'{where}: cannot read the nodes and subcircuit of "{" ".join(words)}"')
    return words[:-1], words[-1]


def lookup(definitions, name, where):
    found = definitions.get(name)
    if not found:
        raise Failure(f'{where}: subcircuit {name} is not defined')
    if any(definition.signature() != found[0].signature() for definition in found[1:]):
        places = ', '.join(definition.where for definition in found)
        raise Failure(f'{where}: subcircuit {name} is defined differently at {places}')
    return found[0]


def flatten(elements, definitions, nets, prefix, ports, instance, devices, depth=0):
    if depth > 50:
        raise Failure(f'subcircuits nest more than 50 deep under {prefix.rstrip(".")}')

    def net(node):
        node = node.lower()
        if node in GROUND:
            return '0'
        if node in ports:
            return ports[node]
        if node in nets:
            return node
        return prefix + node

    for where, words in elements:
        name = words[0].lower()
        kind = name[0]
        if kind == 'x':
            nodes, model = instance_call(where, words)
        elif kind == 'm':
            if len(words) < 6:
                raise Failure(f'{where}: a MOS line needs four nodes and a model')
            nodes, model = words[1:5], words[5]
        else:
            continue

        nodes = [net(node) for node in nodes]
        match = MOS.match(model)
        if match:
            if len(nodes) < 4:
                raise Failure(f'{where}: {name} has {len(nodes)} nodes, '
                              'not drain, gate, source and body')
            polarity = match.group(1).lower() + 'fet'
            devices.append(Device(prefix + name, polarity, nodes[:4], instance or name, model.lower()))
            continue
        if kind == 'm' or model.lower().startswith(PRIMITIVE):
            continue

        definition = lookup(definitions, model.lower(), where)
        if len(nodes) != len(definition.ports):
            raise Failure(f'{where}: {name} has {len(nodes)} nodes, subcircuit {definition.name} '
                          f'has {len(definition.ports)} ports')
        inner = dict(zip(definition.ports, nodes))
        flatten(definition.elements, definitions, nets, prefix + name + '.', inner,
                instance or name, devices, depth + 1)


def read_deck(folder):
    deck = os.path.join(folder, 'run.sp')
    if not os.path.isfile(deck):
        raise Failure(f'no deck {deck}')
    return deck, parse(expand(deck, 'run folder', folder, title=True))


def devices_of(folder, instances):
    deck, circuit = read_deck(folder)
    return devices_in(deck, circuit, instances)


def devices_in(deck, circuit, instances):
    top, definitions, nets = circuit
    if instances:
        names = {words[0].lower() for where, words in top}
        wanted = [name.lower() for name in instances]
        for name in wanted:
            if name not in names:
                raise Failure(f'no top-level instance {name} in {deck}')
        top = [element for element in top if element[1][0].lower() in wanted]

    devices = []
    flatten(top, definitions, nets, '', {}, None, devices)
    if instances:
        holding = {device.instance for device in devices}
        for name in wanted:
            if name not in holding:
                raise Failure(f'instance {name} holds no MOS device')
    if not devices:
        raise Failure(f'no MOS device (sky130_fd_pr__nfet*, pfet*) in {deck}')
    return devices


# raw file

def header_line(data, position, path, plot):
    end = data.find(b'\n', position)
    if end < 0:
        raise Failure(f'{path}: plot {plot} stops inside its header; the file is truncated')
    try:
        line = data[position:end].decode('ascii').rstrip('\r')
    except UnicodeDecodeError:
        raise Failure(f'{path}: plot {plot} has a garbled header')
    return line, end + 1


def read_plot(data, position, path, plot):
    header = {}
    variables = []
    first = True
    while True:
        line, position = header_line(data, position, path, plot)
        key, colon, value = line.partition(':')
        key = key.strip().lower()
        if first and key != 'title':
            raise Failure(f'{path}: plot {plot} does not start with "Title:"; '
                          'not an ngspice raw file')
        first = False
        if not colon:
            if line.strip():
                raise Failure(f'{path}: plot {plot} has a garbled header line "{line[:40]}"')
            continue
        if key in ('binary', 'values'):
            break
        if key != 'variables':
            header[key] = value.strip()
            continue

        try:
            count = int(header['no. variables'])
            points = int(header['no. points'])
        except (KeyError, ValueError):
            raise Failure(f'{path}: plot {plot} has no readable counts of variables and points')
        for index in range(count):
            line, position = header_line(data, position, path, plot)
            words = line.split()
            if len(words) < 3 or words[0] != str(index):
                raise Failure(f'{path}: plot {plot} has a garbled variable line "{line[:40]}"')
            variables.append((words[1].lower(), words[2].lower()))

    if not variables:
        raise Failure(f'{path}: plot {plot} lists no variables')
    if 'complex' in header.get('flags', '').lower():
        raise Failure(f'{path}: plot {plot} holds complex values, not a transient')
    plotname = header.get('plotname', '')
    if not plotname.lower().startswith('transient') or variables[0][1] != 'time':
        raise Failure(f'{path}: plot {plot} is "{plotname}", not a transient')
    if points < 1:
        raise Failure(f'{path}: plot {plot} holds no time points')

    width = len(variables)
    if key == 'binary':
        size = 8 * width * points
        if len(data) - position < size:
            raise Failure(f'{path}: plot {plot} holds {len(data) - position} bytes of data, '
                          f'{size} expected; the file is truncated')
        values = array.array('d')
        values.frombytes(data[position:position + size])
        if sys.byteorder != 'little':
            values.byteswap()
        position += size
    else:
        values, position = ascii_values(data, position, path, plot, variables, points)

    for index, value in enumerate(values):
        if not math.isfinite(value):
            name = variables[index % width][0]
            raise Failure(f'{path}: plot {plot}, point {index // width}, {name} is {value}, '
                          'not a finite number')
    return (variables, points, values), position


def ascii_values(data, position, path, plot, variables, points):
    following = re.compile(rb'^Title:', re.MULTILINE).search(data, position)
    end = following.start() if following else len(data)
    words = data[position:end].split()
    width = len(variables)
    if len(words) < points * (width + 1):
        raise Failure(f'{path}: plot {plot} ends after {len(words) // (width + 1)} of {points} '
                      'points; the file is truncated')
    if len(words) > points * (width + 1):
        raise Failure(f'{path}: plot {plot} holds more values than {points} points of {width}')

    values = array.array('d')
    for point in range(points):
        row = words[point * (width + 1):(point + 1) * (width + 1)]
        if row[0] != str(point).encode():
            raise Failure(f'{path}: plot {plot} has "{row[0].decode("ascii", "replace")}" '
                          f'where point {point} starts')
        for (name, _), word in zip(variables, row[1:]):
            text = word.decode('ascii', 'replace')
            if not NUMBER.fullmatch(text):
                reason = 'not a finite number'
                if not INFINITE.fullmatch(text):
                    reason = 'not a number; the file is garbled'
                raise Failure(f'{path}: plot {plot}, point {point}, {name} is "{text}", {reason}')
            values.append(float(text))
    return values, end


def read_raw(path):
    try:
        with open(path, 'rb') as handle:
            data = handle.read()
    except FileNotFoundError:
        raise Failure(f'no raw file {path}; the deck must write it with '
                      f'"write {os.path.basename(path)}"')
    except OSError as error:
        raise Failure(f'cannot read {path}: {error.strerror}')
    if not data.strip():
        raise Failure(f'raw file {path} is empty')

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
        if position >= len(data):
            break
        plot, position = read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


# stress

def node_name(name, kind):
    if kind == 'voltage':
        match = re.fullmatch(r'v\((.*)\)', name)
        if match:
            return match.group(1)
        return name
    return None


def waveforms(plot, devices, path, number):
    variables, points, values = plot
    width = len(variables)
    columns = {}
    for index, (name, kind) in enumerate(variables):
        node = node_name(name, kind)
        if node is not None:
            columns.setdefault(node, index)

    time = values[0::width]
    for k in range(1, points):
        if time[k] < time[k - 1]:
            raise Failure(f'{path}: plot {number}, time goes back at point {k}; '
                          'the file is garbled')

    found = {'0': [0.0] * points}
    for device in devices:
        for terminal, node in device.nodes.items():
            if node in found:
                continue
            if node not in columns:
                raise Failure(f'{path}: no waveform of node {node}, the {terminal} of '
                              f'{device.name}; the deck must save it')
            column = values[columns[node]::width]
            for k, value in enumerate(column):
                if abs(value) > PLAUSIBLE_V:
                    raise Failure(f'{path}: plot {number}, point {k}, node {node} is {value} V, '
                                  'not a plausible voltage; the file is garbled')
            found[node] = column
    return time, found


def largest(first, second, absolute):
    differences = [a - b for a, b in zip(first, second)]
    if absolute:
        differences = [abs(value) for value in differences]
    index = max(range(len(differences)), key=differences.__getitem__)
    return differences[index], index


def stresses(devices, plots, path):
    oxide = None
    junction = None
    instances = {}
    for number, plot in enumerate(plots, 1):
        time, voltage = waveforms(plot, devices, path, number)
        cache = {}

        def worst(a, b, absolute):
            key = (a, b, absolute)
            if absolute and a > b:
                key = (b, a, absolute)
            if key not in cache:
                cache[key] = largest(voltage[a], voltage[b], absolute)
            return cache[key]

        for device in devices:
            nodes = device.nodes
            for terminal in ('drain', 'source', 'body'):
                value, index = worst(nodes['gate'], nodes[terminal], True)
                found = (value, device, 'gate-' + terminal, time[index], number)
                if oxide is None or value > oxide[0]:
                    oxide = found
                best = instances.get(device.instance)
                if best is None or value > best[0]:
                    instances[device.instance] = found

            for terminal in ('drain', 'source'):
                if device.polarity == 'pfet':
                    value, index = worst(nodes[terminal], nodes['body'], False)
                else:
                    value, index = worst(nodes['body'], nodes[terminal], False)
                if junction is None or value > junction[0]:
                    junction = (value, device, terminal + '-body', time[index], number)
    return oxide, junction, instances


# output

def figure(value):
    if value == 0:
        return '0.000000'
    digits = min(15, max(6, 3 - math.floor(math.log10(abs(value)))))
    return f'{value:.{digits}f}'


def place(found, plots):
    value, device, pair, time, number = found
    text = f'{device.name} ({device.polarity}) {pair} at {time * 1e9:.3f} ns'
    if plots > 1:
        text += f' of plot {number}'
    return text


def main():
    parser = argparse.ArgumentParser(
        prog='oxide.py',
        description='largest voltage across a gate oxide in a transient written to oxide.raw')
    parser.add_argument('--dir', help='run folder; $SIGNOFF_DIR by default')
    parser.add_argument('--instance', nargs='+', action='extend', default=[],
                        help='only the devices under these top-level instances')
    options = parser.parse_args()

    folder = options.dir or os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise Failure('no run folder: give --dir or set SIGNOFF_DIR')
    if not os.path.isdir(folder):
        raise Failure(f'no run folder {folder}')

    devices = devices_of(folder, options.instance)
    raw = os.path.join(folder, 'oxide.raw')
    plots = read_raw(raw)
    oxide, junction, instances = stresses(devices, plots, raw)

    lines = [f'oxide_max_v = {figure(oxide[0])}',
             f'largest oxide voltage: {place(oxide, len(plots))}']
    for name in sorted(instances):
        found = instances[name]
        lines.append(f'instance {name}: {figure(found[0])} V, {place(found, len(plots))}')
    lines.append(f'junction_forward_max_v = {figure(junction[0])}')
    lines.append(f'largest junction forward bias: {place(junction, len(plots))}')
    print('\n'.join(lines))


if __name__ == '__main__':
    try:
        main()
    except Failure as failure:
        print(f'oxide.py: {failure}', file=sys.stderr)
        sys.exit(1)
