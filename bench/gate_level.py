import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oxide import Failure, expand, lookup, number, parse, tokens, values  # noqa: E402

# the kit's nominal MIM, thin oxide and p+ junction in the n-well
MIM_AREA_F = 2e-15
MIM_GROWTH_UM = 0.15
OXIDE_F = 3.9 * 8.854e-12 / 4.23e-9 * 1e-12
OVERLAP_F = 2 * 2e-11 * 1e-6
JUNCTION_F = 0.7408e-15
SIDEWALL_F = 0.09889e-15

MIM = re.compile(r'sky130_fd_pr__cap_mim_m3_[12]$', re.IGNORECASE)
MOS = re.compile(r'sky130_fd_pr__[np]fet', re.IGNORECASE)
def figure(folder, name):
    path = os.path.join(folder, 'run.log')
    try:
        with open(path, errors='replace') as handle:
            text = handle.read()
    except OSError:
        raise Failure(f'no log {path}')
    found = re.findall(rf'^{name} = (\S+)\s*$', text, re.MULTILINE)
    if len(found) != 1:
        raise Failure(f'{path}: {len(found)} lines "{name} = ..." where one is expected')
    try:
        value = float(found[0])
    except ValueError:
        raise Failure(f'{path}: "{found[0]}" is not a number')
    if not math.isfinite(value):
        raise Failure(f'{path}: "{found[0]}" is not a finite number')
    return value


def parameter(lines, name):
    found = None
    for where, text in lines:
        words = tokens(text)
        if words[0].lower() != '.param':
            continue
        for word in words[1:]:
            key, equal, value = word.partition('=')
            if equal and key.lower() == name:
                found = number(value, where)
    if found is None:
        raise Failure(f'the deck sets no .param {name}')
    return found


def is_gate(node):
    node = node.lower()
    return node == 'g' or node.startswith('g__')


def is_drive(node):
    node = node.lower()
    return node == 'p' or node.startswith('p__')


def capacitances(definition):
    coupling = 0.0
    parts = {'gates': 0.0, 'junctions': 0.0, 'wiring': 0.0}
    seen = False
    for where, words in definition.elements:
        kind = words[0][0].lower()
        if kind == 'c':
            if len(words) < 4:
                raise Failure(f'{where}: a capacitor needs two nodes and a value')
            first, second = words[1], words[2]
            if is_gate(first) == is_gate(second):
                continue
            other = second if is_gate(first) else first
            value = number(words[3], where)
            if is_drive(other):
                coupling += value
            else:
                parts['wiring'] += value
            continue
        if kind != 'x':
            continue
        nodes = [word for word in words[1:] if '=' not in word]
        model, nodes = nodes[-1], nodes[:-1]
        sizes = values(words[1:], where)
        count = sizes.get('m', 1.0) * sizes.get('mult', 1.0)
        if MIM.match(model):
            if len(nodes) != 2:
                raise Failure(f'{where}: a MIM needs two nodes')
            if is_gate(nodes[0]) and is_gate(nodes[1]):
                raise Failure(f'{where}: a MIM with both plates on G')
            if not (is_gate(nodes[0]) or is_gate(nodes[1])):
                continue
            if 'w' not in sizes or 'l' not in sizes:
                raise Failure(f'{where}: a MIM with no w or l')
            coupling += count * MIM_AREA_F * (sizes['w'] + MIM_GROWTH_UM) * (sizes['l'] + MIM_GROWTH_UM)
            seen = True
        elif MOS.match(model):
            if len(nodes) != 4:
                raise Failure(f'{where}: a MOS needs drain, gate, source and body')
            if 'w' not in sizes or 'l' not in sizes:
                raise Failure(f'{where}: a MOS with no w or l')
            if is_gate(nodes[1]):
                parts['gates'] += count * (OXIDE_F * sizes['w'] * sizes['l'] + OVERLAP_F * sizes['w'])
            for node, area, perimeter in ((nodes[0], 'ad', 'pd'), (nodes[2], 'as', 'ps')):
                if is_gate(node):
                    parts['junctions'] += count * (JUNCTION_F * sizes.get(area, 0.0)
                                                   + SIDEWALL_F * sizes.get(perimeter, 0.0))
    if not seen:
        raise Failure(f'no MIM capacitor on G in subcircuit {definition.name}')
    if parts['gates'] == 0.0:
        raise Failure(f'no gate on G in subcircuit {definition.name}')
    return coupling, parts


def main():
    parser = argparse.ArgumentParser(
        description='G while S2 conducts, against VREFP - VDD Cb / (Cb + C_G) from the netlist')
    parser.add_argument('--dir', help='run folder (default: $SIGNOFF_DIR)')
    parser.add_argument('--cell', default='lpscdac_s2', help='subcircuit of S2 and its driver')
    arguments = parser.parse_args()

    folder = arguments.dir or os.environ.get('SIGNOFF_DIR')
    try:
        if not folder:
            raise Failure('no run folder: give --dir or set SIGNOFF_DIR')
        deck = os.path.join(folder, 'run.sp')
        if not os.path.isfile(deck):
            raise Failure(f'no deck {deck}')
        lines = expand(deck, 'run folder', folder, title=True)
        top, definitions, nets = parse(lines)
        definition = lookup(definitions, arguments.cell.lower(), deck)
        supply = parameter(lines, 'vdd')
        reference = parameter(lines, 'vrefp')
        measured = figure(folder, 'g_on_v')
        coupling, parts = capacitances(definition)
    except Failure as failure:
        print(f'gate_level: {failure}', file=sys.stderr)
        return 1

    load = sum(parts.values())
    hand = reference - supply * coupling / (coupling + load)
    shortfall = supply - (reference - hand)
    error = 100.0 * ((supply - (reference - measured)) - shortfall) / shortfall
    print(f'g_on_hand_v = {hand:.6g}')
    print(f'g_shortfall_error_pct = {error:.6g}')
    print(f'hand calculation: Cb {coupling * 1e12:.4g} pF, C_G {load * 1e15:.4g} fF '
          f'(gates {parts["gates"] * 1e15:.4g}, junctions {parts["junctions"] * 1e15:.4g}, '
          f'wiring {parts["wiring"] * 1e15:.4g}), boost short of VDD by {shortfall * 1e3:.4g} mV')
    return 0


if __name__ == '__main__':
    sys.exit(main())
