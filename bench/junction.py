import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oxide import Failure, devices_in, figure, lookup, read_deck, read_raw  # noqa: E402

RAW = 'junction.raw'
SAVES = 'junction.ctl'
VARIABLE = 'junctions'

# the diode currents of BSIM4, positive when the junction conducts forward
CURRENTS = {0: 'ibd', 2: 'ibs'}

# beyond this a value is taken for garbage, not a junction current
PLAUSIBLE_A = 1.0


class Junction:
    def __init__(self, device, terminal, net, vector):
        self.device = device
        self.terminal = terminal
        self.net = net
        self.vector = vector


# netlist

def watched(node, nets):
    for net in nets:
        if node == net or node.startswith(net + '__'):
            return net
    return None


def vector_name(device, terminal, definitions):
    definition = lookup(definitions, device.model, f'{device.name} ({device.model})')
    inner = [words for where, words in definition.elements if words[0][0].lower() == 'm']
    if len(inner) != 1:
        raise Failure(f'{definition.where}: subcircuit {device.model} holds {len(inner)} '
                      'MOS elements, so the junctions of its instances cannot be named')

    words = inner[0]
    if len(words) < 6:
        raise Failure(f'{definition.where}: the MOS element of subcircuit {device.model} '
                      'needs four nodes and a model')
    port = definition.ports[0 if terminal == 'drain' else 2]
    nodes = [node.lower() for node in words[1:5]]
    positions = [index for index in CURRENTS if nodes[index] == port]
    if len(positions) != 1:
        raise Failure(f'{definition.where}: the {terminal} of subcircuit {device.model} '
                      'is not the drain or source of its MOS element')
    return f'@m.{device.name}.{words[0].lower()}[{CURRENTS[positions[0]]}]'


# the far side of every device on the nets, inside the instance, with its
# pieces; a channel that conducts carries the current of the nets there
def neighbours(devices, nets, prefix):
    found = []
    for device in devices:
        for near, far in (('drain', 'source'), ('source', 'drain')):
            if not watched(device.nodes[near], nets):
                continue
            net = device.nodes[far].split('__')[0]
            if net.startswith(prefix) and not watched(net, nets + found):
                found.append(net)
    return found


def junctions_of(folder, instance, names, beyond):
    if beyond and not instance:
        raise Failure('--neighbours needs --instance, which keeps the rails out')
    deck, circuit = read_deck(folder)
    devices = devices_in(deck, circuit, [instance] if instance else [])
    prefix = instance.lower() + '.' if instance else ''
    asked = [prefix + name.lower() for name in names]
    nets = asked + (neighbours(devices, asked, prefix) if beyond else [])

    junctions = []
    for device in devices:
        for terminal in ('drain', 'source'):
            net = watched(device.nodes[terminal], nets)
            if net:
                vector = vector_name(device, terminal, circuit[1])
                junctions.append(Junction(device, terminal, net, vector))

    for net in asked:
        if not any(junction.net == net for junction in junctions):
            raise Failure(f'no source or drain on net {net} or its pieces {net}__* in {deck}')
    return junctions


# saves for ngspice

def write_saves(path, junctions):
    vectors = ' '.join(junction.vector for junction in junctions)
    text = f'*ng_script\n.control\nset {VARIABLE} = ( {vectors} )\n.endc\n'
    with open(path + '.tmp', 'w') as handle:
        handle.write(text)
    os.replace(path + '.tmp', path)


# currents

def columns_of(plot, path, number):
    variables, points, values = plot
    width = len(variables)
    time = values[0::width]
    for k in range(1, points):
        if time[k] < time[k - 1]:
            raise Failure(f'{path}: plot {number}, time goes back at point {k}; '
                          'the file is garbled')
    # ngspice writes a saved device current as i(@m...[ibd])
    names = {}
    for index, (name, kind) in enumerate(variables):
        match = re.fullmatch(r'i\((@.*)\)', name)
        names.setdefault(match.group(1) if match else name, index)
    return time, names


# each net's junction currents are summed at each point, as they all leave
# the same node; the figure is the largest sum
def currents(junctions, plots, path):
    worst = None
    nets = {}
    for number, plot in enumerate(plots, 1):
        variables, points, values = plot
        width = len(variables)
        time, names = columns_of(plot, path, number)

        columns = {}
        for junction in junctions:
            if junction.vector not in names:
                raise Failure(f'{path}: no vector {junction.vector}, the {junction.terminal} '
                              f'of {junction.device.name} on {junction.net}; the deck must save it')
            column = values[names[junction.vector]::width]
            for k, value in enumerate(column):
                if abs(value) > PLAUSIBLE_A:
                    raise Failure(f'{path}: plot {number}, point {k}, {junction.vector} is '
                                  f'{value} A, not a plausible junction current; the file is garbled')
            columns.setdefault(junction.net, []).append((junction, column))

        for net, members in columns.items():
            totals = [sum(column[k] for junction, column in members) for k in range(points)]
            index = max(range(points), key=totals.__getitem__)
            largest = max(members, key=lambda member: member[1][index])
            found = (totals[index], net, time[index], number, largest[0], largest[1][index])
            if worst is None or found[0] > worst[0]:
                worst = found
            best = nets.get(net)
            if best is None or found[0] > best[0]:
                nets[net] = found
    return worst, nets


# output

def place(found, plots):
    total, net, time, number, junction, current = found
    device = junction.device
    text = f'at {time * 1e9:.3f} ns'
    if plots > 1:
        text += f' of plot {number}'
    return (text + f', {figure(current * 1e9)} nA of it through {device.name} '
            f'({device.polarity}) {junction.terminal}')


def main():
    parser = argparse.ArgumentParser(
        prog='junction.py',
        description='largest forward current of the source and drain junctions of some nets, '
                    f'from the diode currents written to {RAW}')
    parser.add_argument('--dir', help='run folder; $SIGNOFF_DIR by default')
    parser.add_argument('--instance', help='top-level instance that holds the nets')
    parser.add_argument('--net', nargs='+', action='extend', default=[], required=True,
                        help='nets whose junctions are watched, with their pieces NET__*')
    parser.add_argument('--neighbours', action='store_true',
                        help='also the nets one channel away from them, inside the instance')
    parser.add_argument('--saves', action='store_true',
                        help=f'write {SAVES}, which sets ${VARIABLE} to the vectors to save')
    options = parser.parse_args()

    folder = options.dir or os.environ.get('SIGNOFF_DIR')
    if not folder:
        raise Failure('no run folder: give --dir or set SIGNOFF_DIR')
    if not os.path.isdir(folder):
        raise Failure(f'no run folder {folder}')

    # a list left from an earlier run must not stand in for this netlist's
    if options.saves:
        saves = os.path.join(folder, SAVES)
        if os.path.exists(saves):
            os.remove(saves)
        junctions = junctions_of(folder, options.instance, options.net, options.neighbours)
        write_saves(saves, junctions)
        print(f'{len(junctions)} junctions in {SAVES}')
        return

    junctions = junctions_of(folder, options.instance, options.net, options.neighbours)

    raw = os.path.join(folder, RAW)
    plots = read_raw(raw)
    worst, nets = currents(junctions, plots, raw)

    lines = [f'junction_max_na = {figure(worst[0] * 1e9)}',
             f'largest forward current from a net into the bodies: {worst[1]} '
             f'{place(worst, len(plots))}']
    for net in sorted(nets):
        found = nets[net]
        lines.append(f'net {net}: {figure(found[0] * 1e9)} nA {place(found, len(plots))}')
    print('\n'.join(lines))


if __name__ == '__main__':
    try:
        main()
    except Failure as failure:
        print(f'junction.py: {failure}', file=sys.stderr)
        sys.exit(1)
