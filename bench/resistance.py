import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from oxide import Failure, read  # noqa: E402

LINE = re.compile(r'^(\w+) = (\S+)\s*$')
CODE = re.compile(r'^r_code(\d+)_ohm$')


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f'{where}: "{text}" is not a number')
    if not math.isfinite(value):
        raise Failure(f'{where}: "{text}" is not a finite number')
    return value


# "name = value" lines of a log or of the hand values, each name once
def figures(path, what, names=None):
    found = {}
    for line in read(path, what).splitlines():
        match = LINE.match(line.strip())
        if not match or (names and not names.match(match.group(1))):
            continue
        name = match.group(1)
        if name in found:
            raise Failure(f'{path}: "{name}" twice')
        found[name] = number(match.group(2), path)
    return found


# the hand values that aqu::lpscdac writes beside the DAC's views
def hand_values(path):
    values = figures(path, 'hand values')
    for name in ('r_unit_ohm', 'ron_ohm', 'cold_scale', 'hot_scale'):
        if name not in values:
            raise Failure(f'{path}: no "{name} = ..."')
    codes = sorted(int(CODE.match(name).group(1)) for name in values if CODE.match(name))
    count = len(codes)
    if count < 2 or count & (count - 1) or codes != list(range(count)):
        raise Failure(f'{path}: codes {codes[:3]}... are not 0 to 2^bits - 1')
    table = [values[f'r_code{code}_ohm'] for code in codes]
    if min(table) <= 0 or values['r_unit_ohm'] <= 0:
        raise Failure(f'{path}: a resistance that is not above zero')
    return values, table


# the (value, where) of largest magnitude, the first of equal ones
def worst(items):
    found = items[0]
    for item in items[1:]:
        if abs(item[0]) > abs(found[0]):
            found = item
    return found


def simulated(folder, half, count):
    log = os.path.join(folder, 'run.log')
    found = figures(log, 'log', re.compile(rf'^r{half}_code\d+_ohm$'))
    table = []
    for code in range(count):
        name = f'r{half}_code{code}_ohm'
        if name not in found:
            raise Failure(f'{log}: no "{name} = ..."')
        if found[name] <= 0:
            raise Failure(f'{log}: {name} is not above zero')
        table.append(found[name])
    if len(found) != count:
        raise Failure(f'{log}: {len(found)} codes of half {half} against {count} in the hand values')
    return table


def main():
    parser = argparse.ArgumentParser(
        description='R of each half at every trim code against the hand values of the string')
    parser.add_argument('--dir', help='run folder (default: $SIGNOFF_DIR)')
    parser.add_argument('--hand', required=True, help='hand values written by aqu::lpscdac')
    arguments = parser.parse_args()

    folder = arguments.dir or os.environ.get('SIGNOFF_DIR')
    try:
        if not folder:
            raise Failure('no run folder: give --dir or set SIGNOFF_DIR')
        values, hand = hand_values(arguments.hand)
        halves = {half: simulated(folder, half, len(hand)) for half in 'pn'}
    except Failure as failure:
        print(f'resistance: {failure}', file=sys.stderr)
        return 1

    unit = values['r_unit_ohm']
    last = len(hand) - 1
    middle = min(9, last)
    for half, table in halves.items():
        errors = [(100 * (sim - ref) / ref, code) for code, (sim, ref) in enumerate(zip(table, hand))]
        steps = [(100 * (table[code] - table[code + 1] - unit) / unit, code) for code in range(last)]
        error, code = worst(errors)
        step, at = worst(steps)
        print(f'string_error_pct = {error:.6g}')
        print(f'step_error_pct = {step:.6g}')
        print(f'half {half}: R(0) {table[0] / 1e3:.5g}, R({middle}) {table[middle] / 1e3:.5g}, '
              f'R({last}) {table[last] / 1e3:.5g} kohm against {hand[0] / 1e3:.5g}, '
              f'{hand[middle] / 1e3:.5g} and {hand[last] / 1e3:.5g} by hand; worst error at code {code}; '
              f'steps {min(t - u for t, u in zip(table, table[1:])) / 1e3:.4g} to '
              f'{max(t - u for t, u in zip(table, table[1:])) / 1e3:.4g} kohm against R_u '
              f'{unit / 1e3:.4g}, worst from code {at} to {at + 1}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
