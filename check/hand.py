#!/usr/bin/env python3
import argparse
import csv
import math
import sys

# the sharing's time constant against R_S2 Cs C_lp,fb/(Cs + C_lp,fb), row
# 4's 3 sigma against the MIM units' mismatch by the kit's model, the
# reference current against Cs times the steps of X, whose window is that of
# the row iref_hand, and beta of the calibration's impulse against the share
# bench's, whose spread between the levels of FB is 0.2 % at tt
TAU_FACTOR = 1.5
MISMATCH_FACTOR = 2.0
IREF_WINDOW = (0.0, 30.0)
BETA_WINDOW = 0.5
CORNER = 'tt'


class Failure(Exception):
    pass


def load(path):
    try:
        with open(path, newline='') as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise Failure(f'cannot read {path}: {error.strerror}')
    except csv.Error as error:
        raise Failure(f'{path} is not a table: {error}')
    if not rows or rows[0][:3] != ['row', 'where', 'value']:
        raise Failure(f'{path} does not start with the columns row, where, value')
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) < 3:
            raise Failure(f'{path}:{number} has {len(row)} columns')
        try:
            value = float(row[2])
        except ValueError:
            raise Failure(f'{path}:{number}: "{row[2]}" of {row[0]} is not a number')
        if not math.isfinite(value):
            raise Failure(f'{path}:{number}: {row[0]} is {row[2]}')
        found.setdefault((row[0], row[1]), []).append(value)
    return found


def values(table, row, where=CORNER, count=None):
    found = table.get((row, where))
    if not found:
        raise Failure(f'the table holds no {row} at {where}')
    if count is not None and len(found) != count:
        raise Failure(f'the table holds {len(found)} values of {row} at {where}, not {count}')
    return found


# signoff gives a 3-sigma row as the mean less and plus 3 sigma
def three_sigma(table, row):
    places = [where for name, where in table if name == row and where.startswith(f'{CORNER}, 3sigma of ')]
    if len(places) != 1:
        raise Failure(f'the table holds {len(places)} sets of 3 sigma of {row} at {CORNER}, not 1')
    low, high = sorted(values(table, row, places[0], 2))
    return (high - low) / 2, places[0]


def within(ratio, factor):
    return 1 / factor <= ratio <= factor


def main():
    parser = argparse.ArgumentParser(description='figures of the share bench against their hand figures, '
                                     'from the values.csv of a signoff run')
    parser.add_argument('table', help='spec/values.csv of signoff run or signoff sim')
    arguments = parser.parse_args()
    try:
        table = load(arguments.table)
        failed = []

        ron = values(table, 's2_ron_0v8', count=1)[0]
        for capacitance in values(table, 'c_series'):
            hand = ron * capacitance * 1e-15
            for tau in values(table, 'tau_share'):
                ratio = tau * 1e-9 / hand
                verdict = 'within' if within(ratio, TAU_FACTOR) else 'NOT within'
                print(f'tau of the sharing {tau:.4g} ns against {ron:.5g} ohm times {capacitance:.5g} fF, '
                      f'{hand * 1e9:.4g} ns: {ratio:.3f}, {verdict} a factor of {TAU_FACTOR:g}')
                if not within(ratio, TAU_FACTOR):
                    failed.append('tau of the sharing')

        simulated, where = three_sigma(table, 'beta_mismatch')
        for hand in values(table, 'beta_mismatch_hand'):
            if hand <= 0:
                raise Failure(f'the hand 3 sigma of beta_mismatch is {hand:g} %')
            ratio = simulated / hand
            verdict = 'within' if within(ratio, MISMATCH_FACTOR) else 'NOT within'
            print(f'3 sigma of beta_mismatch {simulated:.4g} % ({where}) against {hand:.4g} % by hand: '
                  f'{ratio:.3f}, {verdict} a factor of {MISMATCH_FACTOR:g}')
            if not within(ratio, MISMATCH_FACTOR):
                failed.append('3 sigma of beta_mismatch')

        low, high = IREF_WINDOW
        for error in values(table, 'iref_hand', count=1):
            verdict = 'within' if low <= error <= high else 'NOT within'
            print(f'reference current against Cs times the steps of X: {error:+.4g} %, {verdict} {low:g} to {high:g} %')
            if not low <= error <= high:
                failed.append('reference current')

        shared = values(table, 'beta_value')
        mean = sum(shared) / len(shared)
        for beta in values(table, 'trim_beta'):
            error = 100 * (beta / mean - 1)
            verdict = 'within' if abs(error) <= BETA_WINDOW else 'NOT within'
            print(f'beta of the calibration {beta:.6f} against {mean:.6f} of the share bench: {error:+.3f} %, '
                  f'{verdict} {BETA_WINDOW:g} %')
            if abs(error) > BETA_WINDOW:
                failed.append('beta of the calibration')
    except Failure as failure:
        sys.stdout.flush()
        print(f'hand: {failure}', file=sys.stderr)
        return 1
    if failed:
        print(f'hand: FAIL ({", ".join(sorted(set(failed)))})')
        return 1
    print('hand: pass')
    return 0


if __name__ == '__main__':
    sys.exit(main())
